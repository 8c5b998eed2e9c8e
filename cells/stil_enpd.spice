* stil_enpd: weak long-channel pull-down on the EN pin of the STIL DAC.
* An undriven EN reads low (power-down) (design review R8). Four sg13_lv NMOS in
* series, gates on VDD: an 80 um x 0.15 um channel.
* Sizing (schematic, single-device runs at EN = VDD): one 0.15 um x 20 um NMOS sinks
* 1.18 uA at tt, 1.06 uA at ss_cold and 1.22 uA at ff_hot (1.26 V, 85 C); four in
* series sink a quarter: 0.31 uA at tt and at ff_hot, 0.28 uA at ss_cold when EN is
* driven high, well under 1 uA, and nothing when EN is low (power-down).
* Undriven, EN is held low against the EN buffer's gate leakage (0.1 nA at ff_hot) and
* the stack's own gate tunnelling from VDD: EN sits at 8 mV at tt and 59 mV at ff_hot
* (bench decode_dc), ten times below the buffer's threshold.
* Width at the kit's minimum (0.15 um) so that the length, and the area (12 um^2),
* stay small; each device its own instance; l = 20 um keeps each one well inside
* the model's range.
.subckt stil_enpd EN VSS VDD
XM1 EN VDD N1 VSS sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM2 N1 VDD N2 VSS sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM3 N2 VDD N3 VSS sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM4 N3 VDD VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends stil_enpd
