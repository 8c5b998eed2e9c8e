STIL sel_enfall: the code latches against EN's fall with STB high
* ============================================================================
* sel_enfall.sp: code latches through EN's fall, select logic alone
* ============================================================================

* ---- select logic ----
Vsup vdd 0 {vdd}
Xsel d7 d6 d5 d4 d3 d2 d1 d0 en fast rng stb
+ fs0 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14 fs15
+ fsb0 fsb1 fsb2 fsb3 fsb4 fsb5 fsb6 fsb7 fsb8 fsb9 fsb10 fsb11 fsb12 fsb13 fsb14 fsb15
+ cs0 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15
+ csb0 csb1 csb2 csb3 csb4 csb5 csb6 csb7 csb8 csb9 csb10 csb11 csb12 csb13 csb14 csb15
+ enn ennb enw enwb ena enab fsta fstab nrw nrwd vdd 0 stil_sel
Xblank nrw nrwd vdd 0 stil_blank

* ---- stimulus ----
* Code 255 and RNG 1, every latch holding a 1, which EN's fall must not clear. First EN
* falls at 20 ns with STB high, STB falls at 40 ns and EN rises at 60 ns; then STB loads
* the code again, and EN falls at 120 ns for 1 ns while STB falls 0.5 ns into the pulse.
Ven_s  en_s  0 PWL(0 {vdd} 20n {vdd} 20.1n 0 60n 0 60.1n {vdd} 120n {vdd} 120.1n 0 121n 0 121.1n {vdd})
Vstb_s stb_s 0 PWL(0 {vdd} 40n {vdd} 40.1n 0 100n 0 100.1n {vdd} 120.5n {vdd} 120.6n 0)
Ren    en_s  en   1k
Rstb   stb_s stb  1k
Rfast  vdd   fast 1k
Rrng   vdd   rng  1k
Rd7    vdd   d7   1k
Rd6    vdd   d6   1k
Rd5    vdd   d5   1k
Rd4    vdd   d4   1k
Rd3    vdd   d3   1k
Rd2    vdd   d2   1k
Rd1    vdd   d1   1k
Rd0    vdd   d0   1k

* ---- run ----
* rshunt as in the DAC's front end: without it the operating point failed at ss_cold once
* the range's blanking stages were in
.options method=gear reltol=1e-4 rshunt=1e11
.control
set num_threads=1
tran 0.1n 160n

* margin_ns: from the latches' gate falling through VDD/2 to the first of their data
* inputs doing so, the worse of the two EN falls; held_min: the lowest latch output after
* each EN low, as a share of VDD
let half = 0.5 * v(vdd)[0]
meas tran gate_a when v(xsel.stb_g)=$&half fall=1 from=19n
meas tran gate_b when v(xsel.stb_g)=$&half fall=1 from=119n
let margin = 1
foreach net dg_0 dg_3 dg_4 dg_7 range_data
  meas tran data_a when v(xsel.$net)=$&half fall=1 from=19n
  meas tran data_b when v(xsel.$net)=$&half fall=1 from=119n
  if data_a - gate_a < margin
    let margin = data_a - gate_a
  end
  if data_b - gate_b < margin
    let margin = data_b - gate_b
  end
end
let held_min = 2
foreach net held_0 held_3 held_4 held_7 range_held
  meas tran held_a find v(xsel.$net) at=80n
  meas tran held_b find v(xsel.$net) at=150n
  if held_a / v(vdd)[0] < held_min
    let held_min = held_a / v(vdd)[0]
  end
  if held_b / v(vdd)[0] < held_min
    let held_min = held_b / v(vdd)[0]
  end
end
let margin_ns = margin * 1e9
print margin_ns
print held_min
.endc
.end
