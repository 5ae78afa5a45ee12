#!/bin/sh
set -eu

out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"

# BUILD
iverilog -g2012 -s logic_tb -o "$out/logic_tb.vvp" \
  model/channel.sv rtl/synchroniser.sv rtl/scan.sv benches/logic_tb.sv
iverilog -g2012 -s logic_reset -o "$out/logic_reset.vvp" \
  rtl/synchroniser.sv rtl/scan.sv benches/logic_tb.sv

# RUN
for top in logic_tb logic_reset; do
  vvp -n "$out/$top.vvp" > "$out/$top.log" || { cat "$out/$top.log"; echo "$top: vvp failed"; exit 1; }
  cat "$out/$top.log"
done

# FIGURES
grep -q '^failures = [0-9][0-9]*$' "$out/logic_tb.log" || { echo "logic_tb: no failures line"; exit 1; }
grep -q '^cases = [0-9][0-9]*$' "$out/logic_tb.log" || { echo "logic_tb: no cases line"; exit 1; }
grep -q '^reset_unknowns = [0-9][0-9]*$' "$out/logic_reset.log" || { echo "logic_reset: no reset_unknowns line"; exit 1; }
