#------------------------------------------------------------------------------
# constraint.sdc  -  kavs_seq: 2 MHz clock, port budgets, 5% derate
#------------------------------------------------------------------------------
# Read by the ORFS flow from synthesis on (SDC_FILE), sourced again after the
# clock tree with ::clock_tree_built set (post_cts.tcl), and read the same way
# by flow/sta.tcl on the routed block, one corner at a time.

current_design kavs_seq

# ---- Clock ----
set clk_period 500.0                          ;# ns: the 2 MHz bench clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]   ;# jitter of the on-chip clock source
set_clock_uncertainty -hold  0.05 [get_clocks clk]   ;# hold margin beside the derate

set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]
if {$tree_built} {
    set_propagated_clock [all_clocks]
}

# ---- Port electrical conditions ----
# Driven like a cell of the neighbouring logic (drive 4), loaded like a few gate
# inputs and a short wire (10 fF); the Liberty's units are ns and pF.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]             ;# the Liberty's own limit, stated

# ---- Port budgets, as shares of the period ----
# Inputs arrive at most 20% of the period after the clock edge (the driver's
# clock-to-output and its wire); outputs must be settled 20% of the period
# before the next edge (the receiver's wire and setup).  The minimum of both is
# 0: outside, a signal may change right at the edge.  Before the tree the budgets
# count from the ideal edge; once it is built, from the clock's arrival at a
# register of this block (-reference_pin), since the neighbours sit on the same
# tree; the first register clock pin by name is taken, the tree's skew is a few
# ps against budgets of 100 ns.
set in_pct  0.20
set out_pct 0.20
set in_max  [expr {$in_pct  * $clk_period}]
set out_max [expr {$out_pct * $clk_period}]
set io_ref {}
if {$tree_built} {
    set ck_names {}
    foreach p [all_registers -clock_pins] {
        lappend ck_names [get_full_name $p]
    }
    set io_ref [list -reference_pin [get_pins [lindex [lsort $ck_names] 0]]]
}
set data_in [get_ports {en rst_n bias_ok}]
set_input_delay  -clock clk {*}$io_ref -max $in_max  $data_in
set_input_delay  -clock clk {*}$io_ref -min 0.0      $data_in
set_output_delay -clock clk {*}$io_ref -max $out_max [get_ports {pre ready}]
set_output_delay -clock clk {*}$io_ref -min 0.0      [get_ports {pre ready}]

# ---- Asynchronous inputs ----
# en, rst_n and bias_ok are asynchronous to clk.  Inside:
#   en      clears every flip-flop (clr_n = rst_n & en, into each RESET_B), feeds
#           the first flop of its two-flop synchroniser, and reaches pre through
#           one AND gate (combinational by design: PRE rises with EN, no clock);
#   rst_n   clears every flip-flop through the same AND, and reaches pre with it;
#   bias_ok feeds the first flop of its own two-flop synchroniser (cleared by
#           clr_n), whose output holds the count clear, and reaches ready through
#           one AND gate (combinational by design: READY falls with BIAS_OK).
# Setup and recovery checks stay, within the input budget above: they bound
# the wire from each pin to its first flop and to the clear pins, so that a
# synchroniser keeps most of a period to settle.  Hold and removal checks from
# these pins to registers are false: the pins have no timing relation to clk.
# A first synchroniser flop that captures a change one edge late only delays
# the sequence by that edge (or goes metastable, which its second flop
# absorbs), and on the release of the clear every other flop's D equals its
# cleared Q (en_s and bok_s take a cleared first flop, the count holds while
# bok_s or en_s is 0), so a release inside the removal window changes nothing.
# The combinational paths en -> pre, rst_n -> pre and bias_ok -> ready keep
# both checks, within the two budgets (20% + 20% of the period), as a path
# between neighbouring registers would.
set_false_path -hold -from $data_in -to [all_registers]

# ---- Derate: 5%, early and late, on cells and nets (clock and data) ----
set_timing_derate -early 0.95
set_timing_derate -late  1.05
