# sickle_seq: constraints for the stock flow and flow/sta_report.tcl (ns, pF).

current_design sickle_seq

# 16 MHz (specification: the bench supplies a 16 MHz clock).
set period 62.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# 5 % derates, early and late, on cells and nets: the flow repairs what the
# sign-off script reads.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every input, clk too, comes from the chip's logic through a buf_4.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# mode, gsel, tsel and rst_n are asynchronous to clk. Each passes a two-flop
# synchroniser (mode and gsel as one word into sel_m, tsel into tsel_m;
# rst_n into rst_m and rst_s, and the reset of the tsel synchroniser), so no
# phase is assumed: input delay 0 only gives the pins a clock for the bound.
# The 5 ns bound keeps each pin's wire to its first stage short, so the bits
# of mode and gsel (one word, one agreement rule) and of tsel reach their
# first stages within a small part of a clock of each other.
set async_in [get_ports {rst_n mode[*] gsel[*] tsel[*]}]
set_input_delay 0.0 -clock clk $async_in
# Asynchronous pins: a bound on setup and recovery, no hold or removal.
set_max_delay 5.0 -ignore_clock_latency -from $async_in
set_false_path -hold -from $async_in

# The phases drive the stage's switch cells: each line now reaches one
# (az S4, amp S5, azg[k] group k's S1, rfg[k] its S2; aze S3, fol SP, te the
# test mux, pd the bias), whose input is a minimum inverter, over its wire:
# about 50 fF a line, the load every output is given.
set phase_out [get_ports {az aze amp smp fol te[*] pd azg[*] rfg[*]}]
set_load 0.05 $phase_out

# Phases move on both edges (aze and smp are cut by falling-edge flops; pd,
# azg and rfg on the rising edge only).
# Each must settle within 5 ns of the edge that moves it: aze falls half a
# clock (31.25 ns) before az and smp before amp, so 5 ns keeps the order and
# the one-clock non-overlap by a wide margin. Referred to both edges, an
# output delay of T/2 - 5 ns gives that 5 ns from either edge. No register
# samples the phases, so the hold side is 0. Every line after the first
# carries -add_delay: without it the min line replaced the -clock_fall max
# delay, and a line moved by the rising edge was bounded by the next rising
# edge (36 ns), not by 5 ns (found in the noise step, 2026-12-26).
set out_max [expr {$period / 2.0 - 5.0}]
set_output_delay $out_max -max -clock clk $phase_out
set_output_delay $out_max -max -clock clk -clock_fall -add_delay $phase_out
set_output_delay 0.0 -min -clock clk -add_delay $phase_out
set_output_delay 0.0 -min -clock clk -clock_fall -add_delay $phase_out

# The offset rows were met with phase edges up to 1 ns (row offset_edge_rate).
set_max_transition 1.0 $phase_out
