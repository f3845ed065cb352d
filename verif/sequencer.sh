#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

# The model's parameter file, named here only.
params=model/intaq_tt.params

out=${SIGNOFF_DIR:-build/sequencer}
cells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
netlist=build/logic/sequencer_netlist.v
mkdir -p "$out"

# Each step writes its own log, which is shown when the step fails.
step() {
  local log=$1
  shift
  if ! "$@" > "$log" 2>&1; then
    cat "$log" >&2
    echo "sequencer: failed: $*" >&2
    exit 1
  fi
}

# SYNTHESISED NETLIST
step "$out/synthesis.log" make -s build/logic/sequencer.json
test -s "$netlist"

# LOGIC TESTBENCH
step "$out/bench_compile.log" iverilog -g2012 -DINTAQ_PARAMS="\"$PWD/$params\"" \
  -o "$out/sequencer_tb.vvp" verif/sequencer_tb.sv rtl/sequencer.sv model/intaq_model.sv
step "$out/bench.log" vvp -n "$out/sequencer_tb.vvp"

# RESET TESTS
# The kit's cell models need FUNCTIONAL, which leaves out their specify blocks,
# and UNIT_DELAY, which their flip-flops take as a delay and which the kit does
# not define.
step "$out/reset_rtl_compile.log" iverilog -g2012 -o "$out/reset_rtl.vvp" \
  verif/sequencer_reset_tb.sv rtl/sequencer.sv
step "$out/reset_rtl.log" vvp -n "$out/reset_rtl.vvp"

step "$out/reset_netlist_compile.log" iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 \
  -o "$out/reset_netlist.vvp" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$netlist" \
  verif/sequencer_reset_tb.sv
step "$out/reset_netlist.log" vvp -n "$out/reset_netlist.vvp"

# FIGURES
# unknown_outputs adds the RTL and netlist counts.
python3 scripts/sequencer_figures.py --bench "$out/bench.log" \
  --reset "$out/reset_rtl.log" "$out/reset_netlist.log"
