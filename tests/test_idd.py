"""Tests of benches/post/idd.py on synthetic supply-current traces."""
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
POST = os.path.join(HERE, "..", "benches", "post")
sys.path.insert(0, POST)

import idd  # noqa: E402
from common import TraceError  # noqa: E402

VDD = 1.2


def write(path, i_fast, i_lp, ripple=0.0, fast_first=True):
    """Power-down to 0.1 us, then 2.9 us in one mode and 3 us in the other; currents in A.
    The first half of each interval carries a settling tail that the settled window must skip."""
    t = np.linspace(0, 6e-6, 3001)
    t_sw = 3e-6
    first = t < t_sw
    vfast = np.where(first == fast_first, VDD, 0.0)
    i = np.where(vfast > 0, i_fast, i_lp).astype(float)
    i[t < 1e-7] = 1e-9
    # settling tails: ten times the final value right after each edge, decaying by 50 ns
    for t0 in (1e-7, t_sw):
        after = t >= t0
        i[after] += 10 * i[after] * np.exp(-(t[after] - t0) / 50e-9) * (t[after] < t0 + 1e-6)
    i += ripple * np.sin(2 * np.pi * t / 20e-9)
    with open(path, "w") as fh:
        fh.write("time idd vfast vout\n")
        for row in zip(t, i, vfast, np.full_like(t, 0.3)):
            fh.write(" ".join(f"{x:.9e}" for x in row) + "\n")
    return str(path)


def test_known_means(tmp_path):
    f = dict(idd.compute(write(tmp_path / "idd.dat", 80e-6, 30e-6, ripple=2e-6)))
    assert f["i_fast_ua"] == pytest.approx(80.0, rel=0.01)
    assert f["i_lp_ua"] == pytest.approx(30.0, rel=0.01)


def test_modes_come_out_under_their_own_names_in_either_order(tmp_path):
    f = dict(idd.compute(write(tmp_path / "idd.dat", 80e-6, 30e-6, fast_first=False)))
    assert f["i_fast_ua"] == pytest.approx(80.0, rel=0.01)
    assert f["i_lp_ua"] == pytest.approx(30.0, rel=0.01)


@pytest.mark.parametrize("fast,lp", [(80e-6, 1e-9), (1e-9, 30e-6), (2e-6, 2e-6)])
def test_dead_bias_fails(tmp_path, fast, lp):
    with pytest.raises(TraceError):
        idd.compute(write(tmp_path / "idd.dat", fast, lp))


def test_one_mode_missing_fails(tmp_path):
    path = write(tmp_path / "idd.dat", 80e-6, 30e-6)
    lines = open(path).read().splitlines()
    keep = [lines[0]] + [ln for ln in lines[1:] if float(ln.split()[2]) > 0]
    open(tmp_path / "one.dat", "w").write("\n".join(keep) + "\n")
    with pytest.raises(TraceError):
        idd.compute(str(tmp_path / "one.dat"))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(TraceError):
        idd.compute(str(tmp_path / "absent.dat"))
    path = write(tmp_path / "idd.dat", 80e-6, 30e-6)
    lines = open(path).read().splitlines()
    lines[100] = lines[100] + " 7"
    open(tmp_path / "garbled.dat", "w").write("\n".join(lines) + "\n")
    with pytest.raises(TraceError):
        idd.compute(str(tmp_path / "garbled.dat"))


def test_script_prints_nothing_and_exits_nonzero_on_failure(tmp_path):
    write(tmp_path / "idd.dat", 1e-9, 1e-9)
    res = subprocess.run([sys.executable, os.path.join(POST, "idd.py")], cwd=tmp_path,
                         env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                         capture_output=True, text=True)
    assert res.returncode != 0
    assert res.stdout == ""
