# ============================================================================
# config.mk: the stock OpenROAD flow's settings for stil_sel
# ============================================================================
export DESIGN_NAME = stil_sel
export PLATFORM    = ihp-sg13g2

# The project's own synthesis (make -C syn: rtl/stil_sel.sv with its kept kit cells, the
# gating checked) is the netlist that the DAC simulates; the flow places and routes it.
export SYNTH_NETLIST_FILES = $(STIL_ROOT)/build/stil_sel.v
export SDC_FILE            = $(STIL_ROOT)/flow/stil_sel.sdc

# The stock flow repairs one corner unless given both.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# the flow's hold repair aims 0.1 ns past zero, so a small wire difference at sign-off
# does not undo it
export HOLD_SLACK_MARGIN = 0.1

# About 190 cells, 1800 um2. The platform's power grid (TopMetal1 and 2 straps at 75.6 um, 13.6 um in)
# needs a core of about 60 um or more: 20 % utilisation gives it, and room for the 86 pins.
export CORE_UTILIZATION = 20
export PLACE_DENSITY    = 0.60

# No buffer on the ports: a buffer ahead of an input's first NAND2 would undo the
# power-down gating of design review R8 (a mid-rail D would draw crowbar current).
export DONT_BUFFER_PORTS = 1

# The platform's tracks miss the cells' grid: 0.48 um in x, 0.42 um in y on Metal1-5,
# and a global-routing layer adjustment of 0.3.
export MAKE_TRACKS   = $(STIL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(STIL_ROOT)/flow/fastroute.tcl

# Fillers only: no decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The project's cells and nets are kept as they are (flow/keep.tcl says why).
export PRE_FLOORPLAN_TCL = $(STIL_ROOT)/flow/keep.tcl

# Clock tree: the strobe STB reaches the nine latches through the kept gate pair
# u_stb_nand / u_stb_g (an inv_1 into nine GATE pins, about 25 fF); the flow's clock-tree
# step would buffer that net, which keep.tcl forbids. It is given only the STB pin's net,
# which has one sink (the NAND), so it builds no tree; the sign-off timing propagates the
# clock through the kept cells with the routed wires.
export CTS_ARGS = -clk_nets STB
