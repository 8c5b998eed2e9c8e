# ============================================================================
# stil_sel.sdc: timing constraints of the select logic
# ============================================================================
current_design stil_sel

# ---- budget ----
set period   20.0  ;# ns of a code update, under 15 % of the 150 ns settling
set in_max    4.0  ;# the receiver's clock-to-Q and wire
set in_min    0.2
set out_max   2.0  ;# the switches' gate slope past threshold
set out_min   0.0

set stb_high  5.0
set t_su      1.0  ;# the datasheet's setup and hold of D and RNG at STB
set t_h       1.0

# ---- clocks ----
# vclk stands for the receiver's clock of EN and FAST; STB's falling edge launches D and RNG
create_clock -name vclk -period $period
create_clock -name stb -period $period -waveform [list 0 $stb_high] [get_ports STB]

set_timing_derate -late  1.05
set_timing_derate -early 0.95

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

# ---- inputs and outputs ----
set ctrl [get_ports {EN FAST}]
set code [get_ports {D[*] RNG}]
set_input_delay  -clock vclk -max $in_max $ctrl
set_input_delay  -clock vclk -min $in_min $ctrl
set_input_delay  -clock stb -clock_fall -max [expr {$period - $stb_high - $t_su}] $code
set_input_delay  -clock stb -clock_fall -min $t_h $code
set_output_delay -clock vclk -max $out_max [all_outputs]
set_output_delay -clock vclk -min $out_min [all_outputs]

# EN changes at wake and power-down, asynchronous to the strobe; its race with the latches'
# data at its fall is set by the cells, not by these constraints
set_false_path -from [get_ports EN] -to [get_clocks stb]

# NRWD, the blanking cell's copy of NRW, is late on purpose (tens of ns on its fall); its
# length is judged by the boundary benches, not by this budget
set_false_path -from [get_ports NRWD]

# ---- loads ----
# gate charges of the driven devices plus wire (docs/blocks/logic.md)
set_load 0.200 [get_ports {FS[*]}]
set_load 0.025 [get_ports {FSB[*]}]
set_load 0.010 [get_ports {CS[*] CSB[*]}]
set_load 0.170 [get_ports ENNB]
set_load 0.275 [get_ports ENWB]
set_load 0.080 [get_ports ENW]
set_load 0.005 [get_ports ENN]
set_load 0.210 [get_ports ENA]
set_load 0.075 [get_ports ENAB]
set_load 0.035 [get_ports FSTA]
set_load 0.030 [get_ports FSTAB]
set_load 0.005 [get_ports NRW]
