#!/usr/bin/env python3
"""noise post script: output noise of the DAC at code 128 of the narrow range, by block.

benches/block/noise.sp writes, for each mode (fast, lp):
  noise_MODE.raw        binary rawfile of the noise spectra at OUT, 1 Hz to 1 GHz: the
                        total (onoise_spectrum) and every device's share with its
                        sub-sources (onoise_DEVICE, onoise_DEVICE_SOURCE), in V/sqrt(Hz)
  noise_total_MODE.txt  ngspice's integral of the total, `onoise_total = V rms`
  noise_op_MODE.txt     the operating point, `v(out) = V` and `i(vsup) = A`
and noise_rppd.txt, the rppd check (`rppd_noise_ratio = measured / sqrt(4kTR)`).

Each device's share is integrated here, a power law between points as ngspice does it,
and summed by block: the source (ladder, reference switches, decoder, the reference's
10 ohm), the follower, the bias (stil_bias and the IBIAS sink). ngspice's own per-device
integrals are not used (they come out wrong over nine decades); its total is, as a check
of the integration. A device's share is the entry that other entries extend with
"_SOURCE"; the shares must add up (in power) to the total at every frequency, so a device
left out or a name misread fails.

Figures, per mode: noise_MODE_uv and noise_MODE_lsb (total, uV rms and narrow LSB),
noise_src_MODE_lsb, noise_fol_MODE_lsb, noise_bias_MODE_lsb.
"""
import math
import os
import sys

import numpy as np

from common import TraceError, main, read_values, run_dir

LSB_NARROW = 0.2 / 256           # V: the narrow range spans 0.2 V in 256 steps
F_LO, F_HI = 1.0, 1e9            # Hz: the band of the figure
V_CODE128 = 0.2 + 128 * LSB_NARROW
V_TOL = 0.025                    # V: OUT must sit at the mid-ladder tap (a dead follower does not)
I_FLOOR = 10e-6                  # A: the DAC's supply current in fast mode, at least
RPPD_TOL = 0.1                   # rppd's density within 10 % of sqrt(4kTR)
SUM_TOL = 0.02                   # device shares add up to the total within 2 % (in density)
INT_TOL = 0.05                   # our integral of the total within 5 % of ngspice's

GROUPS = {
    "src": {"xlad", "xsw", "xtg", "bench:rref"},
    "fol": {"xfol"},
    "bias": {"xbias", "bench:xmref", "bench:xmsnk"},
}


def path_of(name):
    return name if os.path.isabs(name) else os.path.join(run_dir(), name)


def read_raw(name):
    """Read an ngspice binary rawfile of real vectors: (names, array points x vectors)."""
    path = path_of(name)
    if not os.path.isfile(path):
        raise TraceError(f"{name}: missing")
    with open(path, "rb") as fh:
        blob = fh.read()
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise TraceError(f"{name}: not a binary rawfile")
    head = blob[:mark].decode("ascii", "replace").split("\n")
    info = {}
    names = []
    in_vars = False
    for line in head:
        if in_vars and line.startswith("\t"):
            fields = line.split("\t")
            if len(fields) < 3:
                raise TraceError(f"{name}: garbled variable line")
            names.append(fields[2])
            continue
        in_vars = False
        if line == "Variables:":
            in_vars = True
        elif ":" in line:
            key, _, val = line.partition(":")
            info[key.strip()] = val.strip()
    if info.get("Plotname") != "Noise Spectral Density Curves":
        raise TraceError(f"{name}: plot is {info.get('Plotname')!r}, not the noise spectra")
    if info.get("Flags") != "real":
        raise TraceError(f"{name}: flags {info.get('Flags')!r}, not real")
    try:
        nvar = int(info["No. Variables"])
        npts = int(info["No. Points"])
    except (KeyError, ValueError) as exc:
        raise TraceError(f"{name}: no variable or point count") from exc
    if len(names) != nvar or npts < 2:
        raise TraceError(f"{name}: {len(names)} variables named, {nvar} declared")
    body = blob[mark + len(b"Binary:\n"):]
    if len(body) != 8 * nvar * npts:
        raise TraceError(f"{name}: {len(body)} data bytes, {8 * nvar * npts} expected")
    data = np.frombuffer(body, dtype="<f8").reshape(npts, nvar)
    if not np.all(np.isfinite(data)):
        raise TraceError(f"{name}: a value is not finite")
    return names, data


def integrate_power(f, p):
    """Integral of a power spectral density p(f) (V^2/Hz), a power law between points."""
    total = 0.0
    for f1, f2, p1, p2 in zip(f[:-1], f[1:], p[:-1], p[1:]):
        if p1 <= 0 or p2 <= 0:
            total += 0.5 * (p1 + p2) * (f2 - f1)
            continue
        b = math.log(p2 / p1) / math.log(f2 / f1)
        if abs(b + 1) < 1e-9:
            total += p1 * f1 * math.log(f2 / f1)
        else:
            total += p1 * f1 / (b + 1) * ((f2 / f1) ** (b + 1) - 1)
    return total


def block_of(device):
    """The DAC block of a device path (n.xdut.xlad.xrc8.nr1 -> xlad), or bench:NAME."""
    toks = device.split(".")
    if "xdut" in toks:
        i = toks.index("xdut")
        if i + 1 >= len(toks):
            raise TraceError(f"device {device!r} has no block")
        return toks[i + 1]
    if toks[0] == "n" and len(toks) > 1:
        return "bench:" + toks[1]
    return "bench:" + toks[0]


def device_shares(names):
    """Indices of each device's total share: entries that others extend with '_'."""
    entries = [(i, n[len("onoise_"):]) for i, n in enumerate(names)
               if n.startswith("onoise_") and n != "onoise_spectrum"]
    keys = sorted({n for _, n in entries})
    totals = {k for k, nxt in zip(keys, keys[1:]) if nxt.startswith(k + "_")}
    shares = {}
    for i, n in entries:
        if n in totals and n not in shares:
            shares[n] = i
    if not shares:
        raise TraceError("no device shares in the spectra")
    return shares


def mode_figures(mode):
    names, data = read_raw(f"noise_{mode}.raw")
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise TraceError(f"noise_{mode}.raw: no frequency or onoise_spectrum")
    f = data[:, 0]
    if np.any(np.diff(f) <= 0):
        raise TraceError(f"noise_{mode}.raw: frequency not rising")
    if abs(f[0] / F_LO - 1) > 0.01 or abs(f[-1] / F_HI - 1) > 0.01:
        raise TraceError(f"noise_{mode}.raw: band {f[0]:g}-{f[-1]:g} Hz, not 1 Hz-1 GHz")
    total = data[:, names.index("onoise_spectrum")]
    if np.any(data[:, 1:] < 0):
        raise TraceError(f"noise_{mode}.raw: a negative density")
    shares = device_shares(names)
    power = {g: np.zeros_like(f) for g in GROUPS}
    power["other"] = np.zeros_like(f)
    summed = np.zeros_like(f)
    for dev, i in shares.items():
        p = data[:, i] ** 2
        summed += p
        blk = block_of(dev)
        group = next((g for g, blocks in GROUPS.items() if blk in blocks), "other")
        power[group] += p
    if np.any(total <= 0):
        raise TraceError(f"noise_{mode}.raw: the total has no noise")
    err = np.max(np.abs(np.sqrt(summed) / total - 1))
    if err > SUM_TOL:
        raise TraceError(f"noise_{mode}: device shares add up to the total within {err:.1%} only")
    v_total = math.sqrt(integrate_power(f, total ** 2))
    ng = read_values(f"noise_total_{mode}.txt").get("onoise_total")
    if ng is None or ng <= 0:
        raise TraceError(f"noise_total_{mode}.txt: no onoise_total")
    if abs(v_total / ng - 1) > INT_TOL:
        raise TraceError(f"noise_{mode}: integral {v_total:.4g} V against ngspice's {ng:.4g} V")
    parts = {g: math.sqrt(integrate_power(f, p)) for g, p in power.items()}
    for g in GROUPS:
        if parts[g] <= 0:
            raise TraceError(f"noise_{mode}: block group {g} makes no noise")
    op = read_values(f"noise_op_{mode}.txt")
    if "v(out)" not in op or "i(vsup)" not in op:
        raise TraceError(f"noise_op_{mode}.txt: no v(out) or i(vsup)")
    if abs(op["v(out)"] - V_CODE128) > V_TOL:
        raise TraceError(f"noise_{mode}: OUT at {op['v(out)']:.4f} V, not the code-128 tap")
    return v_total, parts, -op["i(vsup)"]


def compute():
    ratio = read_values("noise_rppd.txt").get("rppd_noise_ratio")
    if ratio is None or abs(ratio - 1) > RPPD_TOL:
        raise TraceError(f"rppd noise ratio {ratio}: the kit's rppd does not make its thermal noise")
    figures = []
    idd = {}
    for mode in ("fast", "lp"):
        v_total, parts, idd[mode] = mode_figures(mode)
        figures += [
            (f"noise_{mode}_uv", v_total * 1e6),
            (f"noise_{mode}_lsb", v_total / LSB_NARROW),
            (f"noise_src_{mode}_lsb", parts["src"] / LSB_NARROW),
            (f"noise_fol_{mode}_lsb", parts["fol"] / LSB_NARROW),
            (f"noise_bias_{mode}_lsb", parts["bias"] / LSB_NARROW),
        ]
    if idd["fast"] < I_FLOOR:
        raise TraceError(f"fast-mode supply current {idd['fast'] * 1e6:.1f} uA: the DAC is not on")
    if idd["lp"] >= idd["fast"]:
        raise TraceError("low-power current not below fast: the mode did not change")
    return figures


if __name__ == "__main__":
    sys.exit(main(compute))
