#!/bin/sh
# The logic's unit tests (Icarus 13): the reset test of varsyn_ctrl, then tb_logic around the
# ideal-acquisition stand-in (tests/rtl/stub_analog.sv) in its four suites: the main cases, the
# lock time-out, and a ring scaled down (x0.65: the top channel out of reach) and up (x1.5: the bottom one).
# The `logic` bench (benches/logic.py) runs the same cases around the model. Exits non-zero on a
# failure. Build output goes to build/rtl/ (ignored by git).
set -e
cd "$(dirname "$0")/../.."
mkdir -p build/rtl
RTL="rtl/sync2.sv rtl/gray_cross.sv rtl/mash111.sv rtl/band_search.sv rtl/cp_table.sv rtl/lock_detect.sv rtl/sequencer.sv rtl/regs.sv rtl/varsyn_ctrl.sv"
iverilog -g2012 -Wall -I rtl -s tb_reset -o build/rtl/tb_reset.vvp $RTL tests/rtl/tb_reset.sv
vvp -n build/rtl/tb_reset.vvp
fail=0
for s in main:1.0 timeout:1.0 miss_high:0.65 miss_low:1.5; do
  suite=${s%:*}; scale=${s#*:}
  iverilog -g2012 -I rtl -I tests/rtl -s tb_logic -Ptb_logic.FSCALE=$scale \
    -o build/rtl/tb_logic_$suite.vvp $RTL tests/rtl/stub_analog.sv tests/rtl/tb_logic.sv
  vvp -n build/rtl/tb_logic_$suite.vvp +suite=$suite | tee build/rtl/tb_logic_$suite.log
  grep -q '^failures = 0$' build/rtl/tb_logic_$suite.log || fail=1
  grep -q '^unknown_outputs = 0$' build/rtl/tb_logic_$suite.log || fail=1
done
[ $fail = 0 ] || { echo "logic unit tests failed"; exit 1; }
