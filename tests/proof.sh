#!/usr/bin/env bash
# make proof: brute, smos, bpv and the round trip on every proof cell, in build/proof with the ngspice cache
# of build/
set -u
proof=build/proof
stages=$proof/stages
summary=$proof/stages.tsv
jobs_flag=${JOBS:+--jobs $JOBS}
mkdir -p build/cache "$proof"
ln -sfn ../cache "$proof/cache"
source "$(dirname "$0")/stage.sh"
{
    echo "commit=$(git rev-parse --short HEAD)"
    echo "changed=$(git status --porcelain --untracked-files=no | wc -l | grep -v '^0$')"
    echo "date=$(date -u +%Y-%m-%d)"
    echo "cores=$(nproc)"
} > "$proof/run.txt"

stage sample "$PY" -m items sample --corner "$CORNER" --build "$proof" $jobs_flag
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
stage lib "$PY" -m items lib --corner "$CORNER" --build "$proof" -o "$proof/items_$CORNER.lib"
stage methods "$PY" -m items compare --against brute --run proof --corner "$CORNER" --build "$proof" \
    --hist "$proof/hist"
stage replay "$PY" -m items replay --run proof --corner "$CORNER" --build "$proof" $jobs_flag
stage replay_smos "$PY" -m items replay --run proof --method smos --corner "$CORNER" --build "$proof" $jobs_flag
stage replay_bpv "$PY" -m items replay --run proof --method bpv --corner "$CORNER" --build "$proof" $jobs_flag
stage report "$PY" -m items report --proof --corner "$CORNER" --build "$proof"

echo "== proof stages"
cat "$summary"
[ "$failed" -eq 0 ] && echo "make proof: every stage passed" || echo "make proof: at least one stage failed"
exit "$failed"
