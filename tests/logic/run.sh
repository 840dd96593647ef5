#!/usr/bin/env bash
# ==============================================================================
# run.sh  sequencer testbench and reset test in Icarus
# ==============================================================================

set -u

out=${SIGNOFF_DIR:-build/logic}
rtl=rtl/sequencer.sv
here=tests/logic
mkdir -p "$out"

# figure NAME LOG: the value printed as "NAME = N", or a failed run
figure() {
    local value
    value=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2" | tail -n 1)
    if [ -z "$value" ]; then
        echo "run.sh: no '$1' in $2" >&2
        exit 1
    fi
    echo "$value"
}

# ------------------------------------------------------------------------------
# Reference comparison, at the product's and the plan's SHUNT period
# ------------------------------------------------------------------------------
failures=0
for shunt in 16 64; do
    iverilog -g2012 -P sequencer_tb.SHUNT_CYCLES=$shunt -o "$out/sequencer_tb_$shunt.vvp" \
        "$rtl" "$here/sequencer_model.sv" "$here/sequencer_tb.sv" || exit 1
    vvp -n "$out/sequencer_tb_$shunt.vvp" > "$out/sequencer_tb_$shunt.log" 2>&1 || exit 1
    grep -v '^failures = ' "$out/sequencer_tb_$shunt.log"
    count=$(figure failures "$out/sequencer_tb_$shunt.log") || exit 1
    failures=$((failures + count))
done

# ------------------------------------------------------------------------------
# Reset test
# ------------------------------------------------------------------------------
iverilog -g2012 -o "$out/sequencer_reset_tb.vvp" "$rtl" "$here/sequencer_reset_tb.sv" || exit 1
vvp -n "$out/sequencer_reset_tb.vvp" > "$out/sequencer_reset_tb.log" 2>&1 || exit 1
grep -v '^unknown_outputs = ' "$out/sequencer_reset_tb.log"
unknown=$(figure unknown_outputs "$out/sequencer_reset_tb.log") || exit 1

echo "failures = $failures"
echo "unknown_outputs = $unknown"
