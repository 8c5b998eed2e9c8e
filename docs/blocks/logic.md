# Select logic: self-checking bench, reset test and stock flow (stil_sel)

The select logic is `rtl/stil_sel.sv` (kept kit gates; its header gives the power-down
rules), synthesised by `make -C syn` to `build/stil_sel.v` and `build/stil_sel.spice`
(the netlist that the DAC simulates). Two command benches of signoff/stil.toml judge it,
both with `no_corners` and their rows at tt only (the locked rows logic_bench,
logic_reset, flow_setup, flow_hold, flow_route):

| bench | command | figures |
|---|---|---|
| logic | `python3 benches/logic/run.py` | `failures`, `x_outputs` |
| flow | `python3 flow/run.py` | `setup_slack_ns`, `hold_slack_ns`, `route_violations` |

Outside signoff: `make logic` (or `make -C syn logic`) and `make flow`, with their work
folders in build/logic and build/flow.

## The code latch and STB (design review E2)

The code D[7:0] reaches the decode through eight kit latches (sg13g2_dlhr_1, Q and Q_N),
opened by the new pin STB: with EN and STB at 1 they pass D, with STB at 0 they hold the
code, and in power-down (EN at 0) they are cleared through RESET_B, so the code is 0 at
wake until STB is 1. STB's first gate is a NAND2 with the buffered EN (design review R8:
a mid-rail STB draws nothing in power-down; tools/check_gating.py and the synthesis
script count eleven such gates now), its output inverted onto the eight GATE pins.

Why: the bits of D may reach the DAC at different times. While they disagree the decode
sees codes that are neither the old nor the new one: 15 -> 16 with D[3:0] 1 ns ahead of
D4 passes through code 0, and the folded fine select (design review D6) swings to
another tap for that nanosecond. At OUT that was 2.10 LSB (narrow, fast, tt; 1.65 LSB in
low power), against 0.52 LSB with every bit at once (docs/design-notes.md, "E2"). A
decoder alone cannot tell a short-lived code from a new one without holding every select
for longer than the skew; the latch takes the question away: D may change in any order
and with any skew while STB is 0, and when STB rises every bit leaves its latch at once
(one GATE net). With STB held at 1 the latch is transparent and the DAC behaves as
before, its bits switching together.

The timing that the datasheet states, and the boundary benches exercise at its limit at
every corner: D settled 1 ns before STB rises (t_su), held 1 ns after STB falls (t_h),
its bits up to 1 ns apart in either order (tools/gen_boundary.py: SKEW, T_SETUP, T_HOLD;
the datasheet's pin table reads them from there). The flow's timing run checks both
against the routed netlist (below): the D pin to latch path is at most 0.21 ns at the
slow corner, so t_su keeps 1.03 ns of margin with the strobe's own path, and t_h 0.94 ns.

What it costs (synthesis statistics and the flow's timing, 2026-12-25): area 1572.9 um2
against 1291.7 before (+281 um2, +22 %: the eight latches 261 um2); delay from STB's
rising edge to the last select 4.15 ns at the slow corner (1.66 ns fast), of which the
strobe's gates and the latch are 0.83 ns, against the code pin's nand2 and nor2 (0.19 ns)
before; power-down current in the ipd row (docs/design-notes.md, "E2").

## The logic bench (benches/logic/run.py, tests/logic/tb_stil_sel.sv)

Icarus (`iverilog -g2012`) runs the bench twice: on the RTL and on the synthesised gate
netlist, each with the kit's Verilog cell models (a copy without their specify blocks,
written to the work folder: Icarus cannot read their edge paths with ifnone; a latch's
model takes its inputs through `delayed_<PIN>` nets that only those blocks drive, so the
copy assigns each from its pin, `functional_models` in run.py). The bench compares all 76
outputs with a behavioural model of the code latch (cleared while EN is 0, following D
while EN and STB are 1, holding while STB is 0) and of the selects' steady-state function
of the latched code q (FS one-hot at q[3:0] XOR {4{q[4]}} (the folded fine code of design
review D6), CS one-hot at q[7:4], the complements, ENN = RNG & EN, ENW = ~RNG & EN, ENA =
EN, FSTA = FAST & EN, everything off with EN low). Every one of the 4096 vectors of D, EN,
FAST, RNG and STB is applied twice, in counting order and in the order v * 1237 mod 4096,
so that each vector is also reached from other predecessors (with STB at 0 the expected
code is the one that the history left in the model's latch); each is read 50 ns after it
is applied (the cell models carry no delay, so a delayed select of the RTL would also
settle in that time).

**Reset test.** Six cases, each read after 50 ns; every output must be known (else it
counts in `x_outputs`) and at its expected level (else it counts in `failures`):

1. power-up: EN undriven, D, FAST, RNG and STB undriven (z): power-down level;
2. power-up: EN undriven, D, FAST, RNG and STB unknown (x): power-down level;
3. EN driven low, D, FAST, RNG and STB unknown: power-down level;
4. EN driven low after an enabled state, D, FAST, RNG and STB unknown: power-down level;
5. wake with STB low and D unknown: the selects of code 0 (the latch was cleared);
6. EN undriven after an enabled state, D, FAST, RNG and STB undriven: power-down level.

The EN pin's weak pull-down (stil_enpd) lies outside stil_sel; the bench models it as a
Verilog `pulldown` on the EN net, which the bench's EN driver leaves to it when it drives z.
Without that pull-down, cases 1, 2 and 5 leave 72 outputs unknown each (216 in all: a run
of the bench with the pulldown line removed, 2026-12-25), so the test does see an
undriven EN.

The script prints `failures` and `x_outputs` summed over both designs, and a line per
design. It exits non-zero and prints no figure when iverilog or vvp is missing, PDK_ROOT
or a file is missing, a compile or run fails, or a printout lacks a count, repeats one,
holds a non-integer, does not reach "end of bench", or reports other than 8192 vectors
and 6 reset cases (tests/test_logic_bench.py).

| run | design | vectors | reset cases | failures | x_outputs |
|---|---|---|---|---|---|
| `signoff sim signoff/stil.toml logic --corner tt`, 2026-12-25 09:59 UTC, commit 154a542 | RTL | 4096 | 5 | 0 | 0 |
| same | gate netlist | 4096 | 5 | 0 | 0 |
| same, figures | both | | | **0** | **0** |
| `python3 benches/logic/run.py` (`make logic`), 2026-12-25 15:12:50 UTC, with the code latch | RTL | 8192 | 6 | 0 | 0 |
| same | gate netlist | 8192 | 6 | 0 | 0 |
| same, figures | both | | | **0** | **0** |

The first run of the latch version read 8192 failures and 154 unknown outputs on the gate
netlist: the cell models' latch took its inputs through `delayed_<PIN>` nets that the
stripped specify blocks had driven (no run of the RTL alone could see it, as the RTL
instances the same cells). Assigning those nets from their pins gave the figures above.

## The flow (flow/run.py, flow/config.mk, flow/stil_sel.sdc)

The kit's stock OpenROAD flow at `$FLOW_HOME` (ORFS, platform ihp-sg13g2) runs `make`
with `DESIGN_CONFIG=flow/config.mk`, `WORK_HOME=$SIGNOFF_DIR/flow` (else build/flow,
emptied first) and `NUM_CORES=1`, through to 6_final (its GDS stays in the work folder,
never committed; the flow's own `make lvs` is not used). Then flow/sta.tcl, in OpenROAD
on 6_final.odb, loads both corners, the project's SDC and the flow's extracted wires
(6_final.spef), propagates the strobe's clock through its kept gates, checks that every
endpoint is timed (a finite setup slack) but the eight latches' RESET_B pins, which the
constraints leave asynchronous (EN changes at wake and power-down, asynchronous to STB,
and either order is safe: with EN low the latches are cleared and closed), and prints each
corner's worst setup and hold slack. The script prints the worst of each over both corners, and the
detailed router's last violation count (DRT-0199 in 5_2_route.log).

Settings (flow/config.mk):

| setting | value | why |
|---|---|---|
| SYNTH_NETLIST_FILES | build/stil_sel.v | the project's own synthesis, the netlist the DAC simulates |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast; sg13g2_stdcell_slow_1p08V_125C, sg13g2_stdcell_fast_1p32V_m40C | the stock flow repairs one corner unless given both |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair aims past zero |
| CORE_UTILIZATION, PLACE_DENSITY | 20 %, 0.60 | the platform's power grid needs a core of about 60 um (see design notes); die 97.6 um square |
| DONT_BUFFER_PORTS | 1 | a buffer ahead of an input's first NAND2 would undo the power-down gating (design review R8) |
| PRE_FLOORPLAN_TCL | flow/keep.tcl | every instance and net set dont_touch (below) |
| MAKE_TRACKS, FASTROUTE_TCL | flow/make_tracks.tcl, flow/fastroute.tcl | tracks at 0.48 um x, 0.42 um y on Metal1-5; layer adjustment 0.3 |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | no decap cells |
| CTS_ARGS | -clk_nets STB | the strobe reaches the latches through kept gates; the clock-tree step would buffer the GATE net, which keep.tcl forbids (its first run stopped on it, ODB-0370); given the STB pin's net (one sink) it builds no tree |

Constraints (flow/stil_sel.sdc): STB is a clock of 20 ns, high for 5 ns, and D is
launched by its falling edge, at the earliest t_h = 1 ns after it and at the latest t_su =
1 ns before the next rising edge: the setup slack at the latches is t_su's margin against
the D path and the strobe's gates, the hold slack t_h's. A virtual clock `vclk` of 20 ns
stands for the clock of the receiver's logic that drives EN, FAST and RNG, and times the
outputs, from STB's rising edge through the latches as well. Codes are updated no faster than the DAC
settles (150 ns for a full-scale step in fast mode, from the code edge, logic included);
the logic is given 20 ns of that window, under 15 %. Input delay 4 ns max (the register's
clock-to-Q and the wire), 0.2 ns min; output delay 2 ns max (the switches' gate slope),
0 min. EN, FAST and RNG are held to the same period with no exception (they change only
at wake or on a mode change, but meet it). Derate 5 % late and early. Inputs driven by a
kit buf_1. Output loads from what each select drives in the DAC: FS 0.2 pF, FSB 25 fF,
CS and CSB 10 fF, ENNB 0.17 pF, ENWB 0.275 pF, ENW 0.08 pF (these three from simulated
gate charges of the reference switches' devices at tt, plus wire), ENN 5 fF, ENA 0.21 pF,
ENAB 75 fF, FSTA 35 fF, FSTAB 30 fF (from the gate areas in stil_bias and stil_follower at
about 10 fF/um2, plus 20 fF of wire each). The sources of these numbers are in the SDC's
header.

**What the stock flow does to the kept cells.** Run without flow/keep.tcl (same
constraints, `make ... PRE_FLOORPLAN_TCL=`, 2026-12-25 10:01 UTC), the flow: removes the
kept EN buffer u_en_buf (timing-driven global placement removes buffers), buffers EN
with two buf_1 (fanout3, fanout4) and en_n with one (place6) for the Liberty's fanout
limit of 8, and upsizes u_ena from nor2_1 to nor2_2 for its slew into 0.21 pF. With the
first, overestimated loads (ENNB 0.35 pF, ENWB 0.6 pF) it also put buf_8 drivers on
ENNB and ENWB and made u_enwb an inv_2. The result is logically the same and still
enters EN through a buffer, but it is not the netlist the DAC simulates, and its extra
and larger cells leak in power-down, which the power-down budget (0.3 uA for the logic at
ff_hot) counts on the project's netlist. So flow/keep.tcl keeps every instance and net,
and flow/run.py fails if the final netlist (6_final.v) differs from build/stil_sel.v in
any instance or cell; the slacks are then those of the netlist the DAC simulates.

The first netlist left pins past the Liberty's design limits (printed by the script, not
judged by a locked row): u_ena/Y slew 2.69 ns at the slow corner against 2.51 ns (nor2_1
into the 0.21 pF of ENA), and fanout 17 on u_en_buf/X and 13 on u_en_inv/Y against 8. The
RTL now enters EN through a tree of kept buffers and inverters with every net within 8
pins (rtl/stil_sel.sv; tools/check_gating.py accepts first gates on any buffer of a tree
rooted at EN's one buffer), and u_ena is a nor2_2. The flow then reports max slew 0, max
capacitance 0 and max fanout 0 (run flow1 below).

| run | corner | setup slack | hold slack | worst setup path | route violations |
|---|---|---|---|---|---|
| `signoff sim signoff/stil.toml flow --corner tt`, 2026-12-25 09:59 UTC, commit 154a542 (before the folded fine code and the EN tree), layout routed by the stock flow, wires from its extraction | slow (1.08 V, 125 C) | 10.241 ns | 0.359 ns | EN to ENWB (7.76 ns arrival with the 4 ns input delay) | |
| same | fast (1.32 V, -40 C) | 12.521 ns | 0.265 ns | | |
| same, figures | worst | **10.241 ns** | **0.265 ns** | | **0** |
| `signoff sim signoff/stil.toml flow --corner tt --out build/runs/flow1`, 2026-12-25 10:49 UTC, with the folded fine code, the break-before-make coarse selects and the EN tree | slow | 9.685 ns | 0.365 ns | | |
| same | fast | 12.316 ns | 0.267 ns | | |
| same, figures | worst | **9.685 ns** | **0.267 ns** | | **0** |
| `python3 flow/run.py` (`make flow`), 2026-12-25 15:10-15:11 UTC, with the code latch and STB as a clock | slow | 1.032 ns | 0.371 ns | D[3] to its latch, 1 ns before STB rises (t_su's margin) | |
| same | fast | 1.014 ns | 0.270 ns | | |
| same, figures | worst | **1.014 ns** | **0.270 ns** | | **0** |

With the latch the worst setup slack is no longer the 20 ns budget's but t_su's margin:
D's last change 1 ns before STB rises against 0.21 ns of D path (slow corner). The
longest path to an output is from STB's rising edge through latch 4's Q_N, a predecode
NAND3, the four break-before-make stages and CS[12]'s nor4 and inverter: 4.15 ns at the
slow corner, 13.85 ns of slack in the 18 ns left by the output delay. Max slew, max
capacitance and max fanout: 0 each.

The figures of the CI run are in docs/datasheet.md. For the first run:
The code path D[3] to FSB[15] arrives at 6.45 ns at the slow corner (2.45 ns of logic,
the nor2_2 into 0.2 pF 1.14 ns of it). The worst hold path is RNG to ENN (0.36 ns slow,
0.26 ns fast, from the 0.2 ns minimum input delay). The flow's own final report gave the
same worst setup slack. Two runs of the flow gave equal figures.

## Run times

| bench | run | wall time | side by side |
|---|---|---|---|
| logic | `signoff sim signoff/stil.toml logic --corner tt`, 2026-12-25 09:59 UTC | 1.5 s | with the flow run below (2 runs, 2 cores) |
| flow | `signoff sim signoff/stil.toml flow --corner tt`, same time | 58.4 s | with the logic run above |
| flow | `python3 flow/run.py`, 2026-12-25, alone in this worktree | 49.5-53.6 s | 1 (other worktrees' simulations ran on the machine) |

The flow's steps take 17 s of tool time by its own log; the rest is make, each step's
start-up and the GDS merge in KLayout. It uses one core (`NUM_CORES=1`).

## The planted logic fault

`tests/faults/logic_predecode_swap.patch` (a [[fault]] in signoff/stil.toml, build
`make build/stil_sel.spice`, fails `spec:logic_bench`): the outputs of the predecode gates
u_p1 and u_p2 typed the other way round, so each two-bit group decodes 01 as 10 and back
(code 1 turns on fine select 2, code 4 fine select 8, and the coarse selects alike). The
gating check and synthesis pass it; the logic bench does not.

Checked on a patched copy (a `git archive` of commit ad50d2c in /tmp, `make
build/stil_sel.spice`, then `signoff sim signoff/stil.toml logic --corner tt`,
2026-12-25 about 09:58 UTC): clean, failures 0 and x_outputs 0; patched, **failures 3840**
(1920 of the 4096 vectors on each design, RTL and gate netlist, both from the patched
file), x_outputs 0, row logic_bench missed. With the code latch (the patch rebased onto
it; a `git archive` of the latch commit in /tmp, `make build/stil_sel.spice`, `python3
benches/logic/run.py`, 2026-12-25 15:12 UTC): **failures 4242** (2121 on each design),
x_outputs 0. `signoff run ... --only faults`
was not used for this: it first reruns the whole clean spec, lin's mismatch samples
included (a run started for it was stopped).
