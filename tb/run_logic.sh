#!/bin/sh
set -u

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out" || exit 1
status=0

# COMPILE
iverilog -g2012 -s trim_sar_tb -o "$out/trim_sar_tb.vvp" \
    rtl/trim_sar.sv model/slicer_model.sv tb/trim_sar_tb.sv || exit 1
iverilog -g2012 -s trim_sar_reset_tb -o "$out/trim_sar_reset_tb.vvp" \
    rtl/trim_sar.sv tb/trim_sar_reset_tb.sv || exit 1

# SIMULATE
# The model runs at its typical defaults because no +model_params file is given.
simulate() {
    vvp -n "$out/$1.vvp" > "$out/$1.log" 2>&1
    code=$?
    cat "$out/$1.log"
    if [ "$code" -ne 0 ]; then
        echo "$1: vvp exited with $code" >&2
        status=1
    fi
}

simulate trim_sar_tb
simulate trim_sar_reset_tb

# FIGURES
# A run that ends without its summary line gives no figure and fails the command.
failures=$(sed -n 's/^trim_sar_tb: [0-9][0-9]* checks, \([0-9][0-9]*\) failed$/\1/p' "$out/trim_sar_tb.log")
unknown=$(sed -n 's/^trim_sar_reset_tb: [0-9][0-9]* samples, \([0-9][0-9]*\) unknown$/\1/p' "$out/trim_sar_reset_tb.log")

if [ -n "$failures" ]; then
    echo "failures = $failures"
else
    echo "trim_sar_tb: no summary line" >&2
    status=1
fi
if [ -n "$unknown" ]; then
    echo "unknown_outputs = $unknown"
else
    echo "trim_sar_reset_tb: no summary line" >&2
    status=1
fi

exit $status
