* stil_bias: bias mirror for stil_follower, with a power-down clamp that opens legs, not gate nets.
* Ports: IBIAS VBP VBN EN ENB FAST FASTB VDD VSS
*   IBIAS  5 uA sink from the chip: current leaves this pin into the chip's sink
*   VBP    PMOS gate net (follower's tail and its local bias legs), VBN NMOS gate net (follower's
*          PMOS-cascode bias leg, one 5u/1u unit)
*   EN/ENB 1/0 enabled; FAST/FASTB 1/0 fast mode
* Mode scaling: the PMOS diode that takes IBIAS is 1 unit (5u/0.5u) in fast mode and 4 units in low
* power, so every mirror on VBP carries 5 uA per unit fast and 1.25 uA per unit in low power at the
* diode's own Vsd; at the follower's larger Vsd a unit carries 6.0 / 1.75 uA at tt (fop bench,
* docs/blocks/follower.md), low power 0.29-0.36x of fast rather than a quarter. The follower needs no
* current switches of its own. In the top level FAST comes through stil_boost, which holds fast mode
* for 24-64 ns after EN rises (design review E5).
* Power-down (design-review R3): the IBIAS path and the VBN leg are opened by series switches; no gate
* net is pulled to a rail, so at wake VBP is discharged by IBIAS from at most VDD. VBP carries 0.20-
* 0.22 pF of gates and junctions of its own (the diode's four units, the VBN leg, the follower's tail
* and two local legs: about 60 um of 0.5u gates), a little over the plan's 0.2 pF, and stil_boost's
* filter adds 0.07 pF behind about 140 kohm (0.02 pF at 100 MHz; fop bench at 1 MHz, three corners):
* C_VBP x Vsg / I = 0.22 pF x 0.55 V / 5 uA = 24 ns at ss_cold, within R3's 30 ns.
* The IBIAS pin itself rests at 0 V in power-down (the chip's sink pulls it there) and its line
* (about 0.5 pF) takes about 0.3 pC through the diode at wake: VBP dips to 0.35 V (ss_cold) to 0.48 V
* (ff_hot) for 2-3 ns whatever its rest voltage (charge shared between the line and VBP's own
* 0.2 pF), and is within 10 mV of its bias 16 ns after EN at ss_cold (fast-mode wake, code 128;
* design review D2). Holding the pin up while asleep would take the sink's 5 uA from VDD.
* Not self-biased: IBIAS comes from the chip, so there is no start-up circuit.
* Junction areas: as = ad = w*0.34u, ps = pd = 2*(w+0.34u).
.subckt stil_bias IBIAS VBP VBN EN ENB FAST FASTB VDD VSS

* PMOS diode, fast unit: 5u/0.5u at 1 uA/um with 5 uA (moderate inversion, Vsg 0.53 V at ss_cold,
* fop bench); L=0.5u as in the follower's tail so the ratio holds and VBP stays small
XMd0 VBP VBP VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* three more diode units switched in when FAST=0 (the switch conducts with its gate low): the diode is
* 4 units in low power and every unit mirror carries 0.29-0.36 of its fast current (header)
XMslp SLP FAST VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMd1 VBP VBP SLP VDD sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMd2 VBP VBP SLP VDD sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMd3 VBP VBP SLP VDD sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* IBIAS path switch (transmission gate): opens the diode from the chip's sink in power-down, so the
* sink cannot pull VBP to VSS; VBP sits near 0.6 V, so both halves conduct at ss_cold
XMib_n IBIAS EN VBP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMib_p IBIAS ENB VBP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* VBN leg: 1 PMOS unit from VBP (5 / 1.25 uA) behind a power-down switch, into an NMOS diode
XMsn SN ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpn VBN VBP SN VDD sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* NMOS diode: 5u/1u, the same device as the follower's VBN sink (1:1)
XMnd VBN VBN VSS VSS sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
.ends stil_bias
