refsw_r: reference and range switches with the ladder; switch resistance, range ends, power-down current
* VREF from a 0.6 V source through 10 ohm; switch gates from bench-side sources through 1 kohm.
* State parameter st: 1 narrow (ENN=1, ENNB=0), 2 wide (ENW=1, ENWB=0), 0 power-down
* (all off). Each gate source is a PWL from state st0 to st1 at 500 ns with a 100 ps edge:
* the operating points use st0; the transient starts narrow and goes to power-down.
* i_pd_vref_ua is the magnitude: in power-down the top switches' gate leakage (from the
* gate drives at VDD) flows into VREF while their drain junctions draw from it; either way it
* is current that the reference must absorb or supply.
* Figures: r_top_narrow_ohm, r_top_wide_ohm, r_bot_wide_ohm; v_t0/t128/t255 per range (V);
* i_ref_narrow_ua, i_ref_wide_ua; i_pd_vref_ua (mean VREF current 2.5-3 us after entering
* power-down at 0.5 us) and v_t255_pd_mv (the ladder's top tap at the end, must be near 0).
.param st0=1 st1=0
Vdd vdd 0 {vdd}
Vref vrefs 0 {vref}
Rref vrefs vref 10
* the switch cell's VSS through a 0 V sense source: the bottom switch's current
Vmb vssb 0 0
Xsw vref rtn rtw rbw enn enw ennb enwb vdd vssb stil_refsw
Xlad rtn rtw t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 t31 t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45
+ t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63 t64 t65 t66 t67 t68
+ t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91
+ t92 t93 t94 t95 t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111
+ t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127 t128 t129 t130
+ t131 t132 t133 t134 t135 t136 t137 t138 t139 t140 t141 t142 t143 t144 t145 t146 t147 t148 t149
+ t150 t151 t152 t153 t154 t155 t156 t157 t158 t159 t160 t161 t162 t163 t164 t165 t166 t167 t168
+ t169 t170 t171 t172 t173 t174 t175 t176 t177 t178 t179 t180 t181 t182 t183 t184 t185 t186 t187
+ t188 t189 t190 t191 t192 t193 t194 t195 t196 t197 t198 t199 t200 t201 t202 t203 t204 t205 t206
+ t207 t208 t209 t210 t211 t212 t213 t214 t215 t216 t217 t218 t219 t220 t221 t222 t223 t224 t225
+ t226 t227 t228 t229 t230 t231 t232 t233 t234 t235 t236 t237 t238 t239 t240 t241 t242 t243 t244
+ t245 t246 t247 t248 t249 t250 t251 t252 t253 t254 t255 rbw 0 stil_ladder
Venn genn 0 pwl(0 {vdd*(st0==1)} 500n {vdd*(st0==1)} 500.1n {vdd*(st1==1)})
Vennb gennb 0 pwl(0 {vdd*(st0!=1)} 500n {vdd*(st0!=1)} 500.1n {vdd*(st1!=1)})
Venw genw 0 pwl(0 {vdd*(st0==2)} 500n {vdd*(st0==2)} 500.1n {vdd*(st1==2)})
Venwb genwb 0 pwl(0 {vdd*(st0!=2)} 500n {vdd*(st0!=2)} 500.1n {vdd*(st1!=2)})
Renn genn enn 1k
Rennb gennb ennb 1k
Renw genw enw 1k
Renwb genwb enwb 1k
.control
set num_threads=1
option noinit
save v(vref) v(rtn) v(rtw) v(rbw) v(t0) v(t128) v(t255) i(vref) i(vmb)
* each analysis makes a new plot: print its figures before the next one
* narrow
alterparam st0=1
reset
op
let iref = -i(vref)
let r_top_narrow_ohm = (v(vref) - v(rtn)) / iref
let i_ref_narrow_ua = iref * 1e6
let v_t0_narrow = v(t0)
let v_t128_narrow = v(t128)
let v_t255_narrow = v(t255)
echo "r_top_narrow_ohm = $&r_top_narrow_ohm"
echo "i_ref_narrow_ua = $&i_ref_narrow_ua"
echo "v_t0_narrow = $&v_t0_narrow"
echo "v_t128_narrow = $&v_t128_narrow"
echo "v_t255_narrow = $&v_t255_narrow"
* wide
alterparam st0=2
reset
op
let iref = -i(vref)
let r_top_wide_ohm = (v(vref) - v(rtw)) / iref
let r_bot_wide_ohm = v(rbw) / i(vmb)
let i_ref_wide_ua = iref * 1e6
let v_t0_wide = v(t0)
let v_t128_wide = v(t128)
let v_t255_wide = v(t255)
echo "r_top_wide_ohm = $&r_top_wide_ohm"
echo "r_bot_wide_ohm = $&r_bot_wide_ohm"
echo "i_ref_wide_ua = $&i_ref_wide_ua"
echo "v_t0_wide = $&v_t0_wide"
echo "v_t128_wide = $&v_t128_wide"
echo "v_t255_wide = $&v_t255_wide"
* narrow, then power-down at 500 ns; the idle current is taken from the transient
alterparam st0=1
alterparam st1=0
reset
tran 1n 3u
meas tran ipd avg i(vref) from=2.5u to=3u
meas tran vtop find v(t255) at=3u
let i_pd_vref_ua = abs(ipd) * 1e6
let v_t255_pd_mv = vtop * 1e3
echo "i_pd_vref_ua = $&i_pd_vref_ua"
echo "v_t255_pd_mv = $&v_t255_pd_mv"
.endc
.end
