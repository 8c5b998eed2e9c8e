import math

import numpy as np
import pytest

import noise
from common import TraceError

F = np.logspace(0, 9, 91)           # 1 Hz to 1 GHz, 10 points a decade, as the deck
LSB = 0.2 / 256

# device shares in the order ngspice lists them: the device's total, then its sources
SRC_DEV = "n.xdut.xlad.xrc8.nr1"
FOL_DEV = "n.xdut.xfol.xmp1.nsg13_lv_pmos"
BIAS_DEV = "n.xdut.xbias.xmpn.nsg13_lv_pmos"
SINK_DEV = "n.xmsnk.nsg13_lv_nmos"
REF_RES = "rref"


def write_raw(path, columns, plotname="Noise Spectral Density Curves", truncate=0):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[n], dtype="<f8") for n in names])
    head = ["Title: test", "Date: today", f"Plotname: {plotname}", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    head += [f"\t{i}\t{n}\tvoltage-density" for i, n in enumerate(names)]
    blob = ("\n".join(head) + "\nBinary:\n").encode() + data.astype("<f8").tobytes()
    with open(path, "wb") as fh:
        fh.write(blob[:len(blob) - truncate] if truncate else blob)


def spectra(src, fol, bias, sink=0.0, rref=0.0, flicker=0.0):
    """White densities (V/sqrt(Hz)) per device, plus 1/f on the follower's device."""
    fol_d = np.sqrt(fol ** 2 + flicker ** 2 / F)
    devs = {SRC_DEV: np.full_like(F, src), FOL_DEV: fol_d, BIAS_DEV: np.full_like(F, bias),
            SINK_DEV: np.full_like(F, sink), REF_RES: np.full_like(F, rref)}
    cols = {"frequency": F, "inoise_spectrum": np.ones_like(F)}
    total = np.zeros_like(F)
    for dev, d in devs.items():
        cols[f"onoise_{dev}"] = d
        cols[f"onoise_{dev}_thermal"] = d       # one source, the whole share
        total += d ** 2
    cols["onoise_spectrum"] = np.sqrt(total)
    return cols


def white(d):
    return d * math.sqrt(F[-1] - F[0])


def write_mode(rundir, mode, cols, vout=0.3, idd=70e-6, total=None, **kw):
    write_raw(rundir / f"noise_{mode}.raw", cols, **kw)
    if total is None:
        total = math.sqrt(noise.integrate_power(F, cols["onoise_spectrum"] ** 2))
    (rundir / f"noise_total_{mode}.txt").write_text(f"onoise_total = {total:.10e}\n")
    (rundir / f"noise_op_{mode}.txt").write_text(
        f"v(out) = {vout:.10e}\ni(vsup) = {-idd:.10e}\n")


def write_all(rundir, fast=(2e-9, 5e-9, 3e-9), lp=(2e-9, 8e-9, 4e-9), ratio=1.0002, **kw):
    (rundir / "noise_rppd.txt").write_text(f"rppd_noise_ratio = {ratio:.10e}\n")
    write_mode(rundir, "fast", spectra(*fast), idd=70e-6, **kw)
    write_mode(rundir, "lp", spectra(*lp), idd=27e-6)


def test_known_answer(rundir):
    write_all(rundir)
    f = dict(noise.compute())
    tot_fast = white(math.sqrt(2e-9 ** 2 + 5e-9 ** 2 + 3e-9 ** 2))
    assert f["noise_fast_uv"] == pytest.approx(tot_fast * 1e6, rel=1e-3)
    assert f["noise_fast_lsb"] == pytest.approx(tot_fast / LSB, rel=1e-3)
    assert f["noise_src_fast_lsb"] == pytest.approx(white(2e-9) / LSB, rel=1e-3)
    assert f["noise_fol_fast_lsb"] == pytest.approx(white(5e-9) / LSB, rel=1e-3)
    assert f["noise_bias_fast_lsb"] == pytest.approx(white(3e-9) / LSB, rel=1e-3)
    assert f["noise_fol_lp_lsb"] == pytest.approx(white(8e-9) / LSB, rel=1e-3)
    assert f["noise_bias_lp_lsb"] == pytest.approx(white(4e-9) / LSB, rel=1e-3)


def test_groups_not_swapped(rundir):
    # follower below the source here: the figures must follow the devices, not the order
    write_all(rundir, fast=(6e-9, 1e-9, 3e-9))
    f = dict(noise.compute())
    assert f["noise_src_fast_lsb"] > 5 * f["noise_fol_fast_lsb"]
    assert f["noise_src_fast_lsb"] == pytest.approx(white(6e-9) / LSB, rel=1e-3)


def test_bench_devices_in_their_groups(rundir):
    (rundir / "noise_rppd.txt").write_text("rppd_noise_ratio = 1.0\n")
    write_mode(rundir, "fast", spectra(2e-9, 5e-9, 3e-9, sink=4e-9, rref=1e-9))
    write_mode(rundir, "lp", spectra(2e-9, 8e-9, 4e-9), idd=27e-6)
    f = dict(noise.compute())
    assert f["noise_bias_fast_lsb"] == pytest.approx(white(5e-9) / LSB, rel=1e-3)
    assert f["noise_src_fast_lsb"] == pytest.approx(white(math.sqrt(5) * 1e-9) / LSB, rel=1e-3)


def test_flicker_integral():
    # 1/f: the integral from 1 Hz to 1 GHz is a ln(1e9), exactly for a power law
    a = 1e-12
    assert noise.integrate_power(F, a / F) == pytest.approx(a * math.log(1e9), rel=1e-9)
    assert noise.integrate_power(F, np.full_like(F, a)) == pytest.approx(a * (1e9 - 1), rel=1e-9)


def test_missing_share_fails(rundir):
    write_all(rundir)
    cols = spectra(2e-9, 5e-9, 3e-9)
    cols["onoise_spectrum"] = cols["onoise_spectrum"] * 1.2     # a device the shares miss
    write_mode(rundir, "fast", cols)
    with pytest.raises(TraceError):
        noise.compute()


def test_integral_disagrees_with_ngspice_fails(rundir):
    write_all(rundir, total=1e-6)
    with pytest.raises(TraceError):
        noise.compute()


def test_rppd_silent_fails(rundir):
    write_all(rundir, ratio=0.0)
    with pytest.raises(TraceError):
        noise.compute()


def test_dead_follower_fails(rundir):
    write_all(rundir)
    write_mode(rundir, "fast", spectra(2e-9, 5e-9, 3e-9), vout=0.0)
    with pytest.raises(TraceError):
        noise.compute()


def test_mode_not_changed_fails(rundir):
    write_all(rundir)
    write_mode(rundir, "lp", spectra(2e-9, 8e-9, 4e-9), idd=70e-6)
    with pytest.raises(TraceError):
        noise.compute()


def test_integrated_plot_fails(rundir):
    write_all(rundir, plotname="Integrated Noise")
    with pytest.raises(TraceError):
        noise.compute()


def test_truncated_raw_fails(rundir):
    write_all(rundir, truncate=8)
    with pytest.raises(TraceError):
        noise.compute()


def test_missing_file_fails(rundir):
    write_all(rundir)
    (rundir / "noise_lp.raw").unlink()
    with pytest.raises(TraceError):
        noise.compute()


def test_garbled_value_fails(rundir):
    write_all(rundir)
    (rundir / "noise_total_fast.txt").write_text("onoise_total = nan-ish\n")
    with pytest.raises(TraceError):
        noise.compute()
