# CLOCKS
create_clock -name ck250 -period 4.0 [get_ports ck250_i]

# word_clk_i is ck250 divided by two in the lane's own divider chain. The two clocks are therefore related
# and every crossing between them is timed. Each of its edges follows a rising edge of ck250 by one div2 delay,
# taken here as 0.10 to 0.40 ns over the corners (216 ps from ck to ck500 at the typical corner, Design
# notes, section Clock receiver, dividers and rebuild). The divider lies outside the logic, so the timer
# warns that no path leads from ck250_i to word_clk_i.
create_generated_clock -name word_clk -source [get_ports ck250_i] -divide_by 2 [get_ports word_clk_i]
set_clock_latency -source -early 0.10 [get_clocks word_clk]
set_clock_latency -source -late 0.40 [get_clocks word_clk]

# Jitter of the received bench clock and of the divider chain
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Before the tree is built the clocks are ideal.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# ENVIRONMENT
# Every output drives one block input and its route across the lane.
set_input_transition 0.20 [all_inputs]
set_load 0.020 [all_outputs]

# SERIALIZER CAPTURE
# main_o and post_o are taken by the transistor master-slave flops of the 8:4 stage on the rising edge
# of ck250, one local clock buffer after ck250_i. The 1.0 ns kept for setup covers the flop's own setup,
# the route across the lane to both serializer trees and the spread of ck250 between the two ends. The
# local buffer puts the capture edge up to 0.2 ns after ck250_i, and with 0.1 ns for the flop's hold a bit
# must stay 0.3 ns past the edge at the pin.
set serializer_outputs [get_ports {main_o[*] post_o[*]}]
set_output_delay -clock ck250 -max 1.0 $serializer_outputs
set_output_delay -clock ck250 -min -0.3 $serializer_outputs

# ANALOG CONTROLS
# Each of these only has to settle within its ck250 cycle, because driver trims and presets change only
# in idle, the replica codes hold through each comparator decision and the line codes through the
# settle cycles before the PD is sampled. They keep the serializer's 1.0 ns for the route across the
# lane and the receiving block's input.
set analog_outputs [get_ports {ready_o idle_o err_o[*] tpu_o[*] tpd_o[*] ps_o[*] zq_en_o zq_sel_o
                               zq_pu_o[*] zq_pd_o[*] dl_coarse_o[*] dl_fine_o[*] dl_half_o dl_sw_o
                               pd_swap_o pd_en_o dcd_en_o dcd_sel_o dcd_swap_o}]
set_output_delay -clock ck250 -max 1.0 $analog_outputs
set_output_delay -clock ck250 -min 0.0 $analog_outputs

# WORD AND REGISTER BUS
# The host launches the word and the bus on the rising edge of word_clk at the pad, so a change reaches
# these pins no sooner than the pad driver, the board's round trip and the host's clock-to-output
# (1.0 ns together), and no later than half the word period. The host takes reg_rdata_o on the next
# rising edge through an equal path. Half the period is kept for its setup, and its hold is taken as zero.
set bus_inputs [get_ports {word_i[*] reg_addr_i[*] reg_wdata_i[*] reg_we_i}]
set_input_delay -clock word_clk -max 4.0 $bus_inputs
set_input_delay -clock word_clk -min 1.0 $bus_inputs
set_output_delay -clock word_clk -max 4.0 [get_ports {reg_rdata_o[*]}]
set_output_delay -clock word_clk -min 0.0 [get_ports {reg_rdata_o[*]}]

# ASYNCHRONOUS INPUTS
# pd_q_i, zq_cmp_i and dcd_q_i are levels with no timing relation to ck250, and each enters a two-flop
# synchroniser. They get a nominal arrival on ck250 so that every input has one. The path into the
# first stage is held to one ck250 period, clock latency aside, so the second stage keeps its
# resolution time, and it has no hold check.
set async_inputs [get_ports {pd_q_i zq_cmp_i dcd_q_i}]
set_input_delay -clock ck250 0.0 $async_inputs
set_max_delay 4.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# rst_ni only reaches the asynchronous clears of the two reset synchronisers. It asserts at any time
# and its release is retimed by their two stages. It is a false path, and the synchronised resets are
# timed as recovery and removal checks.
set_input_delay -clock ck250 0.0 [get_ports rst_ni]
set_false_path -from [get_ports rst_ni]
