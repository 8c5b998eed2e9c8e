* stil_refsw: reference and range switches of STIL.
* The switch that opens the ladder from VREF in power-down, one PMOS per range:
*   narrow: VREF to RTN, gate ENNB;  wide: VREF to RTW, gate ENWB.
* Source and n-well on VREF (no body effect); the gate is at VSS when on, so
* Vsg = VREF = 0.6 V: moderate inversion at ss_cold, hence the width. An NMOS
* passing 0.6 V would be off at ss_cold (plan, review R5).
* Wide range's bottom switch: NMOS from RBW to VSS, gate ENW, full gate drive.
* Power-down (ENNB = ENWB = VDD, ENW = 0): both PMOS see Vsg = -(VDD - VREF),
* the NMOS Vgs = 0; the ladder falls to VSS through its bottom string (T0-RBW-VSS).
* ENN is not used: each top switch needs only its low-true gate, and the narrow
* range needs no bottom switch (its bottom string runs whole to VSS).
* VDD is not used: the wells of the top switches sit at VREF.
*
* Sizes, at ss_cold (ss, 1.14 V, -20 C), Vds of a few mV, from block runs:
*   PMOS, Vsg = 0.6 V: about 19.7 kohm*um at l = 0.15 um, its best length there
*   (0.13 um has a higher threshold from the halo at ss: 21.0 kohm*um; 0.2 um 19.8).
*   NMOS, Vgs = 1.14 V, l = 0.13 um: about 0.62 kohm*um.
* Limits (review R5): top <= 1 % of its string: narrow 3 R_L = 17.5 kohm -> 175 ohm,
* wide 12/7 R_L = 10.0 kohm -> 100 ohm; bottom <= 0.2 % of the wide string -> 20 ohm.
* Fingers of 10 um, an even number, so the drain (ladder side) is the inner,
* smaller diffusion: less junction leakage in power-down, when it is reverse
* biased by VREF. Areas and perimeters from the kit's even-finger rule
* (outer diffusion z1 = 0.34 um, inner z2 = 0.38 um, wf = w/ng):
*   as = wf (2 z1 + (ng-2)/2 z2)        ad = wf z2 ng / 2
*   ps = 2 (wf (ng/2 + 1) + 2 z1 + (ng-2)/2 z2)      pd = (wf + z2) ng
.subckt stil_refsw VREF RTN RTW RBW ENN ENW ENNB ENWB VDD VSS
* narrow top: 140 um -> about 141 ohm at ss_cold (<= 175)
XMPN RTN ENNB VREF VREF sg13_lv_pmos w=140u l=0.15u ng=14
+ as=29.6p ad=26.6p ps=165.92u pd=145.32u
* wide top: 240 um -> about 82 ohm at ss_cold (<= 100)
XMPW RTW ENWB VREF VREF sg13_lv_pmos w=240u l=0.15u ng=24
+ as=48.6p ad=45.6p ps=269.72u pd=249.12u
* wide bottom: 48 um -> about 13 ohm at ss_cold (<= 20), 13.5 ohm at ff_hot, where the
* bcs string is 9.1 kohm and the limit 18 ohm
XMNB RBW ENW VSS VSS sg13_lv_nmos w=48u l=0.13u ng=4
+ as=12.72p ad=9.12p ps=74.12u pd=49.52u
.ends stil_refsw
