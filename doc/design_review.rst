Design review cases held against the plan
=========================================

Cases from reviews of the plan that held: each names what the plan left open, what
STIL does about it now, and the run or check that shows it.

Case 1: synthesis could drop the input gating of the select logic
-----------------------------------------------------------------

The plan keeps power-down current low with mid-rail logic inputs by putting EN into
the first gate of every D, FAST and RNG input (R8). Written as plain RTL, that gating
is logically redundant wherever a select is already ANDed with EN, so the mapper is
free to feed a raw input to an inverter or NOR and apply EN later; such a gate
conducts from VDD to VSS with its input near VDD/2. The logic's own tests would not
notice (the function is unchanged), and ipd drives its inputs at the rails.

What STIL does: ``rtl/stil_sel.sv`` instantiates a kept (``keep``) ``sg13g2_nand2_1``
as the first gate of each of the ten inputs, with EN (buffered by a kept cell) on the
series NMOS input B. ``syn/stil_sel.tcl`` fails the synthesis unless exactly these
ten NAND2 cells and the EN buffer survive, and ``tools/check_gating.py`` checks in the
written SPICE netlist that each input pin reaches only its NAND2's A input.

Run: ``tests/cases/ipd_midrail.sp`` at ff_hot (schematic, signoff sim on the case,
2026-12-24) with D, FAST and RNG at VDD/2 through 1 kohm in power-down draws
0.402 uA, against 0.408 uA with the same inputs at the rails (ipd bench, ff_hot); the
limit is 1 uA. The case is kept as the row ``ipd_midrail`` of ``signoff/stil.toml``,
run in CI.
