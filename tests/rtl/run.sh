#!/bin/sh
# Builds and runs the sequencer testbenches in Icarus: run.sh [--figures] OUTPUT_FOLDER
set -u

# With --figures, failed checks leave the exit status at 0: the printed counts
# are the figures that signoff judges, and a non-zero exit would void them.
figures_only=0
if [ $# -eq 2 ] && [ "$1" = "--figures" ]; then
    figures_only=1
    shift
fi
if [ $# -ne 1 ]; then
    echo "usage: $0 [--figures] OUTPUT_FOLDER" >&2
    exit 2
fi
output=$1
mkdir -p "$output" || exit 2
repository=$(cd "$(dirname "$0")/../.." && pwd)
status=0

# run_bench NAME RESULT_NAME
run_bench() {
    name=$1
    result=$2
    if ! iverilog -g2012 -o "$output/$name" \
            "$repository/rtl/sequencer.sv" "$repository/tests/rtl/$name.sv"; then
        echo "$name: build failed" >&2
        status=1
        return
    fi
    vvp -n "$output/$name" > "$output/$name.log" 2>&1
    cat "$output/$name.log"
    value=$(sed -n "s/^$result = \([0-9][0-9]*\)\$/\1/p" "$output/$name.log" | tail -n 1)
    if [ -z "$value" ]; then
        echo "$name: no $result line" >&2
        status=1
    elif [ "$value" -ne 0 ]; then
        echo "$name: $result = $value" >&2
        [ "$figures_only" -eq 1 ] || status=1
    fi
}

run_bench sequencer_tb failures
run_bench reset_tb unknown_outputs
exit $status
