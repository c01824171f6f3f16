#!/usr/bin/env bash
set -u

dir=${SIGNOFF_DIR:-build/seq}
mkdir -p "$dir"
status=0

# Compile and run one bench, then require its figure line
run_bench() {
    local name=$1 figure=$2
    shift 2

    if ! iverilog -g2012 -o "$dir/$name.vvp" "$@"; then
        echo "$name: compile failed" >&2
        return 1
    fi

    vvp -n "$dir/$name.vvp" > "$dir/$name.log" 2>&1
    local code=$?
    grep -v '\$finish called' "$dir/$name.log"
    if [ "$code" -ne 0 ]; then
        echo "$name: vvp exited with $code" >&2
        return 1
    fi

    if ! grep -Eq "^$figure = [0-9]+$" "$dir/$name.log"; then
        echo "$name: no $figure line" >&2
        return 1
    fi
}

run_bench seq_tb failures benches/seq_tb.sv rtl/pamquad_seq.sv model/pamquad_model.sv || status=1
run_bench seq_reset_tb unknown_outputs benches/seq_reset_tb.sv rtl/pamquad_seq.sv || status=1

exit $status
