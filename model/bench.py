"""The model's command bench: block simulations, the whole DAC's narrow staircase, and the
model's figures, for one corner and sample (signoff runs it once for each).

    python3 -m model.bench          (signoff's command bench `model`, from the project root)

In the run folder ($SIGNOFF_DIR), on signoff's header and netlist, in this order:
  1. sigma:       128 coarse and 128 fine rppd, each its own instance at the ladder's sizes
                  as simulated (read from $SIGNOFF_NETLIST), each one's resistance read from
                  the simulator: their means and relative spreads sigma_c, sigma_f.
  2. follower_dc: the follower's static error e(V) (benches/model/follower_dc.sp).
  3. decoder:     the on-resistance of the decoder's path and its leakage into SEL at six
                  tap voltages (stil_tgarray fed from a string of 255 rppd).
  4. noise:       the follower's noise densities and transfer (benches/model/noise.sp).
  5. dac:         the whole DAC on transistors with the extracted ladder, narrow range, fast
                  mode, every code (benches/model/narrow.sp), and the resistance of each of
                  its ladder's rppd read at the end of that same run.
Then the model, two ways against the transistors' narrow max |INL| of step 5:
  - expected (inl_gap_lsb, the locked row model_gap): the model's own Monte Carlo
    (model/montecarlo.py), ladders drawn from step 1's R_c, R_f, sigma_c and sigma_f,
    with step 2's follower error and step 3's decoder term, each corrected by its
    endpoints; the mean of max |INL| over the draws is the model's expected max |INL| at
    this corner, and the gap is the transistors' figure minus it. Nothing of step 5
    enters the draws, so the row's mean over samples compares the two distributions.
    The same draws give the yield and the spread (rows model_yield, model_spread).
  - same draw (inl_gap_draw_lsb): the ladder of this very draw solved from the
    resistances read in step 5 (model/ladder.py), with the same decoder and follower
    terms: a check of the model's equations and readout, not of its statistics.
And the output noise from the densities. Figures print as `name = number` after all are
computed; any failed simulation or garbled output prints none and exits 1.
"""
import math
import os
import sys
import time

# One thread for the linear algebra, as for ngspice (set before numpy loads OpenBLAS): the
# bench runs side by side with others, one core each, and OpenBLAS's own threads took
# 1.5 s for one 262-node solve on a loaded machine, against 7 ms on one thread.
for _var in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_var] = "1"

import numpy as np  # noqa: E402

from model import spice
from model.decoder import Decoder
from model.follower import FollowerError, residual_inl
from model.ladder import N_TAPS, endpoint_inl, solve_nodes, source_resistance
from model.montecarlo import MC_DRAWS, MC_SEED, expected_inl, gap, spread, yield_pct
from model.netlist import NetlistError, ladder_from_values, ladder_instances, sizes
from model.noise import integrate_power, output_noise
from model.spice import SimError, TraceError

sys.path.insert(0, os.path.join(spice.ROOT, "benches", "post"))
import lin  # noqa: E402  (holds and linearity, as the lin bench reads its staircase)
import noise as noise_post  # noqa: E402  (its binary rawfile reader)
sys.path.insert(0, os.path.join(spice.ROOT, "tools"))
from gen_tgarray import fine_select  # noqa: E402  (the decoder's folded fine map)

N_SIGMA = 128            # instances of each kind in the sigma run
INL_LIMIT = 0.5          # LSB
DRIFT_LIMIT_LSB = 0.1    # as benches/post/lin.py: a hold still moving gives no figure
TAP_CHECK_V = 50e-6      # the model's taps must reproduce the run's T0, T128, T255 within this
DECODER_CODES = [0, 36, 73, 146, 219, 255]   # string taps at 0.1, 0.149, 0.2, 0.3, 0.4, 0.45 V
I_TEST = 1e-6            # A drawn from SEL in the decoder run
RPPD_NOISE_TOL = 0.1
LSB_NARROW = 0.2 / 256   # V, the figure's unit for noise (as benches/post/noise.py)


def log(msg):
    print(msg, file=sys.stderr, flush=True)


def readout(paths, vec, fname):
    """Control lines that put each instance's resistance (its r3_cmc r_dc at the present
    solution) into a vector and write it, in the order of `paths`, to fname."""
    lines = ["setplot const", f"let {vec} = vector({len(paths)})"]
    lines += [f"let {vec}[{i}] = @{p}[r_dc]" for i, p in enumerate(paths)]
    lines += ["setplot new", f"let index = vector({len(paths)})", f"let r_dc = const.{vec}",
              "setscale index", f"wrdata {fname} r_dc"]
    return lines


def sigma_deck(size):
    """Deck body: a chain of N_SIGMA coarse and one of N_SIGMA fine rppd from 1 V each."""
    lines = ["* the ladder's coarse and fine rppd at their simulated sizes, each its own instance",
             "Vc c0 0 1", "Vf f0 0 1"]
    paths = {}
    for kind, pre in (("C", "c"), ("F", "f")):
        w, l = size[kind]
        for i in range(N_SIGMA):
            b = f"{pre}{i + 1}" if i + 1 < N_SIGMA else "0"
            lines.append(f"XR{pre}{i} {pre}{i} {b} 0 rppd w={w * 1e6:.4f}u l={l * 1e6:.4f}u b=0")
        paths[kind] = [f"n.xr{pre}{i}.nr1" for i in range(N_SIGMA)]
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=12", "op"]
    lines += readout(paths["C"], "rc_r", "sigma_c.dat")
    lines += readout(paths["F"], "rf_r", "sigma_f.dat")
    lines += [".endc", ".end"]
    return "\n".join(lines)


def select_levels(code):
    """{select line: 0/1} of stil_tgarray for one code: the fine select of the decoder's
    folded map (tools/gen_tgarray.py, fine_select), coarse code // 16."""
    lv = {}
    for k in range(16):
        lv[f"fs{k}"] = int(fine_select(code) == k)
        lv[f"fsb{k}"] = 1 - lv[f"fs{k}"]
        lv[f"cs{k}"] = int(code // 16 == k)
        lv[f"csb{k}"] = 1 - lv[f"cs{k}"]
    return lv


def decoder_deck():
    """Deck body: stil_tgarray on a string of 255 kit rppd from 0.1 to 0.45 V (each end through
    10 ohm), selects at the rails through 1 kohm, SEL open and then loaded by I_TEST, at each
    code of DECODER_CODES; tight tolerances, since the leakage's drop is of nanovolts."""
    taps = [f"t{k}" for k in range(N_TAPS)]
    lines = ["* taps from a string of 255 rppd (about 100 ohm each), 0.1 V to 0.45 V",
             "Vsup vdd 0 {vdd}", "Vbot vbot 0 0.1", "Vtop vtop 0 0.45",
             "Rbot vbot t0 10", "Rtop vtop t255 10"]
    lines += [f"XRs{k} t{k} t{k + 1} 0 rppd w=2u l=0.5u b=0" for k in range(N_TAPS - 1)]
    names = [f"{p}{k}" for p in ("fs", "fsb", "cs", "csb") for k in range(16)]
    first = select_levels(DECODER_CODES[0])
    for n in names:
        lines.append(f"V{n}_s {n}_s 0 {'{vdd}' if first[n] else '0'}")
        lines.append(f"R{n} {n}_s {n} 1k")
    lines.append(" ".join(["Xtg"] + taps + names + ["sel", "vdd", "0", "stil_tgarray"]))
    lines += ["* SEL: the follower's gate takes no DC current; the test load draws I_TEST",
              "Isel sel 0 dc 0",
              ".options rshunt=1e12 reltol=1e-6 vntol=1e-10",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=12", "let vh = @vsup[dc]"]
    n = len(DECODER_CODES)
    for vec in ("sel0", "tap0", "sel1", "tap1"):
        lines.append(f"let dec_{vec} = vector({n})")
    prev = None
    for i, code in enumerate(DECODER_CODES):
        lv = select_levels(code)
        for nm in names:
            if prev is None or lv[nm] != prev[nm]:
                lines.append(f"alter v{nm}_s dc = {'vh' if lv[nm] else '0'}")
        prev = lv
        for j, cur in enumerate(("0", f"{I_TEST:g}")):
            lines += [f"alter isel dc = {cur}", "op",
                      f"let const.dec_sel{j}[{i}] = v(sel)",
                      f"let const.dec_tap{j}[{i}] = v(t{code})"]
    lines += ["setplot new", f"let point = vector({n})"]
    lines += [f"let {v} = const.dec_{v}" for v in ("sel0", "tap0", "sel1", "tap1")]
    lines += ["setscale point", "wrdata decoder.dat sel0 tap0 sel1 tap1", ".endc", ".end"]
    return "\n".join(lines)


def dac_deck(instances):
    """Deck body: benches/model/narrow.sp with the readout of every ladder rppd's resistance."""
    body = spice.deck_body("benches/model/narrow.sp")
    mark = "* model/bench.py: readout of the ladder's resistors goes here"
    if body.count(mark) != 1:
        raise SimError("benches/model/narrow.sp: no single place for the ladder's readout")
    paths = [f"n.xdut.xlad.{r.name.lower()}.nr1" for r in instances]
    return body.replace(mark, "\n".join(readout(paths, "lad_r", "ladder_r.dat")))


# ---------------------------------------------------------------- reading the runs

def read_sigma(folder):
    out = {}
    for kind in ("c", "f"):
        r = spice.read_table(os.path.join(folder, f"sigma_{kind}.dat"), ["r_dc"])["r_dc"]
        if r.size != N_SIGMA or np.any(r <= 0):
            raise SimError(f"sigma_{kind}.dat: {r.size} resistances, not {N_SIGMA} positive ones")
        out[kind] = (float(np.mean(r)), float(np.std(r, ddof=1) / np.mean(r)))
    return out


def read_follower(folder):
    d = spice.read_table(os.path.join(folder, "fol_dc.dat"), ["v(src)", "v(outf)", "v(outl)"])
    v = d["v(src)"]
    if v.size != 38 or abs(v[0] - 0.09) > 1e-6 or abs(v[-1] - 0.46) > 1e-6:
        raise SimError(f"fol_dc.dat: {v.size} points {v[0]:.3f}-{v[-1]:.3f} V, not 38 from 0.09 to 0.46 V")
    fol = {}
    for mode, col in (("fast", "v(outf)"), ("lp", "v(outl)")):
        e = d[col] - v
        if np.max(np.abs(e)) > 5e-3:
            raise SimError(f"follower ({mode}) misses its input by {np.max(np.abs(e)) * 1e3:.1f} mV: not following")
        fol[mode] = FollowerError(v, e)
    return fol


def read_decoder(folder):
    d = spice.read_table(os.path.join(folder, "decoder.dat"), ["sel0", "tap0", "sel1", "tap1"])
    if d["sel0"].size != len(DECODER_CODES):
        raise SimError(f"decoder.dat: {d['sel0'].size} points, not {len(DECODER_CODES)}")
    r_path = ((d["sel0"] - d["sel1"]) - (d["tap0"] - d["tap1"])) / I_TEST
    if np.any(r_path <= 0) or np.any(r_path > 1e5):
        raise SimError(f"decoder: path resistance {r_path} ohm: the selected gates are not on")
    i_leak = (d["sel0"] - d["tap0"]) / r_path
    return Decoder(d["tap0"], r_path, i_leak)


def read_noise(folder):
    """{mode: (f, S_fol, |H|^2, S_total)} and the rppd check's ratio."""
    ratio = spice.read_values(os.path.join(folder, "noise_rppd.txt")).get("rppd_noise_ratio")
    if ratio is None or abs(ratio - 1) > RPPD_NOISE_TOL:
        raise SimError(f"rppd noise ratio {ratio}: the kit's rppd does not make its thermal noise")
    h = spice.read_table(os.path.join(folder, "noise_h.dat"), ["frequency", "hf2", "hl2"])
    out = {}
    for mode, copy, hcol in (("fast", "f", "hf2"), ("lp", "l", "hl2")):
        try:
            names, data = noise_post.read_raw(os.path.join(folder, f"noise_{mode}.raw"))
        except TraceError as exc:
            raise SimError(str(exc)) from exc
        f = data[:, 0]
        if names[0] != "frequency" or "onoise_spectrum" not in names:
            raise SimError(f"noise_{mode}.raw: no frequency or onoise_spectrum")
        if f.size != h["frequency"].size or np.max(np.abs(f / h["frequency"] - 1)) > 1e-6:
            raise SimError(f"noise_{mode}.raw and noise_h.dat: other frequencies")
        share = f"onoise_n.xrs{copy}.nr1"
        if share not in names:
            raise SimError(f"noise_{mode}.raw: no share of the source resistor ({share})")
        total = data[:, names.index("onoise_spectrum")] ** 2
        s_rs = data[:, names.index(share)] ** 2
        s_fol = total - s_rs
        if np.any(s_fol <= 0):
            raise SimError(f"noise_{mode}: the follower's own density is not positive")
        out[mode] = (f, s_fol, h[hcol], total)
    return out, ratio


def read_dac(folder, instances):
    """The transistors' narrow transfer (OUT at each hold's end), the worst drift, the
    ladder's resistances and the end values of the reference, RTN and three taps."""
    data = spice.read_table(os.path.join(folder, "lin.dat"), ["time", "v(code)", "v(mode)", "v(out)"])
    per_mode, drift = narrow_sweep(data)
    if set(per_mode) != {3}:
        raise SimError(f"lin.dat: states {sorted(per_mode)}, not the narrow range in fast mode alone")
    vout = per_mode[3]
    r = spice.read_table(os.path.join(folder, "ladder_r.dat"), ["r_dc"])["r_dc"]
    if r.size != len(instances) or np.any(r <= 0):
        raise SimError(f"ladder_r.dat: {r.size} resistances for {len(instances)} rppd")
    ends = spice.read_table(os.path.join(folder, "ends.dat"),
                            ["v(vref)", "v(xdut.rtn)", "v(xdut.t0)", "v(xdut.t128)", "v(xdut.t255)"])
    last = {k: float(v[-1]) for k, v in ends.items()}
    return vout, drift[3], r, last


def narrow_sweep(data):
    """What lin.sweeps does for both ranges, for a trace of one range: {state: OUT at the
    end of each hold, codes 0..255} and {state: drift over each hold's last fifth}."""
    t, vout = data["time"], data["v(out)"]
    rows = {}
    for m, c, t0, t1, i0, i1 in lin.holds(data):
        if t1 <= t0:
            raise SimError(f"state {m} code {c}: a hold of one sample")
        rows.setdefault(m, []).append((c, vout[i1], abs(vout[i1] - np.interp(t0 + 0.8 * (t1 - t0), t, vout))))
    out, drift = {}, {}
    for m, vals in rows.items():
        if [c for c, _, _ in vals] != list(range(N_TAPS)):
            raise SimError(f"state {m} does not step codes 0..255 once each, in order")
        out[m] = np.array([v for _, v, _ in vals])
        drift[m] = np.array([d for _, _, d in vals])
    return out, drift


# ---------------------------------------------------------------- the model's figures

def compare(instances, r, last, vout, fol, dec, vref):
    """The model's transfer for this draw against the transistors'. Returns a dict."""
    lad = ladder_from_values(instances, r)
    # the narrow top switch from the run: I = V(RTN) / (R from RTN down), r_sw = (V(VREF) - V(RTN)) / I
    r_below = lad.top.sum() + lad.core() + lad.bot.sum()
    i_lad = last["v(xdut.rtn)"] / r_below
    r_sw = (last["v(vref)"] - last["v(xdut.rtn)"]) / i_lad
    if not 0 <= r_sw < 2e3:
        raise SimError(f"narrow top switch {r_sw:.1f} ohm from the run: the ladder's readout is not this ladder")
    v_tap = lad.range_taps("narrow", last["v(vref)"], r_sw)
    for k in (0, 128, 255):
        miss = abs(v_tap[k] - last[f"v(xdut.t{k})"])
        if miss > TAP_CHECK_V:
            raise SimError(f"the model's T{k} is {miss * 1e6:.1f} uV off the run's: "
                           "the resistances read are not the simulated ladder's")
    # source resistance at each tap, by the node equations with VREF and VSS grounded
    sol, g, nodes = solve_nodes(lad.resistors("narrow", r_sw), {"VREF": vref, "VSS": 0.0})
    r_th = source_resistance(g, nodes, [f"T{k}" for k in range(N_TAPS)])
    sel = v_tap + dec.sel_error(v_tap, r_th)
    out = fol.out(sel)
    inl_model, dnl_model = endpoint_inl(out)
    inl_sim, dnl_sim = endpoint_inl(vout)
    inl_ladder, _ = endpoint_inl(v_tap)
    return {
        "lad": lad, "r_sw": r_sw, "r_th": r_th,
        "inl_sim": float(np.max(np.abs(inl_sim))),
        "inl_model": float(np.max(np.abs(inl_model))),
        "inl_ladder": float(np.max(np.abs(inl_ladder))),
        "dnl_sim": float(np.max(np.abs(dnl_sim))),
        "dnl_model": float(np.max(np.abs(dnl_model))),
        "inl_diff": float(np.max(np.abs(inl_sim - inl_model))),
        "fol_inl": float(np.max(np.abs(residual_inl(fol, sel)))),
        "leak_lsb": float(np.max(np.abs(dec.sel_error(v_tap, r_th))) / ((v_tap[-1] - v_tap[0]) / 255)),
    }


def monte_carlo(sig, fol, dec, vref, inl_sim):
    """The model's own draws from the block runs alone (sigma, follower, decoder): yield and
    spread of max |INL| in both ranges, and the transistors' narrow max |INL| against the
    narrow draws (model/montecarlo.py, `gap`)."""
    if sorted(sig) != ["c", "f"] or any(len(sig[k]) != 2 for k in sig):
        raise SimError(f"sigma run: {sorted(sig)}, not the mean and sigma of kinds c and f")
    worst = expected_inl(sig["c"][0], sig["f"][0], sig["c"][1], sig["f"][1], vref, fol, dec,
                         n=MC_DRAWS, seed=MC_SEED)
    out = {name: (yield_pct(w, INL_LIMIT),) + spread(w) for name, w in worst.items()}
    out["expect"] = gap(inl_sim, worst["narrow"])
    return out


def noise_figures(spec, r_src, temp):
    """{mode: (model's v_out rms, the block .noise total rms, the ladder's and gates' part
    alone)} in volts."""
    out = {}
    for mode, (f, s_fol, h2, total) in spec.items():
        out[mode] = (output_noise(f, s_fol, h2, r_src, temp), math.sqrt(integrate_power(f, total)),
                     output_noise(f, np.zeros_like(s_fol), h2, r_src, temp))
    return out


def compute(env):
    folder = env["SIGNOFF_DIR"]
    temp = float(env["SIGNOFF_TEMP"])
    vref = float(os.environ.get("SIGNOFF_VREF", "0.6"))
    spice.spiceinit(folder)
    with open(env["SIGNOFF_NETLIST"]) as fh:
        instances = ladder_instances(fh.read())
    size = sizes(instances)
    times = {}
    for name, title, body in (
            ("sigma", "model sigma: the ladder's rppd, many instances each", sigma_deck(size)),
            ("follower_dc", "model follower_dc", spice.deck_body("benches/model/follower_dc.sp")),
            ("decoder", "model decoder: path resistance and leakage into SEL", decoder_deck()),
            ("noise", "model noise", spice.deck_body("benches/model/noise.sp")),
            ("dac", "model dac: the narrow staircase on transistors", dac_deck(instances))):
        t0 = time.time()
        spice.run(name, spice.compose(title, body, env), folder)
        times[name] = time.time() - t0
        log(f"model: {name} ran in {times[name]:.1f} s")
    sig = read_sigma(folder)
    fol = read_follower(folder)
    dec = read_decoder(folder)
    spec, ratio = read_noise(folder)
    vout, drift, r, last = read_dac(folder, instances)
    lsb_sim = (vout[-1] - vout[0]) / 255
    if not 0.5 * LSB_NARROW < lsb_sim < 1.5 * LSB_NARROW:
        raise SimError(f"the narrow staircase spans {lsb_sim * 255e3:.1f} mV: the DAC does not work")
    drift_lsb = float(np.max(drift)) / lsb_sim
    if drift_lsb > DRIFT_LIMIT_LSB:
        raise SimError(f"OUT still moves by {drift_lsb:.3f} LSB at the end of a hold")
    cmp = compare(instances, r, last, vout, fol["fast"], dec, vref)
    t0 = time.time()
    mc = monte_carlo(sig, fol["fast"], dec, vref, cmp["inl_sim"])
    times["mc"] = time.time() - t0
    r_src = cmp["r_th"][128] + float(dec.path(cmp["lad"].range_taps("narrow", vref, cmp["r_sw"])[128]))
    nz = noise_figures(spec, r_src, temp)
    lad = cmp["lad"]
    figures = [
        # the transistors against the model's expectation (its Monte Carlo on the block runs)
        ("inl_gap_lsb", mc["expect"]["gap"]),
        ("inl_narrow_sim_lsb", cmp["inl_sim"]),
        ("inl_narrow_mc_mean_lsb", mc["expect"]["mean"]),
        ("inl_narrow_mc_sigma_lsb", mc["expect"]["sd"]),
        ("inl_narrow_sim_rank_pct", mc["expect"]["rank"]),
        # the transistors against the model solved from this run's own resistances
        ("inl_gap_draw_lsb", cmp["inl_sim"] - cmp["inl_model"]),
        ("inl_narrow_model_lsb", cmp["inl_model"]),
        ("inl_narrow_ladder_lsb", cmp["inl_ladder"]),
        ("inl_diff_max_lsb", cmp["inl_diff"]),
        ("dnl_narrow_sim_lsb", cmp["dnl_sim"]),
        ("dnl_narrow_model_lsb", cmp["dnl_model"]),
        ("fol_inl_lsb", cmp["fol_inl"]),
        ("leak_narrow_lsb", cmp["leak_lsb"]),
        ("r_sw_narrow_ohm", cmp["r_sw"]),
        ("drift_lsb", drift_lsb),
        ("rc_ohm", sig["c"][0]),
        ("rf_ohm", sig["f"][0]),
        ("sigma_rc_pct", 100 * sig["c"][1]),
        ("sigma_rf_pct", 100 * sig["f"][1]),
        ("sigma_rc_dac_pct", 100 * float(np.std(lad.rc, ddof=1) / np.mean(lad.rc))),
        ("sigma_rf_dac_pct", 100 * float(np.std(lad.rf, ddof=1) / np.mean(lad.rf))),
        ("yield_narrow_pct", mc["narrow"][0]),
        ("yield_wide_pct", mc["wide"][0]),
        ("inl_narrow_mc_p99_lsb", mc["narrow"][3]),
        ("inl_wide_mc_mean_lsb", mc["wide"][1]),
        ("inl_wide_mc_sigma_lsb", mc["wide"][2]),
        ("inl_wide_mc_p99_lsb", mc["wide"][3]),
        ("r_src_code128_ohm", r_src),
        ("noise_fast_lsb", nz["fast"][0] / LSB_NARROW),
        ("noise_fol_fast_lsb", nz["fast"][1] / LSB_NARROW),
        ("noise_src_fast_lsb", nz["fast"][2] / LSB_NARROW),
        ("noise_lp_lsb", nz["lp"][0] / LSB_NARROW),
        ("noise_fol_lp_lsb", nz["lp"][1] / LSB_NARROW),
        ("noise_src_lp_lsb", nz["lp"][2] / LSB_NARROW),
        ("rppd_noise_ratio", ratio),
    ]
    figures += [(f"t_{k}_s", v) for k, v in times.items()]
    return figures


def main():
    try:
        env = spice.environment()
        figures = compute(env)
        for name, value in figures:
            if value is None or not math.isfinite(value):
                raise SimError(f"figure {name} is not finite")
    except (SimError, NetlistError, TraceError, ValueError, OSError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
