current_design varsyn_ctrl

# a pattern that matches nothing stops the read, so no exception silently covers nothing
proc cells_of {args} {
  set found [get_cells $args]
  if {![llength $found]} { error "varsyn_ctrl.sdc: no cell matches $args" }
  return $found
}

set run_period 5.5
set divl_period 2.0

# P and E settle within 2.9 oscillator periods of DIVL's rise at 1.875 GHz (1.547 ns), less the
# CML cells' program converter (p to pn past vref, 0.255 ns at ss on the schematic)
set pe_budget 1.29

# clocks
create_clock -name ref -period 8.0 [get_ports ref_clk]
create_clock -name divl -period $divl_period [get_ports divl]
create_clock -name div2 -period 4.0 [get_ports div2]

# The gated DIVL (MASH and lock counter) passes edges only while the loop is closed, when DIVL
# runs at 5.5 ns or slower. It is a combinational clock of the port's, with its next rise moved
# in to 5.5 ns, so the gate's enable flop stays out of its latency.
set divl_gate [get_pins -of_objects [get_nets divl_g] -filter "direction == output"]
if {[llength $divl_gate] != 1} { error "varsyn_ctrl.sdc: no single driver of divl_g" }
create_generated_clock -name divl_run -combinational -source [get_ports divl] -master_clock divl \
  -edges {1 2 7} -edge_shift [list 0 0 [expr {$run_period - 3 * $divl_period}]] $divl_gate

set_propagated_clock [all_clocks]
set_clock_uncertainty -setup 0.05 [all_clocks]
set_clock_uncertainty -hold 0.02 [all_clocks]

# derate
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {ref_clk divl div2}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports {rst_n reg_addr* reg_wdata* reg_we}]
set_load 0.010 [all_outputs]

# register port and the analog controls, all in REF
set ref_inputs [get_ports {reg_addr* reg_wdata* reg_we}]
set ref_outputs [get_ports {reg_rdata* on en hold cnten gate band* code* locked}]
set_input_delay -max 2.0 -clock ref $ref_inputs
set_input_delay -min 0.0 -clock ref $ref_inputs
set_output_delay -max 2.0 -clock ref $ref_outputs
set_output_delay -min 0.0 -clock ref $ref_outputs

# Divider program: settled pe_budget after DIVL's rise at the port, changed only after it. A
# path delay counts from the port's edge for both DIVL clocks, where an output delay against
# the gated clock would count from the gate.
set pe_ports [get_ports {p[*] e[*]}]
set_output_delay 0.0 -clock divl $pe_ports
set_max_delay $pe_budget -to $pe_ports
set_min_delay 0.0 -to $pe_ports

# Raw DIVL flops that feed the gated domain (the MASH's run, its word, the reset) launch on an
# edge that the gate passes only when the MASH runs, so the next gated edge is a whole run
# period later and the same edge is the hold edge. Without this the two clocks' common period
# puts them 0.5 ns apart.
set raw_to_run [cells_of run_d1* mash_n* mash_f* u_rst_divl.q*]
set run_cells [all_registers -clock divl_run]
set_max_delay $run_period -from $raw_to_run -to $run_cells
set_min_delay 0.0 -from $raw_to_run -to $run_cells

# Asynchronous reset: asserted at once and released through two flops in each domain.
set_input_delay 0.0 -clock ref [get_ports rst_n]
set reset_syncs [cells_of u_rst_ref.* u_rst_divl.* u_rst_div2.*]
set_max_delay -ignore_clock_latency $divl_period -from [get_ports rst_n] -to $reset_syncs
set_false_path -hold -from [get_ports rst_n] -to $reset_syncs

# REF -> DIVL: the MASH's run and the word's toggle, each through two DIVL flops
set ref_to_divl_syncs [cells_of u_run.meta* u_tog.meta*]
set_max_delay -ignore_clock_latency $divl_period -from [get_clocks ref] -to $ref_to_divl_syncs
set_false_path -hold -from [get_clocks ref] -to $ref_to_divl_syncs

# REF -> DIVL: the word, quasi-static. Loaded two DIVL edges after its toggle reaches the
# synchroniser's first flop at the earliest.
set word_ref [cells_of word_n* word_f*]
set word_divl [cells_of mash_n* mash_f*]
set_max_delay -ignore_clock_latency [expr {2 * $divl_period}] -from $word_ref -to $word_divl
set_false_path -hold -from $word_ref -to $word_divl

# Gray counts into REF, each bounded by its source period. Named by clock, because synthesis
# merges a count's top Gray bit with its binary one.
set lock_sync [cells_of u_lock.u_count.u_sync.meta*]
set_max_delay -ignore_clock_latency $run_period -from [get_clocks divl_run] -to $lock_sync
set_false_path -hold -from [get_clocks divl_run] -to $lock_sync
set band_sync [cells_of u_search.u_cnt.u_sync.meta*]
set_max_delay -ignore_clock_latency 4.0 -from [get_clocks div2] -to $band_sync
set_false_path -hold -from [get_clocks div2] -to $band_sync
