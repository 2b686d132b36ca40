#!/bin/sh
set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
orfs="make -C $FLOW_HOME DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work VARSYN_ROOT=$root"

rm -rf "$work"
mkdir -p "$work"
export TMPDIR=/tmp
$orfs finish > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log"; exit 1; }

# cell count, fill apart
cat > "$work/count.tcl" <<TCL
read_db $work/results/ihp-sg13g2/varsyn_ctrl/base/6_final.odb
set cells 0
set fill 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[[\$inst getMaster] isFiller]} { incr fill } else { incr cells }
}
puts "cells = \$cells"
puts "fill_cells = \$fill"
TCL
openroad -no_splash -no_init -exit "$work/count.tcl" > "$work/count.log" 2>&1
grep "^cells = [0-9]" "$work/count.log" > /dev/null || { cat "$work/count.log"; exit 1; }
grep " = " "$work/count.log" | tee "$work/cells.txt"

# CPU time, user and system: the script's own line, then its tools'
echo "flow_cpu:"
times
