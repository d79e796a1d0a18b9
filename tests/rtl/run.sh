#!/bin/sh
set -u

root=$(pwd)
work=$(mktemp -d "${TMPDIR:-/tmp}/ctrl_tb.XXXXXX") || exit 1
trap 'rm -rf "$work"' EXIT
logs=${SIGNOFF_DIR:-$work}

# RUN ONE TESTBENCH
# rtl/ctrl.sv is compiled afresh every time, so a patched copy is what runs.
# A compile error, a crash or a missing count exits non-zero.
run_bench() {
    bench=$1
    count=$2
    log="$logs/$bench.log"

    if ! iverilog -g2012 -o "$work/$bench.vvp" "$root/tests/rtl/$bench.sv" "$root/rtl/ctrl.sv" > "$log" 2>&1; then
        cat "$log" >&2
        echo "$bench: compile failed" >&2
        exit 1
    fi

    vvp -n "$work/$bench.vvp" >> "$log" 2>&1
    status=$?
    line=$(grep -E "^$count = [0-9]+\$" "$log" | tail -n 1)
    if [ -z "$line" ]; then
        cat "$log" >&2
        echo "$bench: no $count line" >&2
        exit 1
    fi

    # A count of zero must come with a clean exit and a count above zero
    # with the testbench's own failure, or else the run is not trusted.
    value=${line#"$count = "}
    if [ "$value" -eq 0 ] && [ "$status" -ne 0 ]; then
        cat "$log" >&2
        echo "$bench: exit status $status with $count = 0" >&2
        exit 1
    fi
    if [ "$value" -gt 0 ] && [ "$status" -ne 1 ]; then
        cat "$log" >&2
        echo "$bench: exit status $status with $count = $value" >&2
        exit 1
    fi
    if [ "$value" -gt 0 ]; then
        grep -E '^(FAIL|UNKNOWN) ' "$log" | head -n 20 >&2
    fi

    echo "$line"
}

run_bench ctrl_tb failures
run_bench ctrl_reset_tb unknowns
