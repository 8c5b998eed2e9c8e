# Timing constraints of stil_sel for the stock OpenROAD flow (flow/run.py).
#
# The code D[7:0] enters through eight latches opened by STB (design review E2): they pass D
# while STB is 1 and hold it while STB is 0. STB is a clock here: a strobe of at most one
# code update per 20 ns (the DAC settles a full-scale step in 150 ns, fast mode, from the
# code edge, logic included, so codes are updated at intervals of at least that), high
# for 5 ns. The datasheet's protocol: D changes while STB is 0, from T_H after STB falls to
# T_SU before it rises (1 ns each). So D is launched by STB's falling edge, at the earliest
# T_H after it (the hold check at the latches' closing edge) and at the latest T_SU before
# the next rising edge (a later arrival would make the latches borrow time, and the
# outputs' paths carry it).
#
# The rest as before: a virtual clock stands for the clock of the receiver's logic that
# drives EN, FAST and RNG; the select logic is given 20 ns of a code update, under 15 % of
# the settling: of the 20 ns, 4 ns (20 %) are the register's clock-to-Q and the wire from
# the digital core (input delay), 2 ns (10 %) the switches' own gate slope past the
# threshold (output delay). The outputs are held to it from STB's rising edge too (the
# latches' Q through the decode). EN, FAST and RNG change only at wake (400 ns allowed
# from the EN edge) or on a mode change, but their paths are held to the same 20 ns, with
# no exception: they meet it. EN's paths to the latches' reset and to the strobe's gate
# (u_stb_nand, which passes STB only while EN is 1) are not timed against STB: EN changes
# at wake and power-down, asynchronous to the strobe, and either order is safe (with EN
# low the latches are cleared and closed; when EN rises they open, if STB is 1, on a D that
# the protocol holds).
current_design stil_sel

set period 20.0
set in_max  4.0
set in_min  0.2
set out_max 2.0
set out_min 0.0

set stb_high 5.0
set t_su 1.0
set t_h  1.0

create_clock -name vclk -period $period
create_clock -name stb -period $period -waveform [list 0 $stb_high] [get_ports STB]

set_timing_derate -late  1.05
set_timing_derate -early 0.95

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

set ctrl [get_ports {EN FAST RNG}]
set_input_delay  -clock vclk -max $in_max $ctrl
set_input_delay  -clock vclk -min $in_min $ctrl
set_input_delay  -clock stb -clock_fall -max [expr {$period - $stb_high - $t_su}] [get_ports {D[*]}]
set_input_delay  -clock stb -clock_fall -min $t_h [get_ports {D[*]}]
set_output_delay -clock vclk -max $out_max [all_outputs]
set_output_delay -clock vclk -min $out_min [all_outputs]

# EN against the strobe: asynchronous (see above)
set_false_path -from [get_ports EN] -to [get_clocks stb]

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
