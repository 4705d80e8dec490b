#!/usr/bin/env bash
# make proof: the brute method on every proof cell, in build/proof with the ngspice cache of build/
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
stage lib "$PY" -m items lib --corner "$CORNER" --build "$proof" -o "$proof/items_$CORNER.lib"
stage methods "$PY" -m items compare --against brute --run proof --corner "$CORNER" --build "$proof" \
    --hist "$proof/hist"
stage replay "$PY" -m items replay --run proof --corner "$CORNER" --build "$proof" $jobs_flag
stage replay_smos "$PY" -m items replay --run proof --method smos --corner "$CORNER" --build "$proof" $jobs_flag
stage report "$PY" -m items report --proof --corner "$CORNER" --build "$proof"

echo "== proof stages"
cat "$summary"
[ "$failed" -eq 0 ] && echo "make proof: every stage passed" || echo "make proof: at least one stage failed"
exit "$failed"
