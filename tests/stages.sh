#!/usr/bin/env bash
# every stage runs even after one fails, and the exit status says whether any failed
set -u
stages=build/stages
summary=build/stages.tsv
jobs_flag=${JOBS:+--jobs $JOBS}
source "$(dirname "$0")/stage.sh"

record build/run.txt

# items lib writes this beside LIB with the left-out cells for the kit and direct checks
all_lib=${LIB%.lib}_all.lib

stage pytest "$PY" -m pytest -q -m "not ngspice" tests
stage pytest_ngspice "$PY" -m pytest -q -m ngspice tests
stage probe "$PY" -m items probe
stage sample "$PY" -m items sample --cells "$CELLS" --corner "$CORNER" $jobs_flag
stage monte_carlo "$PY" -m items sample --run ci --corner "$CORNER" $jobs_flag
stage fit "$PY" -m items fit --method brute --run ci --corner "$CORNER"
stage sigma_space "$PY" -m items check sigma-space --run ci
stage replay "$PY" -m items replay --run ci --corner "$CORNER" $jobs_flag
# the expected errors of the round trip come from the brute runs before the round-trip runs exist
stage round_trip_plan "$PY" -m items check round-trip --plan --run ci --corner "$CORNER"
stage monte_carlo_round_trip "$PY" -m items sample --run ci --method round_trip --corner "$CORNER" $jobs_flag
stage fit_bpv "$PY" -m items fit --method bpv --run ci --corner "$CORNER"
stage round_trip "$PY" -m items check round-trip --run ci --corner "$CORNER"
stage monte_carlo_smos "$PY" -m items sample --run ci --method smos --corner "$CORNER" $jobs_flag
stage fit_smos "$PY" -m items fit --method smos --run ci --corner "$CORNER"
stage replay_smos "$PY" -m items replay --run ci --method smos --corner "$CORNER" $jobs_flag
stage replay_bpv "$PY" -m items replay --run ci --method bpv --corner "$CORNER" $jobs_flag
stage lib "$PY" -m items lib --corner "$CORNER" -o "$LIB"
stage methods "$PY" -m items compare --against brute --run ci --corner "$CORNER" --hist build/hist/
stage compare_kit "$PY" -m items compare --against kit --hist build/hist/ --lib "$all_lib"
stage compare_direct "$PY" -m items compare --against direct --lib "$all_lib" $jobs_flag
stage paths "$PY" -m items check paths --lib "$LIB" $jobs_flag
stage signoff signoff run signoff/items.toml
stage pending "$PY" -m items pending
stage report "$PY" -m items report

echo "== stages"
cat "$summary"
if [ "$failed" -ne 0 ]; then
    echo "make test: at least one stage failed"
else
    echo "make test: every stage passed"
fi

# the log ends with signoff's verdict
echo "== signoff verdict"
tail -n 1 build/stages/signoff.log
exit "$failed"
