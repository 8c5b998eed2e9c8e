# Select logic (stil_sel)

## 1. Design

The select logic is `rtl/stil_sel.sv`, written as kept kit cells and synthesised by `make -C
syn` to `build/stil_sel.v` and `build/stil_sel.spice`, the netlist that the DAC simulates. It
takes the code D[7:0], the range RNG and the fast mode FAST, holds the code and the range in
nine latches on the strobe STB, and drives the decoder's selects and the analog blocks'
switches. Every cell is kept, so that synthesis cannot rebuild the logic into another
power-down state. The cells in use are listed in `build/stil_sel.stat.txt`: 191 cells and
1797.9 um2 with the held latches and the blanking's delay in stil_blank (255 cells and 2,495
um2 with the delay's 64 stages in the logic; 185 cells and 1747.1 um2 before the blanking).

### 1.1 Ports

The outputs with EN at 1 and with EN at 0 are these; q is the held code and r the held range.

| port | with EN at 1 | with EN at 0 |
|---|---|---|
| FS[15:0] | one-hot at q[3:0] XOR {4{q[4]}}, the folded fine code (design review D6) | 0 |
| FSB[15:0] | complement of FS | 1 |
| CS[15:0] | one-hot at q[7:4], the coarse code | 0 |
| CSB[15:0] | complement of CS | 1 |
| ENN, ENNB | r, ~r: the narrow range's reference switch | 0, 1 |
| ENW, ENWB | ~r, r: the wide range's reference switch | 0, 1 |
| ENA, ENAB | 1, 0: the analog blocks' enable | 0, 1 |
| FSTA, FSTAB | FAST, ~FAST: the analog blocks' fast mode | 0, 1 |

### 1.2 Code latch

D[7:0] and RNG enter nine kit latches (sg13g2_dlhq_1, no reset) on one GATE net, stb_g = STB
& EN. With EN and STB at 1 they pass D and RNG; with STB at 0 they hold them, and with EN at
0 they are closed and hold them through power-down, however long it lasts.

The latch exists because the bits of D may reach the DAC at different times (design review
E2). While they disagree the decode sees codes that are neither the old nor the new one: 15
-> 16 with D[3:0] 1 ns ahead of D4 passes through code 0, and the folded fine select swings
to another tap for that nanosecond, 2.1 LSB at OUT (narrow, fast, tt). A decoder cannot tell
a short-lived code from a new one without holding every select for longer than the skew.
With the latch, D may change in any order and with any skew while STB is 0, and when STB
rises every bit leaves its latch at once. With STB held at 1 the latch is transparent and the
bits of D must switch together.

The code and the range are held through power-down (design reviews F3, F4). A receiver
sleeps between bursts and strobes its code when it likes, so power-down must not lose the
code, and RNG is latched with the code so that the range and the code change on the same
strobe. The latches were cleared in power-down before (sg13g2_dlhr_1 with RESET_B on the
buffered EN), which woke the DAC at code 0 until the next strobe.

The nine GATE pins sit on one net so that every bit and the range leave their latches at the
same time. That is one pin over the library's fanout limit of 8, which the flow reports (max
fanout 1, section 6) and does not judge. The inverter u_stb_g drives about 25 fF there.

### 1.3 Power-down gating

The first gate of every D, FAST, RNG and STB input is a kit NAND2 with a buffered EN on its B
input (design review R8). B drives the series NMOS next to VSS and one of the parallel PMOS.
With EN at 0 that NMOS is off and the PMOS holds the output high, so a mid-rail input draws
no crowbar current. `syn/stil_sel.tcl` counts these eleven gates and the EN buffer, and
`tools/check_gating.py` checks in the synthesised netlist that each input bit reaches only
the A pin of its NAND2 and that B is EN through buffers and delay cells alone.

The latches' outputs reach the decode through a gate pair each, so that every decode gate
keeps the power-down level and the off stack that it had with cleared latches:

- qn = NAND(held, EN) is 1 in power-down, its NMOS stack off at the EN device;
- ql = NOR(qn, ~EN) is 0 in power-down, both PMOS of its stack off;
- ENN and ENW are a21oi gates with ~EN on B1, 0 in power-down with the B1 PMOS off.

In power-down every gate whose output is 0 is a NOR with its inputs at 1, and every gate
whose output is 1 is a NAND with an input at 0 or an inverter whose NMOS is off. Only the
latches themselves and the first device of each qn stack follow the held code, so the
power-down current depends a little on it (section 3).

The logic's share of the power-down budget is 0.3 uA at ff_hot (1.26 V, 85 C), where a
minimum kit inverter leaks 1.4 nA with its NMOS off and 4.5 nA with its PMOS off, a buf_4
20 nA and a NAND2 with both inputs low 0.5 nA (schematic runs). A first version decoded by
synthesis with buf_4 and inv_4 drivers drew 0.88 uA; with drivers of size 1, 0.41 uA; the
kept gates with series off stacks brought it to 0.18 uA (docs/design-notes.md).

### 1.4 EN tree and EN's fall

EN enters through one kept buffer, u_en_buf, and a tree that keeps every net within the
library's fanout of 8. The nets and their loads are these.

| net | cell | loads |
|---|---|---|
| en_b | u_en_buf, buf_1 from EN | the strobe's first gate, the delay cell, three inverters, two buffers |
| en_late | u_en_delay, dlygate4sd3_1 from en_b (about 0.4 ns) | RNG's first gate, u_en_data, u_en_data_n, u_en_range_n |
| en_data | u_en_data, buf_1 | the first gates of D[7:0] |
| en_data_n | u_en_data_n, inv_1 | the data NORs of D[7:0] |
| en_range_n | u_en_range_n, inv_1 | the data NOR of RNG |
| en_ba | u_en_ba, buf_1 | the eight qn NANDs |
| en_bb | u_en_bb, buf_1 | FAST's first gate, the four predecode NAND3s, the range's NAND, ENAB's two pins |
| en_na | u_en_na, inv_1 | the eight ql NORs |
| en_nb | u_en_nb, inv_1 | the four fold NORs, ENN, ENW, FSTA |
| en_nc | u_en_nc, inv_1 | ENA's two pins, the wide flag's NOR |

EN's fall races the latches' data against their gate. Each latch's data is D & EN (the first
NAND2 and a NOR with ~EN), and its gate is STB & EN. With STB at 1 while EN falls, both fall;
if the data fell first, the latch would pass a 0 before closing, and power-down would store
code 0. So the strobe's first gate takes en_b, the earliest buffered EN, and the whole data
path takes en_late, behind the delay cell. Within the kit latch the gate reaches its storage
node through two inverters and the data through one, which the delay more than covers. At
EN's rise the order is the same: with STB at 1 the latches open about 0.4 ns before their
data returns, so they pass code 0 for that time and then the code on D; with STB at 0 they
stay closed and the held code returns.

### 1.5 Decode

The held code q (ql = q & EN and its complement qn) goes through the folded fine code, a
two-bit predecode and the selects.

- Fold (design review D6): f = q[3:0] XOR {4{q[4]}}, so that on an odd coarse group the fine
  code runs down, and the decoder's odd buses are wired alike (tools/gen_tgarray.py). Across
  every coarse boundary the fine select then stays put and only the coarse select changes.
  fn = ~(f & EN) is an a22oi of ql and qn, 1 in power-down with an off device in each NMOS
  branch; fg = f & EN is a NOR of fn and ~EN. When a new code loads, qn changes one NOR delay
  ahead of ql, so fn may pulse for some tens of ps; FS's nor2_2 into 0.1 pF does not pass so
  short a pulse.
- Predecode, active low: pn[g][j] = ~((f[2g+1:2g] == j) & EN), 1 in power-down; groups 0 and 1
  from f, groups 2 and 3 from q[7:4]. j = 0 would see fn = 11 in power-down, so EN enters its
  NAND3.
- Break before make on the coarse select (design review D6): each coarse predecode line also
  runs through four tied stages, nor4 and nand4 in turn. A falling line (a select being made)
  passes only through their stacks of four, about 0.47 ns a stage at ss_cold and 0.26 ns at
  ff_hot; a rising one (a select being broken) about 0.03 ns a stage. CS[s] is a nor4 of its
  two lines and their delayed copies, so it falls as soon as either line rises and rises only
  when both delayed copies have fallen, after FS has settled. In power-down the nor4 stages'
  inputs are all 1 and the nand4 stages' all 0, each off network a stack of four.

- Range switches, make before break: ENN = EN & (r | r_late) and ENW = EN & (~r | ~r_late),
  with r_late the held range behind a dlygate4sd3_1 (about 0.4 ns). Each switch turns on with
  the new range and the other turns off a delay later. With ENW following ENN's fall, a
  narrow to wide change left the ladder without a top for a gate delay.
- Blanking after a narrow to wide change: the wide range's top string recharges the ladder's
  taps in about 20 ns at tt. The narrow flag (1 in power-down) leaves on NRW for stil_blank
  (cells/stil_blank.spice), an RC delay on rppd, the ladder's own resistor, with a sense
  inverter and regeneration, late on its fall only: 25.1 / 28.7 / 21.5 ns at tt / ss_cold /
  ff_hot, 1.0-2.2 ns on its rise (a scratch bench of the cell alone driven through 1 kohm,
  `signoff sim` at the three corners, 2026-12-26). While its copy NRWD still says narrow
  after a change to wide, blank_n holds every coarse select open through the last stage of
  its make delay. A change to narrow is not blanked: wide falls with it. The flow treats the
  path from NRWD as false: its length is judged by the boundary benches. Until 2026-12-26 the
  delay was 64 tied nor4 / nand4 stages in the logic (0.26-0.47 ns a stage): 512 of the
  logic's 1,542 transistors, a third of every whole-DAC time point's cost with the logic
  (docs/design-notes.md, F6).

The drivers are sized for their loads and for the power-down leakage.

| output | load | driver |
|---|---|---|
| FS | 16 fine TG NMOS gates, about 0.1 pF with the wire (0.2 pF at the first 6 um) | nor2_2, about 3 ns into 0.2 pF |
| FSB | 16 x 0.5 um PMOS gates, about 25 fF | inv_1 from FS |
| CS, CSB | one coarse TG each (4 um NMOS, 7 um PMOS) | nor4_1 (the break-before-make gate), inv_1 |
| ENN, ENNB, ENW, ENWB | the reference switches | a21oi_1, inv_1 |
| ENA | the analog blocks' enable, 0.21 pF | nor2_2: nor2_1 slewed 2.69 ns at the slow corner against the library's 2.51 ns |
| ENAB, FSTA, FSTAB | the analog blocks' switches | nand2_1, nor2_1, inv_1 |
| NRW | stil_blank's input inverter, 0.5 um NMOS and PMOS | inv_1 (the narrow flag) |

The reference switches and the analog blocks' pairs change only at wake or on a mode change,
where tens of ns are allowed.

## 2. Operation and timing

In normal operation D and RNG change while STB is 0, settled 1 ns before STB rises (t_su)
and held 1 ns after it falls (t_h), their bits up to 1 ns apart in either order; the boundary
benches exercise these limits (tools/gen_boundary.py: SKEW, T_SETUP, T_HOLD). FAST is not
latched. With STB held at 1 the latches are transparent and D's bits must switch together.

In power-down (EN at 0) every output sits at its power-down level whatever the latches hold
and whatever D, FAST, RNG and STB are, mid-rail included. The latches are closed.

At wake with STB at 0 the held code and range come back. With STB at 1 the latches load D and
RNG as EN rises, after about 0.4 ns in which they pass code 0 (section 1.4). An EN low pulse
of 1 ns while awake leaves the held code, with STB at 0 and with STB at 1 through EN's fall.

After power-up the latches hold an unknown code until their first load. The datasheet states
the sequence: power up with EN at 0 (every output known, at its power-down level), then set
EN to 1 and give one STB pulse, which loads the first code; from then on every output is known.

## 3. Power-down current

The latches' DC state in power-down is bistable, so the power-down benches load the state
that leaks the most before EN falls: code 255 with RNG 1. The other end was tried on a copy
of the ipd run's deck with D and RNG at 0 (plain ngspice on signoff's netlist of the run
below, ff_hot). The figures are whole-DAC transients with the ladder extracted and every
other block as its schematic, the logic as its synthesised kit cells.

| deck | latches hold | ff_hot | run |
|---|---|---|---|
| benches/ipd.sp | code 255, RNG 1 | 0.655 uA | `signoff sim signoff/stil.toml ipd --corner ff_hot --out build/signoff/logic/ipd`, 2026-12-25 21:14 UTC |
| benches/ipd.sp as before | code 128, RNG 1 | 0.646 uA | an earlier run of the same command, before the deck was changed |
| copy of the ipd deck | code 0, RNG 0 | 0.639 uA | ngspice on that earlier run's netlist, D and RNG sources at 0, 21:00 UTC |
| tests/cases/ipd_midrail.sp | code 255, RNG 1, then every input at VDD/2 | 0.650 uA | `signoff sim signoff/stil.toml ipd_midrail --corner ff_hot --out build/signoff/logic/ipd_midrail`, 21:14 UTC |

Both rows' limit is 1 uA. With the cleared latches the CI run of 1c98cbf gave 0.630 uA (ipd)
and 0.627 uA (ipd_midrail). The difference between the held states is 0.016 uA.

## 4. The logic bench

`benches/logic/run.py` runs the self-checking bench `tests/logic/tb_stil_sel.sv` in Icarus
(`iverilog -g2012`) twice: on the RTL and on the synthesised gate netlist, each with the
kit's Verilog cell models. It uses a copy of the models written to its work folder
($SIGNOFF_DIR/logic, else build/logic). The copy drops their specify blocks, which Icarus
cannot read (edge paths with ifnone), and assigns each latch's `delayed_<PIN>` nets from its
pins, as only those blocks drove them. It also gives every primitive that drives a cell's
output a delay of 0.1 ns. With no delay, two paths racing to a latch would be decided by the
simulator's order of events; with a delay per cell they are decided by their number of cells.

The bench compares all 76 outputs with a behavioural model. The model's latches load D and
RNG while EN and STB are 1 and hold them otherwise, through power-down too, and are unknown
from power-up until their first load; the outputs are the function of section 1.1.

- Vectors: every one of the 4096 combinations of D, EN, FAST, RNG and STB, in counting order
  and in the order v * 1237 mod 4096, so that each is reached from other predecessors. Each
  vector sets D, FAST and RNG, then STB, then EN, 50 ns apart, so that no step changes a
  latch's data together with its gate; the outputs are read at the end.
- Directed cases (nine): the held code through a long (1 us) and a 1 ns EN low pulse with STB
  at 0, and with STB at 1 while EN falls; a long power-down with STB at 1 throughout, after
  which the new code loads; RNG changed with STB at 0 (no effect) and then strobed; the
  power-down levels while the latches hold 00, ff and 7e, with the inputs unknown, and the
  held code at wake.
- Reset cases (seven): every output known and at its level at power-up with EN undriven and
  the inputs undriven or unknown, with EN driven low, after EN at 1 and one STB pulse (the
  datasheet's sequence), in power-down after an enabled state with the inputs unknown, at wake
  with STB at 0 and D unknown (the held code), and with EN undriven after an enabled state.

The EN pin's weak pull-down (stil_enpd) lies outside stil_sel; the bench models it as a
Verilog `pulldown` on the EN net. An unknown output in a reset case counts in `x_outputs`, a
known one at the wrong level in `failures`. The script prints both summed over the two
designs and a line per design. It exits non-zero and prints no figure when a tool, the kit
or a file is missing, a compile or run fails, or a printout lacks a count, repeats one, holds
a non-integer, does not reach "end of bench", or reports other than 8192 vectors, 7 reset
cases and 9 directed cases (tests/test_logic_bench.py).

The bench was run on the design and on copies with a planted error. The copies are in
tests/test_logic_bench.py, which runs them with pytest.

| design | run | failures | x_outputs |
|---|---|---|---|
| rtl/stil_sel.sv and build/stil_sel.v | `signoff sim signoff/stil.toml logic --corner tt --out build/signoff/logic/logic`, 2026-12-25 22:02 UTC | **0** | **0** |
| gate netlist copy with two fine selects swapped | pytest, test_swapped_fine_selects_are_caught | 4108 | 0 |
| copy with the strobe's gate on en_data, behind the data | pytest, test_strobe_gate_behind_the_data_is_caught | 386 (one design) | 0 |
| copy with the range latch loading an unknown | pytest, test_planted_unknown_is_caught | 4106 | 8 |

## 5. EN's fall on the transistors (sel_enfall)

The Icarus bench orders the race by cell count; `benches/sel_enfall.sp` times it on the
transistors. It simulates stil_sel's synthesised kit cells alone, the inputs through 1 kohm
with 100 ps edges, holding code 255 and RNG 1 so that every latch holds a 1. EN falls with
STB at 1 in a long power-down (STB falls 20 ns later, EN rises 20 ns after that), and again
in a 1 ns pulse during which STB falls. The figures are margin_ns, from the latches' gate
falling through VDD/2 to the first of their data inputs doing so (the worse of the two falls),
and held_min, the lowest latch output after each EN low pulse as a share of VDD. The project's
rows sel_enfall_held (at least 0.9) and sel_enfall_margin (at least 0.1 ns) judge them at
every corner.

| corner | margin_ns | held_min | run |
|---|---|---|---|
| tt | 0.358 | 1.00 | `signoff sim signoff/stil.toml sel_enfall --corner tt --out build/signoff/logic/enfall`, 2026-12-25 21:59 UTC |
| ss_cold | 0.426 | 1.00 | same with `--corner ss_cold --out build/signoff/logic/enfall_ss`, 22:00 UTC |
| ff_hot | 0.321 | 1.00 | same with `--corner ff_hot --out build/signoff/logic/enfall_ff`, 22:00 UTC |
| tt, strobe's gate on en_data | -0.207 | 0.00 | a `git archive` of e160466 in /tmp with that change, `make build/stil_sel.spice`, the same command, 22:02 UTC |

## 6. The flow

The kit's stock OpenROAD flow at `$FLOW_HOME` (ORFS, platform ihp-sg13g2) runs `make` with
`DESIGN_CONFIG=flow/config.mk`, `WORK_HOME=$SIGNOFF_DIR/flow` (else build/flow, emptied
first) and `NUM_CORES=1`, through to 6_final; its GDS stays in the work folder. Then
flow/sta.tcl, in OpenROAD on 6_final.odb, loads both corners, the project's SDC and the
flow's extracted wires (6_final.spef), propagates the strobe's clock through its kept gates,
checks that every endpoint is timed (a finite setup slack), and prints each corner's worst
setup and hold slack. flow/run.py prints the worst of each over both corners and the detailed
router's last violation count (DRT-0199 in 5_2_route.log), and fails if any endpoint is
untimed or the final netlist (6_final.v) differs from build/stil_sel.v in any instance or cell.

The settings in flow/config.mk are these.

| setting | value | why |
|---|---|---|
| SYNTH_NETLIST_FILES | build/stil_sel.v | the project's own synthesis, the netlist the DAC simulates |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast; sg13g2_stdcell_slow_1p08V_125C, sg13g2_stdcell_fast_1p32V_m40C | the stock flow repairs one corner unless given both |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair aims past zero |
| CORE_UTILIZATION, PLACE_DENSITY | 20 %, 0.60 | the platform's power grid needs a core of about 60 um |
| DONT_BUFFER_PORTS | 1 | a buffer ahead of an input's first NAND2 would undo the power-down gating |
| PRE_FLOORPLAN_TCL | flow/keep.tcl | every instance and net set dont_touch |
| MAKE_TRACKS, FASTROUTE_TCL | flow/make_tracks.tcl, flow/fastroute.tcl | tracks at 0.48 um x, 0.42 um y on Metal1-5; layer adjustment 0.3 |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | no decap cells |
| CTS_ARGS | -clk_nets STB | the strobe reaches the latches through kept gates, which the clock-tree step would buffer |

The constraints (flow/stil_sel.sdc) make STB a clock of 20 ns, high for 5 ns. D and RNG are
launched by its falling edge, at the earliest t_h = 1 ns after it and at the latest t_su = 1
ns before the next rising edge, so the setup slack at the latches is t_su's margin and the
hold slack t_h's. A virtual clock of 20 ns stands for the receiver's clock of EN and FAST and
times the outputs, from STB's rising edge through the latches as well. Codes are updated no
faster than the DAC settles (150 ns for a full-scale step in fast mode), and the logic is
given 20 ns of that: 4 ns of input delay (the receiver's clock-to-Q and the wire), 0.2 ns
minimum, and 2 ns of output delay (the switches' gate slope), with a 5 % derate either way.
EN is a false path to the strobe's clock, as it changes at wake and power-down, asynchronous
to STB; its race at the latches is the cells' (section 1.4). Inputs are driven by a kit
buf_1. The output loads come from what each select drives: FS 0.2 pF, FSB 25 fF, CS and CSB
10 fF, ENNB 0.17 pF, ENWB 0.275 pF, ENW 0.08 pF (simulated gate charges of the reference
switches at tt, plus wire), ENN 5 fF, ENA 0.21 pF, ENAB 75 fF, FSTA 35 fF, FSTAB 30 fF (gate
areas in stil_bias and stil_follower at about 10 fF/um2, plus 20 fF of wire each).

Without flow/keep.tcl the stock flow removes the kept EN buffer, buffers EN's fanout and
resizes the heaviest drivers. The result is logically the same but is not the netlist the
DAC simulates, and its extra cells leak in power-down, so every instance and net is kept.

The runs with the latches are these. The first two rows are with the cleared latches.

| run | corner | setup slack | hold slack | route violations |
|---|---|---|---|---|
| `python3 flow/run.py`, 2026-12-25 15:10 UTC, cleared latches | slow | 1.032 ns | 0.371 ns | |
| same | fast | 1.014 ns | 0.270 ns | 0 |
| `signoff sim signoff/stil.toml flow --corner tt --out build/signoff/logic/flow`, 2026-12-25 22:02 UTC, held latches | slow | 1.043 ns | 0.461 ns | |
| same | fast | 1.020 ns | 0.289 ns | 0 |

In the last run the worst setup path is D[6] to its latch (t_su's margin), the worst hold
path u_range_lat to ENN at the fast corner, and 81 endpoints are timed, none untimed. Max slew
and max capacitance are 0; max fanout is 1, the GATE net's nine pins (section 1.2).

## 7. The planted logic fault

`tests/faults/logic_predecode_swap.patch` (a [[fault]] in signoff/stil.toml, build `make
build/stil_sel.spice`, fails `spec:logic_bench`) types the outputs of the predecode gates
u_p1 and u_p2 the other way round, so each two-bit group decodes 01 as 10 and back. The
gating check and synthesis pass it; the logic bench does not. On a `git archive` of e160466
in /tmp with the patch applied, `make build/stil_sel.spice` and `signoff sim
signoff/stil.toml logic --corner tt` (2026-12-25 22:02 UTC) gave failures 6304 (3152 on each
design) and x_outputs 0, row logic_bench missed.

## 8. Run times

The logic bench takes about 2 s a run and the flow about a minute on one core (17 s of it
tool time by its own log; the rest is make, each step's start-up and the GDS merge). The
sel_enfall bench takes about 50 s a corner (`signoff sim`, tt, 2026-12-25 21:59 UTC).
