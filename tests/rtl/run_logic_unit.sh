#!/bin/sh
# Unit tests of the logic around the ideal stand-in (tests/rtl/stub_analog.sv). The logic bench
# runs the same cases around the model. Exits non-zero on a failure; build output in build/rtl/.
set -e
cd "$(dirname "$0")/../.."
mkdir -p build/rtl
RTL="rtl/sync2.sv rtl/gray_cross.sv rtl/mash111.sv rtl/band_search.sv rtl/cp_table.sv rtl/lock_detect.sv rtl/sequencer.sv rtl/regs.sv rtl/varsyn_ctrl.sv"
fail=0

# reset test, each case in its own run
iverilog -g2012 -Wall -I rtl -s tb_reset -o build/rtl/tb_reset.vvp $RTL tests/rtl/stub_analog.sv tests/rtl/tb_reset.sv
for c in stopped running search lock; do
  vvp -n build/rtl/tb_reset.vvp +case=$c | tee build/rtl/tb_reset_$c.log
  grep -q '^unknown_outputs = 0$' build/rtl/tb_reset_$c.log || fail=1
  grep -q '^reset_misses = 0$' build/rtl/tb_reset_$c.log || fail=1
done

# suite:scale:offset:plusargs; the stand-in takes a longer, smaller disturbance to slip
for s in main:1.0:0 timeout:1.0:0 miss_high:0.65:0 miss_low:1.5:0 \
         off_channel:1.0:0.002:+label=off_p02 off_channel:1.0:0.007:+label=off_p07 \
         off_channel:1.0:-0.007:+label=off_m07 off_channel:1.0:0.01:+label=off_p10; do
  suite=$(echo $s | cut -d: -f1); scale=$(echo $s | cut -d: -f2)
  offset=$(echo $s | cut -d: -f3); args=$(echo $s | cut -d: -f4)
  name=$suite${args#+label=}
  iverilog -g2012 -I rtl -I tests/rtl -s tb_logic -Ptb_logic.FSCALE=$scale -Ptb_logic.FOFFSET=$offset \
    -Ptb_logic.SLIP_BANDS=1 -Ptb_logic.SLIP_US=0.3 \
    -o build/rtl/tb_logic_$name.vvp $RTL tests/rtl/stub_analog.sv tests/rtl/tb_logic.sv
  vvp -n build/rtl/tb_logic_$name.vvp +suite=$suite $args | tee build/rtl/tb_logic_$name.log
  grep -q '^failures = 0$' build/rtl/tb_logic_$name.log || fail=1
  grep -q '^unknown_outputs = 0$' build/rtl/tb_logic_$name.log || fail=1
done
[ $fail = 0 ] || { echo "logic unit tests failed"; exit 1; }
