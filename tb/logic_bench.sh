#!/bin/sh
# Logic bench: search bench and reset test
# Prints failures and unknown_outputs; exits non-zero when a simulation did not run to its end.
set -u

IVERILOG=${IVERILOG:-/usr/local/bin/iverilog}
VVP=${VVP:-/usr/local/bin/vvp}
OUT=${LOGIC_BUILD:-build/logic}
mkdir -p "$OUT" || exit 1

# Compile and run one bench; its log is OUT/NAME.log
run_bench() {
    name=$1; shift
    rm -f "$OUT/$name.vvp" "$OUT/$name.log"
    echo "compiling $name"
    "$IVERILOG" -g2012 -Wall -o "$OUT/$name.vvp" "$@" || { echo "$name: compile failed"; return 1; }
    echo "running $name"
    "$VVP" -n "$OUT/$name.vvp" > "$OUT/$name.log" 2>&1 || { echo "$name: simulation failed"; return 1; }
    grep -v '^FAIL' "$OUT/$name.log" | grep -v 'finish called' | sed "s/^/  /"
    grep '^FAIL' "$OUT/$name.log" | head -5 | sed "s/^/  /"
}

run_bench sar_trim_tb rtl/sar_trim.sv tb/trim_plant.sv tb/sar_trim_tb.sv || exit 1
run_bench sar_trim_reset_tb rtl/sar_trim.sv tb/trim_plant.sv tb/sar_trim_reset_tb.sv || exit 1

# Figures from each bench's summary line; a missing line means the bench did not finish
failures=$(sed -n 's/^search bench complete: .*checks, \([0-9][0-9]*\) failed$/\1/p' "$OUT/sar_trim_tb.log")
unknown=$(sed -n 's/^reset test complete: .* \([0-9][0-9]*\) output bits ever unknown.*$/\1/p' "$OUT/sar_trim_reset_tb.log")
[ -n "$failures" ] || { echo "search bench: no summary line"; exit 1; }
[ -n "$unknown" ] || { echo "reset test: no summary line"; exit 1; }

echo "failures = $failures"
echo "unknown_outputs = $unknown"
