# The divider program's path from DIVL's pin to P and E must settle within 1.29 ns at the slow
# corner, less than the balanced trees' latency leaves. Its flops (the MASH's P/E register, the
# output select, the run flop and the word's N_int) take their clock near the trees' roots, which
# the MASH's 5.5 ns loop affords, and the gate takes DIVL straight from the pin, where the tree
# builder put two buffers in front of it as if it were a macro.

proc centroid {pins} {
  set x 0
  set y 0
  foreach pin $pins {
    set box [[sta::sta_to_db_inst [$pin instance]] getBBox]
    set x [expr {$x + ([$box xMin] + [$box xMax]) / 2.0}]
    set y [expr {$y + ([$box yMin] + [$box yMax]) / 2.0}]
  }
  set unit [[ord::get_db_tech] getDbUnitsPerMicron]
  set n [llength $pins]
  return [list [expr {$x / $n / $unit}] [expr {$y / $n / $unit}]]
}

proc early_branch {net patterns name} {
  set pins {}
  foreach pattern $patterns {
    set found [get_pins $pattern/CLK]
    if {![llength $found]} { error "post_cts.tcl: no clock pin on $pattern" }
    lappend pins {*}$found
  }
  insert_buffer -buffer_cell sg13g2_buf_8 -net $net -load_pins $pins -load_pins_on_diff_nets \
    -location [centroid $pins] -buffer_name $name -net_name ${name}_net
  [[sta::sta_to_db_pin [lindex $pins 0]] getNet] setSigType CLOCK
}

# early branches
early_branch divl {run_d1* mash_n* mash_select*} divl_early
early_branch divl_g {u_mash.pe_q*} divl_g_early

# the gate straight from the pin, edited in the database last (the resizer's own edits refuse
# to follow it before the parasitics are estimated again)
set block [ord::get_db_block]
set gate [[[$block findNet divl_g] getFirstOutput] getInst]
replace_cell [$gate getName] sg13g2_and2_2
set gate_in [$gate findITerm A]
set chain [$gate_in getNet]
if {[$chain getName] ne "divl"} {
  set dropped {}
  while {[$chain getName] ne "divl"} {
    set driver [[$chain getFirstOutput] getInst]
    if {![string match sg13g2_buf_* [[$driver getMaster] getName]] || [llength [$chain getITerms]] != 2} {
      error "post_cts.tcl: the gate's input is not a chain of tree buffers ([$driver getName])"
    }
    lappend dropped $driver
    set chain [[$driver findITerm A] getNet]
  }
  $gate_in disconnect
  $gate_in connect [$block findNet divl]
  foreach buffer $dropped {
    foreach term [$buffer getITerms] {
      set net [$term getNet]
      $term disconnect
      if {$net ne "NULL" && ![llength [$net getITerms]] && ![llength [$net getBTerms]]} { odb::dbNet_destroy $net }
    }
    odb::dbInst_destroy $buffer
  }
}

# repair as the flow would have, now with the branches
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
