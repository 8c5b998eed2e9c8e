"""Tests of benches/post/pm.py on synthetic loop gains with known margins."""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
POST = os.path.join(HERE, "..", "benches", "post")
sys.path.insert(0, POST)

import pm  # noqa: E402
from common import TraceError  # noqa: E402

FREQ = np.logspace(1, 10, 181)   # the deck's sweep: 10 Hz to 10 GHz, 20 points a decade
R = 0.1                          # ratio of driver to load impedance; any value gives the same T


def two_pole(a0, f1, f2):
    s = 1j * FREQ
    return a0 / ((1 + s / f1) * (1 + s / f2))


def probe_columns(t):
    """Readings of the two injections that a loop of gain t gives (see pm.py): the driver side has
    voltage gain A = t (1 + R) and impedance R times the load's."""
    a = t * (1 + R)
    tv = a + R
    ti = (a + 1) / R
    vy1 = 1 / (1 + tv)
    vx1 = -tv / (1 + tv)
    ix2 = -1 / (1 + ti)
    return vx1, vy1, ix2


def write(path, loops):
    names = ["frequency"]
    cols = [FREQ]
    for tag in pm.TAGS:
        for nm, z in zip(("vx1", "vy1", "ix2"), probe_columns(loops[tag])):
            names += [f"{nm}{tag}_re", f"{nm}{tag}_im"]
            cols += [z.real, z.imag]
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        for row in np.array(cols).T:
            fh.write(" ".join(f"{x:.9e}" for x in row) + "\n")
    return str(path)


# closed forms: T = A0 / ((1 + jf/f1)(1 + jf/f2)) with A0 f1 = 10 MHz and f1 = 1 kHz
# f2 = 20 MHz: fc = 10 MHz sqrt(2 (sqrt 2 - 1)) = 9.102 MHz, PM = 180 - atan(fc/f1) - atan(fc/f2)
# f2 = 10 MHz: fc = 10 MHz sqrt((sqrt 5 - 1)/2) = 7.862 MHz
def expected(f2):
    y2 = {2e7: 2 * (math.sqrt(2) - 1), 1e7: (math.sqrt(5) - 1) / 2}[f2]
    fc = 1e7 * math.sqrt(y2)
    pmg = 180 - math.degrees(math.atan(fc / 1e3)) - math.degrees(math.atan(fc / f2))
    return fc, pmg


def figs(path):
    return dict(pm.compute(path))


def test_known_two_pole(tmp_path):
    fast = two_pole(1e4, 1e3, 2e7)     # about 65.5 deg at 9.10 MHz
    lp = two_pole(1e4, 1e3, 1e7)       # about 51.8 deg at 7.86 MHz
    f = figs(write(tmp_path / "pm.dat", {"f01": fast, "f45": fast, "l01": lp, "l45": lp}))
    fc_f, pm_f = expected(2e7)
    fc_l, pm_l = expected(1e7)
    assert pm_f == pytest.approx(65.5, abs=0.3)
    assert f["pm_fast_deg"] == pytest.approx(pm_f, abs=0.5)
    assert f["pm_lp_deg"] == pytest.approx(pm_l, abs=0.5)
    assert f["fc_fast_mhz"] == pytest.approx(fc_f / 1e6, rel=0.02)
    assert f["fc_lp_mhz"] == pytest.approx(fc_l / 1e6, rel=0.02)
    assert f["a0_fast_01_db"] == pytest.approx(80.0, abs=0.05)


def test_low_frequency_gain_goes_to_its_own_name(tmp_path):
    loops = {"f01": two_pole(10 ** 3.0, 1e7 / 10 ** 3.0, 1e8),
             "f45": two_pole(10 ** 3.5, 1e7 / 10 ** 3.5, 1e8),
             "l01": two_pole(10 ** 4.0, 1e7 / 10 ** 4.0, 1e8),
             "l45": two_pole(10 ** 4.5, 1e7 / 10 ** 4.5, 1e8)}
    f = figs(write(tmp_path / "pm.dat", loops))
    assert f["a0_fast_01_db"] == pytest.approx(60.0, abs=0.05)
    assert f["a0_fast_045_db"] == pytest.approx(70.0, abs=0.05)
    assert f["a0_lp_01_db"] == pytest.approx(80.0, abs=0.05)
    assert f["a0_lp_045_db"] == pytest.approx(90.0, abs=0.05)


@pytest.mark.parametrize("worse", ["01", "45"])
def test_worst_margin_and_lowest_crossover_either_order(tmp_path, worse):
    good = two_pole(1e4, 1e3, 2e7)                 # 65.5 deg at 9.10 MHz
    bad = two_pole(1e4, 0.5e3, 0.5e7)              # lower margin and a lower crossover
    other = "45" if worse == "01" else "01"
    loops = {f"f{worse}": bad, f"f{other}": good, f"l{worse}": good, f"l{other}": bad}
    f = figs(write(tmp_path / "pm.dat", loops))
    g = figs(write(tmp_path / "g.dat", {t: good for t in pm.TAGS}))
    b = figs(write(tmp_path / "b.dat", {t: bad for t in pm.TAGS}))
    assert b["pm_fast_deg"] < g["pm_fast_deg"] - 10
    for mode in ("fast", "lp"):
        assert f[f"pm_{mode}_deg"] == pytest.approx(b["pm_fast_deg"], abs=1e-6)
        assert f[f"fc_{mode}_mhz"] == pytest.approx(b["fc_fast_mhz"], rel=1e-9)


def test_loop_that_never_crosses_fails(tmp_path):
    low = two_pole(0.5, 1e3, 1e7)                  # below 1 everywhere
    ok = two_pole(1e4, 1e3, 2e7)
    with pytest.raises(TraceError):
        pm.compute(write(tmp_path / "a.dat", {"f01": ok, "f45": ok, "l01": ok, "l45": low}))
    wide = two_pole(1e4, 1e7, 1e12)                # crosses above the sweep's last point
    with pytest.raises(TraceError):
        pm.compute(write(tmp_path / "b.dat", {"f01": wide, "f45": ok, "l01": ok, "l45": ok}))


def test_positive_feedback_fails(tmp_path):
    ok = two_pole(1e4, 1e3, 2e7)
    with pytest.raises(TraceError):
        pm.compute(write(tmp_path / "pm.dat", {"f01": ok, "f45": -ok, "l01": ok, "l45": ok}))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(TraceError):
        pm.compute(str(tmp_path / "absent.dat"))
    ok = two_pole(1e4, 1e3, 2e7)
    path = write(tmp_path / "pm.dat", {t: ok for t in pm.TAGS})
    lines = open(path).read().splitlines()
    lines[50] = lines[50].replace("e", "x", 1)
    open(tmp_path / "garbled.dat", "w").write("\n".join(lines) + "\n")
    with pytest.raises(TraceError):
        pm.compute(str(tmp_path / "garbled.dat"))
    head = lines[0].replace("ix2l45_im", "other")
    open(tmp_path / "nocol.dat", "w").write("\n".join([head] + lines[1:]) + "\n")
    with pytest.raises(TraceError):
        pm.compute(str(tmp_path / "nocol.dat"))


def test_script_prints_nothing_and_exits_nonzero_on_failure(tmp_path):
    res = subprocess.run([sys.executable, os.path.join(POST, "pm.py")], cwd=tmp_path,
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True)
    assert res.returncode != 0
    assert res.stdout == ""
