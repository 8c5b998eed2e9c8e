# ============================================================================
# test_model_bench.py: the model bench's reading of its runs
# ============================================================================
import os

import numpy as np
import pytest

from model import bench, spice
from model.ladder import Ladder
from model.netlist import ladder_instances
from model.spice import SimError

ROOT = os.path.join(os.path.dirname(__file__), "..")


def write(folder, name, columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[n], dtype=float) for n in names])
    with open(os.path.join(folder, name), "w") as fh:
        fh.write(" ".join(names) + "\n")
        for row in data:
            fh.write(" ".join(f"{x:.12e}" for x in row) + "\n")


def test_sigma_known_spread_and_missing_or_short_files(tmp_path):
    rng = np.random.default_rng(4)
    rc = 400 * (1 + 0.002 * rng.standard_normal(bench.N_SIGMA))
    rf = 250 * (1 + 0.005 * rng.standard_normal(bench.N_SIGMA))
    write(tmp_path, "sigma_c.dat", {"index": np.arange(bench.N_SIGMA), "r_dc": rc})
    with pytest.raises(SimError):
        bench.read_sigma(str(tmp_path))                       # sigma_f.dat missing
    write(tmp_path, "sigma_f.dat", {"index": np.arange(bench.N_SIGMA), "r_dc": rf})
    sig = bench.read_sigma(str(tmp_path))
    assert sig["c"][0] == pytest.approx(np.mean(rc)) and sig["f"][0] == pytest.approx(np.mean(rf))
    assert sig["c"][1] == pytest.approx(np.std(rc, ddof=1) / np.mean(rc))
    assert 0.0015 < sig["c"][1] < 0.0025 and 0.004 < sig["f"][1] < 0.006
    write(tmp_path, "sigma_f.dat", {"index": np.arange(10), "r_dc": rf[:10]})
    with pytest.raises(SimError):
        bench.read_sigma(str(tmp_path))


def follower_columns(e_fast, e_lp):
    v = 0.09 + 0.01 * np.arange(38)
    return {"v-sweep": v, "v(src)": v, "v(outf)": v + e_fast(v), "v(outl)": v + e_lp(v)}


def test_follower_error_read_with_its_sign(tmp_path):
    write(tmp_path, "fol_dc.dat", follower_columns(lambda v: 1e-4 - 2e-4 * v, lambda v: -5e-5 + 0 * v))
    fol = bench.read_follower(str(tmp_path))
    assert fol["fast"](0.3) == pytest.approx(1e-4 - 6e-5)
    assert fol["lp"](0.3) == pytest.approx(-5e-5)


def test_follower_not_following_or_garbled_fails(tmp_path):
    write(tmp_path, "fol_dc.dat", follower_columns(lambda v: 0 * v, lambda v: 0.3 - v))
    with pytest.raises(SimError):
        bench.read_follower(str(tmp_path))
    with open(tmp_path / "fol_dc.dat", "w") as fh:
        fh.write("v-sweep v(src) v(outf) v(outl)\n0.09 0.09 0.09 abc\n0.1 0.1 0.1 0.1\n0.11 0.11 0.11 0.11\n")
    with pytest.raises(SimError):
        bench.read_follower(str(tmp_path))
    os.remove(tmp_path / "fol_dc.dat")
    with pytest.raises(SimError):
        bench.read_follower(str(tmp_path))


def test_decoder_path_and_leakage_from_two_loads(tmp_path):
    # path 1 kohm, string source 5 kohm, leakage +2 nA into SEL: SEL sits 2 uV above the tap
    # open, and 1 uA drawn pulls the tap by 5 mV and SEL by 6 mV
    tap0 = np.array([0.1, 0.149, 0.2, 0.3, 0.4, 0.45])
    sel0 = tap0 + 2e-9 * 1000
    tap1 = tap0 - 1e-6 * 5000
    sel1 = tap1 - 1e-6 * 1000 + 2e-9 * 1000
    write(tmp_path, "decoder.dat", {"point": np.arange(6), "sel0": sel0, "tap0": tap0, "sel1": sel1, "tap1": tap1})
    dec = bench.read_decoder(str(tmp_path))
    assert dec.path(0.3) == pytest.approx(1000.0, rel=1e-6)
    assert dec.leak(0.3) == pytest.approx(2e-9, rel=1e-4)
    # SEL and the test load swapped: the path reads negative and the run fails
    write(tmp_path, "decoder.dat", {"point": np.arange(6), "sel0": sel1, "tap0": tap0, "sel1": sel0, "tap1": tap1})
    with pytest.raises(SimError):
        bench.read_decoder(str(tmp_path))


def staircase(vout, hold=80e-9, skip=None):
    t, code, mode, out = [], [], [], []
    now = 0.0
    for k, v in enumerate(vout):
        if k == skip:
            continue
        for frac in (0.0, 0.8, 0.98):
            t.append(now + frac * hold)
            code.append(k)
            mode.append(3)
            out.append(v)
        now += hold
        t.append(now - 0.01 * hold)
        code.append(k + 0.5)
        mode.append(3)
        out.append(v)
    return {"time": t, "v(code)": code, "v(mode)": mode, "v(out)": out}


def test_narrow_sweep_reads_each_hold_and_refuses_a_missing_code(tmp_path):
    vout = 0.2 + 0.2 / 256 * np.arange(256)
    write(tmp_path, "lin.dat", staircase(vout))
    data = spice.read_table(str(tmp_path / "lin.dat"), ["time", "v(code)", "v(mode)", "v(out)"])
    per, drift = bench.narrow_sweep(data)
    assert list(per) == [3] and np.allclose(per[3], vout) and np.max(drift[3]) < 1e-12
    write(tmp_path, "lin.dat", staircase(vout, skip=77))
    data = spice.read_table(str(tmp_path / "lin.dat"), ["time", "v(code)", "v(mode)", "v(out)"])
    with pytest.raises(SimError):
        bench.narrow_sweep(data)


def schematic_instances():
    with open(os.path.join(ROOT, "cells", "stil_ladder.spice")) as fh:
        return ladder_instances(fh.read())


def dac_case(seed, r_sw=75.0, vref=0.6):
    """Resistances for each instance and the run's end values of the same ladder."""
    inst = schematic_instances()
    rng = np.random.default_rng(seed)
    nominal = {7.5e-6: 400.0, 3.2e-6: 250.0, 4e-6: 831.0}
    r = np.array([nominal[round(i.w, 12)] * (1 + 0.003 * rng.standard_normal()) for i in inst])
    from model.netlist import ladder_from_values
    lad = ladder_from_values(inst, r)
    v = lad.range_taps("narrow", vref, r_sw)
    i = vref / (r_sw + lad.top.sum() + lad.core() + lad.bot.sum())
    last = {"v(vref)": vref, "v(xdut.rtn)": vref - i * r_sw, "v(xdut.t0)": v[0],
            "v(xdut.t128)": v[128], "v(xdut.t255)": v[255]}
    return inst, r, last, v


def flat_follower():
    from model.follower import FollowerError
    sweep = 0.09 + 0.01 * np.arange(38)
    return FollowerError(sweep, np.full(38, 1e-4))


def test_compare_gives_zero_gap_for_the_model_own_transfer():
    from model.decoder import Decoder
    inst, r, last, v = dac_case(8)
    dec = Decoder([0.1, 0.45], [1000.0, 1000.0], [0.0, 0.0])
    out = v + 1e-4
    cmp = bench.compare(inst, r, last, out, flat_follower(), dec, 0.6)
    assert cmp["r_sw"] == pytest.approx(75.0, rel=1e-6)
    assert abs(cmp["inl_sim"] - cmp["inl_model"]) < 1e-9 and cmp["inl_diff"] < 1e-9
    assert cmp["inl_sim"] > 0.01
    # the transistors 0.05 LSB worse at one code: the gap shows it with its sign
    lsb = (out[-1] - out[0]) / 255
    bent = out.copy()
    k = int(np.argmax(np.abs(bench.endpoint_inl(out)[0])))
    bent[k] += np.sign(bench.endpoint_inl(out)[0][k]) * 0.05 * lsb
    cmp2 = bench.compare(inst, r, last, bent, flat_follower(), dec, 0.6)
    assert cmp2["inl_sim"] - cmp2["inl_model"] == pytest.approx(0.05, abs=1e-6)


def test_compare_refuses_resistances_that_are_not_the_run_ladder():
    from model.decoder import Decoder
    inst, r, last, v = dac_case(9)
    dec = Decoder([0.1, 0.45], [1000.0, 1000.0], [0.0, 0.0])
    other = dac_case(10)[1]            # another draw's resistances against this run's taps
    with pytest.raises(SimError):
        bench.compare(inst, other, last, v, flat_follower(), dec, 0.6)
    with pytest.raises(Exception):
        bench.compare(inst, r[:-1], last, v, flat_follower(), dec, 0.6)


def test_bench_without_signoff_environment_prints_nothing(monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(key, raising=False)
    assert bench.main() == 1
    out = capsys.readouterr()
    assert out.out == "" and "SIGNOFF_" in out.err


def test_failed_simulation_fails(tmp_path):
    deck = "failing deck\nV1 a 0 1\nX1 a 0 no_such_subckt\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SimError):
        spice.run("bad", deck, str(tmp_path), timeout=60)


def test_log_singular_matrix_then_gmin_stepping_is_no_error():
    found = ("Warning: singular matrix:  check node xdut.xfol.z1\n\n"
             "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    assert spice.log_errors(found) == []
    failed = found.replace("Note: Dynamic gmin stepping completed", "Warning: Dynamic gmin stepping failed")
    assert spice.log_errors(failed) == ["Warning: Dynamic gmin stepping failed"]
    assert spice.log_errors("doAnalyses: TRAN:  Timestep too small\n") != []


def test_operating_point_not_found_by_gmin_stepping_fails(tmp_path):
    # a node tied to nothing but capacitors: ngspice's gmin stepping fails on it
    deck = "floating\nV1 a 0 1\nR1 a b 1k\nC1 b c 1p\nC2 c 0 1p\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SimError, match="stepping failed"):
        spice.run("float", deck, str(tmp_path), timeout=60)


def test_values_file_garbled_or_missing_fails(tmp_path):
    with pytest.raises(SimError):
        spice.read_values(str(tmp_path / "none.txt"))
    (tmp_path / "v.txt").write_text("rppd_noise_ratio = 1.0001\n")
    assert spice.read_values(str(tmp_path / "v.txt")) == {"rppd_noise_ratio": 1.0001}
    (tmp_path / "v.txt").write_text("rppd_noise_ratio = nan-ish\n")
    with pytest.raises(SimError):
        spice.read_values(str(tmp_path / "v.txt"))


def test_decks_hold_what_the_readers_expect():
    inst = schematic_instances()
    body = bench.dac_deck(inst)
    assert "ladder_r.dat" in body and body.count("[r_dc]") == len(inst)
    assert "n.xdut.xlad.xrc0.nr1" in body
    sig = bench.sigma_deck({"C": (7.5e-6, 11.285e-6), "F": (3.2e-6, 2.82e-6)})
    assert sig.count("rppd w=7.5000u l=11.2850u") == bench.N_SIGMA
    dec = bench.decoder_deck()
    assert dec.splitlines().count("op") == 2 * len(bench.DECODER_CODES)
    assert "stil_tgarray" in dec
