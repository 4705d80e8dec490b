#!/usr/bin/env bash
# make proof: the nominal checks, brute, smos, bpv and the round trip on every proof cell, in build/proof with the
# ngspice cache of build/
set -u
proof=build/proof
stages=$proof/stages
summary=$proof/stages.tsv
jobs_flag=${JOBS:+--jobs $JOBS}
lib=$proof/items_$CORNER.lib
mkdir -p build/cache "$proof"
ln -sfn ../cache "$proof/cache"
source "$(dirname "$0")/stage.sh"
record "$proof/run.txt"

stage sample "$PY" -m items sample --corner "$CORNER" --build "$proof" $jobs_flag
stage probe "$PY" -m items probe --build "$proof"
stage monte_carlo "$PY" -m items sample --run proof --corner "$CORNER" --build "$proof" $jobs_flag
stage fit "$PY" -m items fit --method brute --run proof --corner "$CORNER" --build "$proof"
stage sigma_space "$PY" -m items check sigma-space --run proof --build "$proof"
stage monte_carlo_smos "$PY" -m items sample --run proof --method smos --corner "$CORNER" --build "$proof" $jobs_flag
stage fit_smos "$PY" -m items fit --method smos --run proof --corner "$CORNER" --build "$proof"
# the expected errors of the round trip come from the brute runs before the round-trip runs exist
stage round_trip_plan "$PY" -m items check round-trip --plan --run proof --corner "$CORNER" --build "$proof"
stage monte_carlo_round_trip "$PY" -m items sample --run proof --method round_trip --corner "$CORNER" \
    --build "$proof" $jobs_flag
stage fit_bpv "$PY" -m items fit --method bpv --run proof --corner "$CORNER" --build "$proof"
stage round_trip "$PY" -m items check round-trip --run proof --corner "$CORNER" --build "$proof"
stage lib "$PY" -m items lib --corner "$CORNER" --build "$proof" -o "$lib"
stage methods "$PY" -m items compare --against brute --run proof --corner "$CORNER" --build "$proof" \
    --hist "$proof/hist"
stage replay "$PY" -m items replay --run proof --corner "$CORNER" --build "$proof" $jobs_flag
stage replay_smos "$PY" -m items replay --run proof --method smos --corner "$CORNER" --build "$proof" $jobs_flag
stage replay_bpv "$PY" -m items replay --run proof --method bpv --corner "$CORNER" --build "$proof" $jobs_flag
stage compare_kit "$PY" -m items compare --against kit --hist "$proof/hist" --lib "${lib%.lib}_all.lib" \
    --corner "$CORNER" --build "$proof"
stage compare_direct "$PY" -m items compare --against direct --lib "${lib%.lib}_all.lib" --corner "$CORNER" \
    --build "$proof" $jobs_flag
stage paths "$PY" -m items check paths --lib "$lib" --corner "$CORNER" --build "$proof" $jobs_flag
# signoff judges build/items_typ.lib, which its locked configuration names, and its planted faults rebuild the
# nominal files of build/, so the nominal library is written there as well (from the same cached runs)
stage sample_build "$PY" -m items sample --corner "$CORNER" $jobs_flag
stage lib_build "$PY" -m items lib --corner "$CORNER" -o "build/items_$CORNER.lib"
stage signoff signoff run signoff/items.toml
stage pending "$PY" -m items pending --build "$proof"
stage report "$PY" -m items report --proof --corner "$CORNER" --build "$proof"

echo "== proof stages"
cat "$summary"
[ "$failed" -eq 0 ] && echo "make proof: every stage passed" || echo "make proof: at least one stage failed"
exit "$failed"
