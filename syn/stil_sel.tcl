# Synthesis of stil_sel (rtl/stil_sel.sv) to the kit's standard cells.
# Run from the project's root: TMPDIR=/tmp yosys -c syn/stil_sel.tcl
# (make -C syn does this). Writes build/stil_sel.v (gate netlist) and
# build/stil_sel.json (read by tools/netlist2spice.py).
yosys -import

set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# The kit's cells are black boxes: the instantiated first gates and drivers
# pass through synthesis as they are.
read_liberty -lib $lib
read_slang rtl/stil_sel.sv --top stil_sel
hierarchy -check -top stil_sel

synth -top stil_sel -flatten
abc -liberty $lib
opt_clean -purge

# Constants, if any, come from tie cells, never from a bare rail.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

tee -o build/stil_sel.stat.txt stat -liberty $lib
check -assert

# The gating of R8: exactly eleven kept NAND2 first gates on D[7:0], FAST,
# RNG and STB (through their A pins) and the kept EN buffer must survive;
# tools/check_gating.py then checks every connection in the JSON.
select -assert-count 11 w:D w:FAST w:RNG w:STB %u %u %u %co:+\[A\] t:sg13g2_nand2_1 %i a:keep %i
select -assert-count 1 w:EN %co:+\[A\] t:sg13g2_buf_* %i a:keep %i

write_verilog -noattr -noexpr build/stil_sel.v
write_json build/stil_sel.json
