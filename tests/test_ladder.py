import numpy as np
import pytest

import ladder
from common import TraceError

K = np.arange(256)
LSB = 0.2 / 256


def write(rundir, v, names=None, extra_rows=0):
    names = names or [f"v(t{k})" for k in range(256)]
    with open(rundir / "ladder.dat", "w") as fh:
        fh.write(" ".join(names) + "\n")
        for _ in range(1 + extra_rows):
            fh.write(" ".join(f"{x:.12e}" for x in v) + "\n")


def figures(capsys):
    assert ladder.main(ladder.compute) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    return {k: float(v) for k, v in out.items()}


def test_straight_taps_have_no_inl(rundir, capsys):
    write(rundir, 0.2 + K * LSB)
    f = figures(capsys)
    assert f["inl_narrow_lsb"] < 1e-6 and f["dnl_narrow_lsb"] < 1e-6
    assert f["lsb_narrow_mv"] == pytest.approx(LSB * 1e3, rel=1e-6)
    assert f["v_t0_mv"] == pytest.approx(200.0) and f["v_t255_mv"] == pytest.approx(200 + 255 * LSB * 1e3)


def test_gain_and_offset_are_removed(rundir, capsys):
    write(rundir, 0.19 + K * LSB * 0.97)
    assert figures(capsys)["inl_narrow_lsb"] < 1e-6


@pytest.mark.parametrize("sign", [1, -1])
def test_bow_of_known_height_either_sign(rundir, capsys, sign):
    # a parabola zero at both ends, 0.3 LSB high at mid-scale
    bow = sign * 0.3 * 4 * K * (255 - K) / 255 ** 2
    write(rundir, 0.2 + (K + bow) * LSB)
    assert figures(capsys)["inl_narrow_lsb"] == pytest.approx(0.3, rel=1e-3)


@pytest.mark.parametrize("first,second", [(0.4, 0.15), (0.15, 0.4)])
def test_worst_of_two_bumps_in_both_orders(rundir, capsys, first, second):
    err = np.zeros(256)
    err[60], err[190] = first, -second
    write(rundir, 0.2 + (K + err) * LSB)
    f = figures(capsys)
    assert f["inl_narrow_lsb"] == pytest.approx(0.4, rel=1e-6)
    # a single tap off by e gives DNL steps of e and -e
    assert f["dnl_narrow_lsb"] == pytest.approx(0.4, rel=1e-6)


def test_taps_in_another_column_order(rundir, capsys):
    err = np.zeros(256)
    err[100] = 0.25
    v = 0.2 + (K + err) * LSB
    order = K[::-1]
    write(rundir, v[order], names=[f"v(t{k})" for k in order])
    assert figures(capsys)["inl_narrow_lsb"] == pytest.approx(0.25, rel=1e-6)


def test_falling_or_wrong_span_fails(rundir, capsys):
    write(rundir, 0.4 - K * LSB)
    assert ladder.main(ladder.compute) == 1
    write(rundir, 0.2 + K * LSB * 2)            # span 0.4 V: a factor of 2 off
    assert ladder.main(ladder.compute) == 1
    assert capsys.readouterr().out == ""


def test_missing_file_fails(rundir, capsys):
    assert ladder.main(ladder.compute) == 1
    assert capsys.readouterr().out == ""


def test_missing_tap_fails(rundir, capsys):
    v = 0.2 + K * LSB
    write(rundir, v[:255], names=[f"v(t{k})" for k in range(255)])
    assert ladder.main(ladder.compute) == 1


def test_garbled_value_fails(rundir, capsys):
    write(rundir, 0.2 + K * LSB)
    text = (rundir / "ladder.dat").read_text().replace("2.000000000000e-01", "nan", 1)
    (rundir / "ladder.dat").write_text(text)
    assert ladder.main(ladder.compute) == 1
    (rundir / "ladder.dat").write_text(text.replace("nan", "0.2x"))
    assert ladder.main(ladder.compute) == 1
    assert capsys.readouterr().out == ""


def test_two_rows_fail(rundir, capsys):
    write(rundir, 0.2 + K * LSB, extra_rows=1)
    assert ladder.main(ladder.compute) == 1


def test_short_row_fails(rundir, capsys):
    write(rundir, 0.2 + K * LSB)
    lines = (rundir / "ladder.dat").read_text().splitlines()
    (rundir / "ladder.dat").write_text(lines[0] + "\n" + " ".join(lines[1].split()[:-1]) + "\n")
    assert ladder.main(ladder.compute) == 1
