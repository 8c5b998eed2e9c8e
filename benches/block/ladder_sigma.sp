ladder_sigma: spread of the ladder's coarse and fine rppd resistors, many instances in one run
* Two chains of N = 128 resistors each, coarse (Rc) and fine (Rf), sizes as in
* cells/stil_ladder.spice (tools/gen_ladder.py), bodies on VSS, each its own instance.
* Each chain hangs from its own 1 V source through 10 ohm; a resistor's share of its
* chain's voltage is its resistance over the chain's mean, so the relative spread of
* the drops is the resistor's local sigma (the heads included, the global corner out).
* Run with --samples 3: each sample prints its own estimate (about 6 % of itself).
* Figures: rc_ohm, rf_ohm (means), sigma_rc_pct, sigma_rf_pct.
.param wc=7.5u lc=11.285u wf=3.2u lf=2.82u
Vc sc 0 1
Rsc sc c0 10
Vf sf 0 1
Rsf sf f0 10
* coarse chain c0 .. c128 (c128 on VSS through a 0 V source: the chain current)
XRC0 c0 c1 0 rppd w={wc} l={lc} b=0
XRC1 c1 c2 0 rppd w={wc} l={lc} b=0
XRC2 c2 c3 0 rppd w={wc} l={lc} b=0
XRC3 c3 c4 0 rppd w={wc} l={lc} b=0
XRC4 c4 c5 0 rppd w={wc} l={lc} b=0
XRC5 c5 c6 0 rppd w={wc} l={lc} b=0
XRC6 c6 c7 0 rppd w={wc} l={lc} b=0
XRC7 c7 c8 0 rppd w={wc} l={lc} b=0
XRC8 c8 c9 0 rppd w={wc} l={lc} b=0
XRC9 c9 c10 0 rppd w={wc} l={lc} b=0
XRC10 c10 c11 0 rppd w={wc} l={lc} b=0
XRC11 c11 c12 0 rppd w={wc} l={lc} b=0
XRC12 c12 c13 0 rppd w={wc} l={lc} b=0
XRC13 c13 c14 0 rppd w={wc} l={lc} b=0
XRC14 c14 c15 0 rppd w={wc} l={lc} b=0
XRC15 c15 c16 0 rppd w={wc} l={lc} b=0
XRC16 c16 c17 0 rppd w={wc} l={lc} b=0
XRC17 c17 c18 0 rppd w={wc} l={lc} b=0
XRC18 c18 c19 0 rppd w={wc} l={lc} b=0
XRC19 c19 c20 0 rppd w={wc} l={lc} b=0
XRC20 c20 c21 0 rppd w={wc} l={lc} b=0
XRC21 c21 c22 0 rppd w={wc} l={lc} b=0
XRC22 c22 c23 0 rppd w={wc} l={lc} b=0
XRC23 c23 c24 0 rppd w={wc} l={lc} b=0
XRC24 c24 c25 0 rppd w={wc} l={lc} b=0
XRC25 c25 c26 0 rppd w={wc} l={lc} b=0
XRC26 c26 c27 0 rppd w={wc} l={lc} b=0
XRC27 c27 c28 0 rppd w={wc} l={lc} b=0
XRC28 c28 c29 0 rppd w={wc} l={lc} b=0
XRC29 c29 c30 0 rppd w={wc} l={lc} b=0
XRC30 c30 c31 0 rppd w={wc} l={lc} b=0
XRC31 c31 c32 0 rppd w={wc} l={lc} b=0
XRC32 c32 c33 0 rppd w={wc} l={lc} b=0
XRC33 c33 c34 0 rppd w={wc} l={lc} b=0
XRC34 c34 c35 0 rppd w={wc} l={lc} b=0
XRC35 c35 c36 0 rppd w={wc} l={lc} b=0
XRC36 c36 c37 0 rppd w={wc} l={lc} b=0
XRC37 c37 c38 0 rppd w={wc} l={lc} b=0
XRC38 c38 c39 0 rppd w={wc} l={lc} b=0
XRC39 c39 c40 0 rppd w={wc} l={lc} b=0
XRC40 c40 c41 0 rppd w={wc} l={lc} b=0
XRC41 c41 c42 0 rppd w={wc} l={lc} b=0
XRC42 c42 c43 0 rppd w={wc} l={lc} b=0
XRC43 c43 c44 0 rppd w={wc} l={lc} b=0
XRC44 c44 c45 0 rppd w={wc} l={lc} b=0
XRC45 c45 c46 0 rppd w={wc} l={lc} b=0
XRC46 c46 c47 0 rppd w={wc} l={lc} b=0
XRC47 c47 c48 0 rppd w={wc} l={lc} b=0
XRC48 c48 c49 0 rppd w={wc} l={lc} b=0
XRC49 c49 c50 0 rppd w={wc} l={lc} b=0
XRC50 c50 c51 0 rppd w={wc} l={lc} b=0
XRC51 c51 c52 0 rppd w={wc} l={lc} b=0
XRC52 c52 c53 0 rppd w={wc} l={lc} b=0
XRC53 c53 c54 0 rppd w={wc} l={lc} b=0
XRC54 c54 c55 0 rppd w={wc} l={lc} b=0
XRC55 c55 c56 0 rppd w={wc} l={lc} b=0
XRC56 c56 c57 0 rppd w={wc} l={lc} b=0
XRC57 c57 c58 0 rppd w={wc} l={lc} b=0
XRC58 c58 c59 0 rppd w={wc} l={lc} b=0
XRC59 c59 c60 0 rppd w={wc} l={lc} b=0
XRC60 c60 c61 0 rppd w={wc} l={lc} b=0
XRC61 c61 c62 0 rppd w={wc} l={lc} b=0
XRC62 c62 c63 0 rppd w={wc} l={lc} b=0
XRC63 c63 c64 0 rppd w={wc} l={lc} b=0
XRC64 c64 c65 0 rppd w={wc} l={lc} b=0
XRC65 c65 c66 0 rppd w={wc} l={lc} b=0
XRC66 c66 c67 0 rppd w={wc} l={lc} b=0
XRC67 c67 c68 0 rppd w={wc} l={lc} b=0
XRC68 c68 c69 0 rppd w={wc} l={lc} b=0
XRC69 c69 c70 0 rppd w={wc} l={lc} b=0
XRC70 c70 c71 0 rppd w={wc} l={lc} b=0
XRC71 c71 c72 0 rppd w={wc} l={lc} b=0
XRC72 c72 c73 0 rppd w={wc} l={lc} b=0
XRC73 c73 c74 0 rppd w={wc} l={lc} b=0
XRC74 c74 c75 0 rppd w={wc} l={lc} b=0
XRC75 c75 c76 0 rppd w={wc} l={lc} b=0
XRC76 c76 c77 0 rppd w={wc} l={lc} b=0
XRC77 c77 c78 0 rppd w={wc} l={lc} b=0
XRC78 c78 c79 0 rppd w={wc} l={lc} b=0
XRC79 c79 c80 0 rppd w={wc} l={lc} b=0
XRC80 c80 c81 0 rppd w={wc} l={lc} b=0
XRC81 c81 c82 0 rppd w={wc} l={lc} b=0
XRC82 c82 c83 0 rppd w={wc} l={lc} b=0
XRC83 c83 c84 0 rppd w={wc} l={lc} b=0
XRC84 c84 c85 0 rppd w={wc} l={lc} b=0
XRC85 c85 c86 0 rppd w={wc} l={lc} b=0
XRC86 c86 c87 0 rppd w={wc} l={lc} b=0
XRC87 c87 c88 0 rppd w={wc} l={lc} b=0
XRC88 c88 c89 0 rppd w={wc} l={lc} b=0
XRC89 c89 c90 0 rppd w={wc} l={lc} b=0
XRC90 c90 c91 0 rppd w={wc} l={lc} b=0
XRC91 c91 c92 0 rppd w={wc} l={lc} b=0
XRC92 c92 c93 0 rppd w={wc} l={lc} b=0
XRC93 c93 c94 0 rppd w={wc} l={lc} b=0
XRC94 c94 c95 0 rppd w={wc} l={lc} b=0
XRC95 c95 c96 0 rppd w={wc} l={lc} b=0
XRC96 c96 c97 0 rppd w={wc} l={lc} b=0
XRC97 c97 c98 0 rppd w={wc} l={lc} b=0
XRC98 c98 c99 0 rppd w={wc} l={lc} b=0
XRC99 c99 c100 0 rppd w={wc} l={lc} b=0
XRC100 c100 c101 0 rppd w={wc} l={lc} b=0
XRC101 c101 c102 0 rppd w={wc} l={lc} b=0
XRC102 c102 c103 0 rppd w={wc} l={lc} b=0
XRC103 c103 c104 0 rppd w={wc} l={lc} b=0
XRC104 c104 c105 0 rppd w={wc} l={lc} b=0
XRC105 c105 c106 0 rppd w={wc} l={lc} b=0
XRC106 c106 c107 0 rppd w={wc} l={lc} b=0
XRC107 c107 c108 0 rppd w={wc} l={lc} b=0
XRC108 c108 c109 0 rppd w={wc} l={lc} b=0
XRC109 c109 c110 0 rppd w={wc} l={lc} b=0
XRC110 c110 c111 0 rppd w={wc} l={lc} b=0
XRC111 c111 c112 0 rppd w={wc} l={lc} b=0
XRC112 c112 c113 0 rppd w={wc} l={lc} b=0
XRC113 c113 c114 0 rppd w={wc} l={lc} b=0
XRC114 c114 c115 0 rppd w={wc} l={lc} b=0
XRC115 c115 c116 0 rppd w={wc} l={lc} b=0
XRC116 c116 c117 0 rppd w={wc} l={lc} b=0
XRC117 c117 c118 0 rppd w={wc} l={lc} b=0
XRC118 c118 c119 0 rppd w={wc} l={lc} b=0
XRC119 c119 c120 0 rppd w={wc} l={lc} b=0
XRC120 c120 c121 0 rppd w={wc} l={lc} b=0
XRC121 c121 c122 0 rppd w={wc} l={lc} b=0
XRC122 c122 c123 0 rppd w={wc} l={lc} b=0
XRC123 c123 c124 0 rppd w={wc} l={lc} b=0
XRC124 c124 c125 0 rppd w={wc} l={lc} b=0
XRC125 c125 c126 0 rppd w={wc} l={lc} b=0
XRC126 c126 c127 0 rppd w={wc} l={lc} b=0
XRC127 c127 c128 0 rppd w={wc} l={lc} b=0
Vic c128 0 0
* fine chain f0 .. f128
XRF0 f0 f1 0 rppd w={wf} l={lf} b=0
XRF1 f1 f2 0 rppd w={wf} l={lf} b=0
XRF2 f2 f3 0 rppd w={wf} l={lf} b=0
XRF3 f3 f4 0 rppd w={wf} l={lf} b=0
XRF4 f4 f5 0 rppd w={wf} l={lf} b=0
XRF5 f5 f6 0 rppd w={wf} l={lf} b=0
XRF6 f6 f7 0 rppd w={wf} l={lf} b=0
XRF7 f7 f8 0 rppd w={wf} l={lf} b=0
XRF8 f8 f9 0 rppd w={wf} l={lf} b=0
XRF9 f9 f10 0 rppd w={wf} l={lf} b=0
XRF10 f10 f11 0 rppd w={wf} l={lf} b=0
XRF11 f11 f12 0 rppd w={wf} l={lf} b=0
XRF12 f12 f13 0 rppd w={wf} l={lf} b=0
XRF13 f13 f14 0 rppd w={wf} l={lf} b=0
XRF14 f14 f15 0 rppd w={wf} l={lf} b=0
XRF15 f15 f16 0 rppd w={wf} l={lf} b=0
XRF16 f16 f17 0 rppd w={wf} l={lf} b=0
XRF17 f17 f18 0 rppd w={wf} l={lf} b=0
XRF18 f18 f19 0 rppd w={wf} l={lf} b=0
XRF19 f19 f20 0 rppd w={wf} l={lf} b=0
XRF20 f20 f21 0 rppd w={wf} l={lf} b=0
XRF21 f21 f22 0 rppd w={wf} l={lf} b=0
XRF22 f22 f23 0 rppd w={wf} l={lf} b=0
XRF23 f23 f24 0 rppd w={wf} l={lf} b=0
XRF24 f24 f25 0 rppd w={wf} l={lf} b=0
XRF25 f25 f26 0 rppd w={wf} l={lf} b=0
XRF26 f26 f27 0 rppd w={wf} l={lf} b=0
XRF27 f27 f28 0 rppd w={wf} l={lf} b=0
XRF28 f28 f29 0 rppd w={wf} l={lf} b=0
XRF29 f29 f30 0 rppd w={wf} l={lf} b=0
XRF30 f30 f31 0 rppd w={wf} l={lf} b=0
XRF31 f31 f32 0 rppd w={wf} l={lf} b=0
XRF32 f32 f33 0 rppd w={wf} l={lf} b=0
XRF33 f33 f34 0 rppd w={wf} l={lf} b=0
XRF34 f34 f35 0 rppd w={wf} l={lf} b=0
XRF35 f35 f36 0 rppd w={wf} l={lf} b=0
XRF36 f36 f37 0 rppd w={wf} l={lf} b=0
XRF37 f37 f38 0 rppd w={wf} l={lf} b=0
XRF38 f38 f39 0 rppd w={wf} l={lf} b=0
XRF39 f39 f40 0 rppd w={wf} l={lf} b=0
XRF40 f40 f41 0 rppd w={wf} l={lf} b=0
XRF41 f41 f42 0 rppd w={wf} l={lf} b=0
XRF42 f42 f43 0 rppd w={wf} l={lf} b=0
XRF43 f43 f44 0 rppd w={wf} l={lf} b=0
XRF44 f44 f45 0 rppd w={wf} l={lf} b=0
XRF45 f45 f46 0 rppd w={wf} l={lf} b=0
XRF46 f46 f47 0 rppd w={wf} l={lf} b=0
XRF47 f47 f48 0 rppd w={wf} l={lf} b=0
XRF48 f48 f49 0 rppd w={wf} l={lf} b=0
XRF49 f49 f50 0 rppd w={wf} l={lf} b=0
XRF50 f50 f51 0 rppd w={wf} l={lf} b=0
XRF51 f51 f52 0 rppd w={wf} l={lf} b=0
XRF52 f52 f53 0 rppd w={wf} l={lf} b=0
XRF53 f53 f54 0 rppd w={wf} l={lf} b=0
XRF54 f54 f55 0 rppd w={wf} l={lf} b=0
XRF55 f55 f56 0 rppd w={wf} l={lf} b=0
XRF56 f56 f57 0 rppd w={wf} l={lf} b=0
XRF57 f57 f58 0 rppd w={wf} l={lf} b=0
XRF58 f58 f59 0 rppd w={wf} l={lf} b=0
XRF59 f59 f60 0 rppd w={wf} l={lf} b=0
XRF60 f60 f61 0 rppd w={wf} l={lf} b=0
XRF61 f61 f62 0 rppd w={wf} l={lf} b=0
XRF62 f62 f63 0 rppd w={wf} l={lf} b=0
XRF63 f63 f64 0 rppd w={wf} l={lf} b=0
XRF64 f64 f65 0 rppd w={wf} l={lf} b=0
XRF65 f65 f66 0 rppd w={wf} l={lf} b=0
XRF66 f66 f67 0 rppd w={wf} l={lf} b=0
XRF67 f67 f68 0 rppd w={wf} l={lf} b=0
XRF68 f68 f69 0 rppd w={wf} l={lf} b=0
XRF69 f69 f70 0 rppd w={wf} l={lf} b=0
XRF70 f70 f71 0 rppd w={wf} l={lf} b=0
XRF71 f71 f72 0 rppd w={wf} l={lf} b=0
XRF72 f72 f73 0 rppd w={wf} l={lf} b=0
XRF73 f73 f74 0 rppd w={wf} l={lf} b=0
XRF74 f74 f75 0 rppd w={wf} l={lf} b=0
XRF75 f75 f76 0 rppd w={wf} l={lf} b=0
XRF76 f76 f77 0 rppd w={wf} l={lf} b=0
XRF77 f77 f78 0 rppd w={wf} l={lf} b=0
XRF78 f78 f79 0 rppd w={wf} l={lf} b=0
XRF79 f79 f80 0 rppd w={wf} l={lf} b=0
XRF80 f80 f81 0 rppd w={wf} l={lf} b=0
XRF81 f81 f82 0 rppd w={wf} l={lf} b=0
XRF82 f82 f83 0 rppd w={wf} l={lf} b=0
XRF83 f83 f84 0 rppd w={wf} l={lf} b=0
XRF84 f84 f85 0 rppd w={wf} l={lf} b=0
XRF85 f85 f86 0 rppd w={wf} l={lf} b=0
XRF86 f86 f87 0 rppd w={wf} l={lf} b=0
XRF87 f87 f88 0 rppd w={wf} l={lf} b=0
XRF88 f88 f89 0 rppd w={wf} l={lf} b=0
XRF89 f89 f90 0 rppd w={wf} l={lf} b=0
XRF90 f90 f91 0 rppd w={wf} l={lf} b=0
XRF91 f91 f92 0 rppd w={wf} l={lf} b=0
XRF92 f92 f93 0 rppd w={wf} l={lf} b=0
XRF93 f93 f94 0 rppd w={wf} l={lf} b=0
XRF94 f94 f95 0 rppd w={wf} l={lf} b=0
XRF95 f95 f96 0 rppd w={wf} l={lf} b=0
XRF96 f96 f97 0 rppd w={wf} l={lf} b=0
XRF97 f97 f98 0 rppd w={wf} l={lf} b=0
XRF98 f98 f99 0 rppd w={wf} l={lf} b=0
XRF99 f99 f100 0 rppd w={wf} l={lf} b=0
XRF100 f100 f101 0 rppd w={wf} l={lf} b=0
XRF101 f101 f102 0 rppd w={wf} l={lf} b=0
XRF102 f102 f103 0 rppd w={wf} l={lf} b=0
XRF103 f103 f104 0 rppd w={wf} l={lf} b=0
XRF104 f104 f105 0 rppd w={wf} l={lf} b=0
XRF105 f105 f106 0 rppd w={wf} l={lf} b=0
XRF106 f106 f107 0 rppd w={wf} l={lf} b=0
XRF107 f107 f108 0 rppd w={wf} l={lf} b=0
XRF108 f108 f109 0 rppd w={wf} l={lf} b=0
XRF109 f109 f110 0 rppd w={wf} l={lf} b=0
XRF110 f110 f111 0 rppd w={wf} l={lf} b=0
XRF111 f111 f112 0 rppd w={wf} l={lf} b=0
XRF112 f112 f113 0 rppd w={wf} l={lf} b=0
XRF113 f113 f114 0 rppd w={wf} l={lf} b=0
XRF114 f114 f115 0 rppd w={wf} l={lf} b=0
XRF115 f115 f116 0 rppd w={wf} l={lf} b=0
XRF116 f116 f117 0 rppd w={wf} l={lf} b=0
XRF117 f117 f118 0 rppd w={wf} l={lf} b=0
XRF118 f118 f119 0 rppd w={wf} l={lf} b=0
XRF119 f119 f120 0 rppd w={wf} l={lf} b=0
XRF120 f120 f121 0 rppd w={wf} l={lf} b=0
XRF121 f121 f122 0 rppd w={wf} l={lf} b=0
XRF122 f122 f123 0 rppd w={wf} l={lf} b=0
XRF123 f123 f124 0 rppd w={wf} l={lf} b=0
XRF124 f124 f125 0 rppd w={wf} l={lf} b=0
XRF125 f125 f126 0 rppd w={wf} l={lf} b=0
XRF126 f126 f127 0 rppd w={wf} l={lf} b=0
XRF127 f127 f128 0 rppd w={wf} l={lf} b=0
Vif f128 0 0
.control
set num_threads=1
op
let n = 128
let dc = vector(n)
let df = vector(n)
let k = 0
while k < n
  let kk = k + 1
  let dc[k] = v(c$&k) - v(c$&kk)
  let df[k] = v(f$&k) - v(f$&kk)
  let k = k + 1
end
let rc_ohm = mean(dc) / i(vic)
let rf_ohm = mean(df) / i(vif)
let sigma_rc_pct = 100 * sqrt(mean((dc - mean(dc))^2) * n / (n - 1)) / mean(dc)
let sigma_rf_pct = 100 * sqrt(mean((df - mean(df))^2) * n / (n - 1)) / mean(df)
echo "rc_ohm = $&rc_ohm"
echo "rf_ohm = $&rf_ohm"
echo "sigma_rc_pct = $&sigma_rc_pct"
echo "sigma_rf_pct = $&sigma_rf_pct"
.endc
.end
