* STIL whole DAC on the bench front end, included by every whole-DAC bench but lin.
* The top level cells/stil.spice with its select logic; logic sources are the including
* deck's: it drives the nodes en_s fast_s rng_s stb_s d7_s .. d0_s, which reach the DAC
* through 1 kohm here.
.include $ROOT/cells/stil.spice
.include $ROOT/benches/inc/dac_frontend.sp
* logic inputs through 1 kohm (the chip's driver)
Ren en_s en 1k
Rfast fast_s fast 1k
Rrng rng_s rng 1k
Rstb stb_s stb 1k
Rd7 d7_s d7 1k
Rd6 d6_s d6 1k
Rd5 d5_s d5 1k
Rd4 d4_s d4 1k
Rd3 d3_s d3 1k
Rd2 d2_s d2 1k
Rd1 d1_s d1 1k
Rd0 d0_s d0 1k
Xdut vdd 0 vref ibias en fast rng stb d7 d6 d5 d4 d3 d2 d1 d0 out stil
