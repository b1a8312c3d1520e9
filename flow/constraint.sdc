# hurtleclk_ctrl constraints, in the kit's ps and fF
current_design hurtleclk_ctrl
source /opt/signoff/sdc.tcl

# clocks at their fastest, fdiv at the reference's rate in lock
set ref_period 4000
set fdiv_period 4000

# The band search's fastest trial, from the model's tuning laws at the preset control voltage
# with the oscillator at 1.10 of its law, runs cnt_tap at 2.24 GHz (447 ps).
set tap_period 440

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name cnt_tap -period $tap_period [get_ports cnt_tap]
create_clock -name fdiv -period $fdiv_period [get_ports fdiv]
set_clock_uncertainty -setup 20 [all_clocks]
set_clock_uncertainty -hold 10 [all_clocks]
set_input_transition 20 [get_ports {ref_clk cnt_tap fdiv}]

# 5 % derate at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set data_inputs [get_ports {rst_n psel penable pwrite paddr[*] pwdata[*]}]
set window_inputs [get_ports {win_up win_dn}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $data_inputs
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $window_inputs
set_load 4 [all_outputs]

# port budgets against the reference's mean arrival at the registers
set outside [at_mean_arrival ref_clk]
set_input_delay {*}$outside -max 1200 $data_inputs
set_input_delay {*}$outside -min 50 $data_inputs
set_output_delay {*}$outside -max 1200 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# The gate and the window tick cross through synchronisers, and the count buses are read
# only while they are still, so each crossing is bounded by one period of the clock that
# receives it rather than cut.
foreach {from to bound} [list \
    ref_clk cnt_tap $tap_period \
    cnt_tap ref_clk $ref_period \
    ref_clk fdiv $fdiv_period \
    fdiv ref_clk $ref_period] {
  set_max_delay $bound -ignore_clock_latency -from [get_clocks $from] -to [get_clocks $to]
  set_false_path -hold -from [get_clocks $from] -to [get_clocks $to]
}

# The lock window's flops are clocked by the detector's edges, not by the reference, and
# their outputs enter a two-flop synchroniser, so they are asynchronous and left untimed.
set_false_path -from $window_inputs

# The reset's release reaches the cnt_tap and fdiv reset synchronisers within one reference
# cycle, including its input delay, and the synchronisers take it from there.
set_max_delay $ref_period -ignore_clock_latency -from [get_ports rst_n] -to [get_clocks {cnt_tap fdiv}]
