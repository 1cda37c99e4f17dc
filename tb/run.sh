#!/bin/bash
# Calibration logic tests in Icarus Verilog

set -euo pipefail

test_name=${1:-}
folder=${SIGNOFF_DIR:-build/logic}

# Pick the test
case "$test_name" in
    logic) top=hamsub_cal_tb; sources="tb/cal_path_model.sv tb/hamsub_cal_tb.sv"; figure=failures ;;
    reset) top=hamsub_cal_reset_tb; sources="tb/hamsub_cal_reset_tb.sv"; figure=unknown_outputs ;;
    *) echo "usage: tb/run.sh logic|reset" >&2; exit 2 ;;
esac

# Compile against the RTL
mkdir -p "$folder"
echo "Compiling $top"
iverilog -g2012 -Wall -Wno-timescale -s "$top" -o "$folder/$top.vvp" $sources rtl/hamsub_cal.sv

# Run it
echo "Running $top"
vvp -n "$folder/$top.vvp" | tee "$folder/$top.log"

# Fail a run that stopped before its count, because no count must never read as zero
if [ "$(grep -c "^$figure = [0-9][0-9]*\$" "$folder/$top.log")" != 1 ] \
    || ! tail -n 1 "$folder/$top.log" | grep -q "^$figure = "; then
    echo "$top did not run to its end" >&2
    exit 1
fi
