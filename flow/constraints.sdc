current_design rx_logic

# SAMPLING CLOCKS
# ck[k] and ck_capture[k] come from the same interpolator phase, k x 0.5 ns after ck[0].
set period 2.0
set phase_step 0.5

for {set k 0} {$k < 4} {incr k} {
  set rise [expr {$k * $phase_step}]
  set waveform [list $rise [expr {$rise + $period / 2}]]
  create_clock -name ck$k -period $period -waveform $waveform [get_ports "ck\[$k\]"]
  create_clock -name ck_capture$k -period $period -waveform $waveform [get_ports "ck_capture\[$k\]"]
}

# WORD CLOCK
# Created on the buffer after the divider flop, because a generated clock on the
# flop's own output stops the clock tree builder.
create_generated_clock -name word_clk -source [get_ports {ck[0]}] -divide_by 8 \
  [get_pins -hierarchical *u_word_clock_buffer/X]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# LATCH INPUTS
# Slice k's latch outputs change 0.304 ns (ff) at the earliest and 0.980 ns (ss)
# at the latest after ck[k] rises, from the lane bench's latch timing (README,
# Clocking section). The earliest change measured at ff was 303.7 ps, so the
# -min delay is taken 15 ps below it, and the -max delay 10 ps above the latest.
set latch_earliest 0.289
set latch_latest 0.990
set_input_delay -clock ck0 -max $latch_latest [get_ports {d0[*]}]
set_input_delay -clock ck0 -min $latch_earliest [get_ports {d0[*]}]
set_input_delay -clock ck1 -max $latch_latest [get_ports {d1[*]}]
set_input_delay -clock ck1 -min $latch_earliest [get_ports {d1[*]}]
set_input_delay -clock ck2 -max $latch_latest [get_ports {d2[*]}]
set_input_delay -clock ck2 -min $latch_earliest [get_ports {d2[*]}]
set_input_delay -clock ck3 -max $latch_latest [get_ports {d3[*]}]
set_input_delay -clock ck3 -min $latch_earliest [get_ports {d3[*]}]

# REGISTER PORT AND WORD OUTPUTS
# Half the word period each side of the port.
set word_budget 8.0
set register_inputs [get_ports {reg_en reg_we reg_addr[*] reg_wdata[*]}]
set word_outputs [get_ports {reg_rdata[*] rx_data[*] rx_valid state[*] phase_code[*] tap_*[*] timeout}]
set_input_delay -clock word_clk -max $word_budget $register_inputs
set_input_delay -clock word_clk -min 0 $register_inputs
set_output_delay -clock word_clk -max $word_budget $word_outputs
set_output_delay -clock word_clk -min 0 $word_outputs

# The interpolator code changes once a word and the enables change only in the
# wake-up sequence, so they are timed as word outputs too.
set analog_controls [get_ports {en_afe en_clk pi_quad_i[*] pi_weight_i[*] pi_quad_q[*] pi_weight_q[*]}]
set_output_delay -clock word_clk -max $word_budget $analog_controls
set_output_delay -clock word_clk -min 0 $analog_controls

# ASYNCHRONOUS INPUTS
# rst_n is released through rx_reset_sync in every domain, and link_en and
# cm_valid pass two word_clk flops.
set_false_path -from [get_ports {rst_n link_en cm_valid}]

# HOLD TO WORD
# The hold register loads four ck[0] cycles before word_clk rises and then
# stays for eight cycles, so its path through the decoders into the word
# register has 8 ns of setup and 8 ns of hold.
set hold_cells [get_cells -hierarchical *u_deserialiser.g_hold*]
set_multicycle_path -setup 4 -start -from $hold_cells -to [get_clocks word_clk]
set_multicycle_path -hold 7 -start -from $hold_cells -to [get_clocks word_clk]
