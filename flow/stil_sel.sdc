# Timing constraints of stil_sel (combinational) for the stock OpenROAD flow (flow/run.py).
#
# A virtual clock stands for the clock of the code register that drives D[7:0] (in the
# receiver's threshold-adaptation logic, outside this IP). The DAC settles a full-scale
# step in 150 ns (fast mode, from the code edge, logic included), so codes are updated at
# intervals of at least that. The select logic is given 20 ns of it, under 15 %: the
# decode must not eat the analog settling budget. Of the 20 ns, 4 ns (20 %) are the
# register's clock-to-Q and the wire from the digital core (input delay), 2 ns (10 %) the
# switches' own gate slope past the threshold (output delay); 14 ns are left for the logic.
#
# EN, FAST and RNG change only at wake (400 ns allowed from the EN edge) or on a mode
# change, but their paths are held to the same 20 ns, with no exception: they meet it.
#
# Every output is loaded with the gates it drives in the DAC (cells/stil.spice), wire
# included: FS 16 fine TG NMOS of 6 um (0.2 pF); FSB 16 TG PMOS of 0.5 um (25 fF);
# CS, CSB one coarse TG each (10 fF); ENNB, ENWB the reference switches' PMOS gates
# (140 um and 240 um at 0.15 um: gate charge over 1.2 V 0.150 and 0.255 pF, 20 fF of wire
# added); ENW the wide range's bottom NMOS (48 um at 0.13 um: 0.067 pF, 13 fF of wire);
# ENN unused in the DAC (wire, 5 fF). The three gate charges: a transient of the kit's
# devices at tt, gate ramped 0 to 1.2 V, sources and bodies at 0.6 V (PMOS) or 0 (NMOS),
# 7.1 (PMOS) and 10.7 (NMOS) fF per um2 of gate. ENA, ENAB, FSTA, FSTAB drive the switch
# gates of stil_bias and stil_follower (EN, ENB, FAST, FASTB there): 19, 5.6, 1.6 and
# 1.0 um2 of gate at about 10 fF/um2, 20 fF of wire each: 0.21, 0.075, 0.035, 0.03 pF.
# Inputs are driven by a kit buf_1 (the register's output stage, or the pin's driver).
#
# 5 % derate on every cell and net delay, late and early (the specification's rule).

current_design stil_sel

set period 20.0
set in_max  4.0
set in_min  0.2
set out_max 2.0
set out_min 0.0

create_clock -name vclk -period $period

set_timing_derate -late  1.05
set_timing_derate -early 0.95

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]

set_input_delay  -clock vclk -max $in_max [all_inputs]
set_input_delay  -clock vclk -min $in_min [all_inputs]
set_output_delay -clock vclk -max $out_max [all_outputs]
set_output_delay -clock vclk -min $out_min [all_outputs]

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
