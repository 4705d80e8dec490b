# stage NAME COMMAND...: runs the command with its log in $stages/NAME.log and its time in $summary; every stage
# runs even after one fails, and $failed says whether any did
mkdir -p "$stages"
printf 'stage\tstatus\tseconds\n' > "$summary"
failed=0

stage() {
    local name=$1
    shift
    local log=$stages/$name.log
    echo "== $name: $*"
    local start status micros
    start=${EPOCHREALTIME/./}
    "$@" 2>&1 | tee "$log"
    status=${PIPESTATUS[0]}
    micros=$(( ${EPOCHREALTIME/./} - start ))
    printf '%s\t%s\t%d.%d\n' "$name" "$status" $((micros / 1000000)) $((micros / 100000 % 10)) >> "$summary"
    if [ "$status" -ne 0 ]; then
        echo "== $name FAILED with status $status"
        failed=1
    fi
}

# record FILE: the commit, the count of changed tracked files, the date and the core count of this run, for the report
record() {
    {
        echo "commit=$(git rev-parse --short HEAD)"
        echo "changed=$(git status --porcelain --untracked-files=no | wc -l | grep -v '^0$')"
        echo "date=$(date -u +%Y-%m-%d)"
        echo "cores=$(nproc)"
    } > "$1"
}
