#!/usr/bin/env bash
# The logic bench in Icarus: prints failures and unknown_outputs. Run from the project's root.
# Exits non-zero only when the bench cannot compile, run or finish; failed checks are figures.
set -euo pipefail

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
iverilog -g2012 -Wall -s tb_alacount_logic -o "$out/tb_alacount_logic.vvp" \
  tests/logic/tb_alacount_logic.sv rtl/alacount_logic.sv model/alacount_model.sv
vvp -n "$out/tb_alacount_logic.vvp" +params=tests/cases/model_params_nominal.txt +seed=1 \
  > "$out/logic_bench.log"
grep -v '\$finish called' "$out/logic_bench.log"
for figure in failures unknown_outputs; do
  grep -q "^$figure = [0-9]*$" "$out/logic_bench.log" || { echo "the bench printed no $figure"; exit 1; }
done
