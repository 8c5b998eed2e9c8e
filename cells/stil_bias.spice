* stil_bias: bias mirror for stil_follower, with a power-down clamp that opens legs, not gate nets.
* Ports: IBIAS VBP VBN EN ENB FAST FASTB VDD VSS
*   IBIAS  5 uA sink from the chip: current leaves this pin into the chip's sink
*   VBP    PMOS gate net (follower's tail and its local bias legs), VBN NMOS gate net (follower's
*          PMOS-cascode bias leg, one 5u/1u unit)
*   EN/ENB 1/0 enabled; FAST/FASTB 1/0 fast mode
* Mode scaling: the PMOS diode that takes IBIAS is 1 unit (5u/0.5u) in fast mode and 4 units in low
* power, so every mirror on VBP carries 5 uA per unit fast and 1.25 uA per unit in low power; the
* follower needs no current switches of its own.
* Power-down (design-review R3): the IBIAS path and the VBN leg are opened by series switches; no gate
* net is pulled to a rail, so at wake VBP is discharged by IBIAS from at most VDD:
* C_VBP x Vsg / I = about 0.13 pF x 0.55 V / 5 uA = 14 ns at ss_cold.
* The IBIAS pin itself rests at 0 V in power-down (the chip's sink pulls it there) and its line
* (about 0.5 pF) takes about 0.3 pC through the diode at wake: VBP dips to about 0.35-0.4 V for a
* few ns whatever its rest voltage, and is within 10 mV of its bias about 20 ns after EN at ss_cold
* (design review D2). Holding the pin up while asleep would take the sink's 5 uA from VDD.
* Not self-biased: IBIAS comes from the chip, so there is no start-up circuit.
* Junction areas: as = ad = w*0.34u, ps = pd = 2*(w+0.34u).
.subckt stil_bias IBIAS VBP VBN EN ENB FAST FASTB VDD VSS

* PMOS diode, fast unit: 5u/0.5u at 1 uA/um with 5 uA (moderate inversion, Vsg about 0.55 V at
* ss_cold); L=0.5u as in the follower's tail so the ratio is exact and VBP stays small
XMd0 VBP VBP VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* three more diode units switched in when FAST=0 (the switch conducts with its gate low): the diode is
* 4 units in low power and every mirror carries a quarter of its fast current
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
