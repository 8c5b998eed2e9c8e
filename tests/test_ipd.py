import numpy as np
import pytest

import ipd
from common import TraceError


def write_ipd(write_dat, i_active, i_pd, sign=-1.0, vref_share=0.25):
    t = np.arange(0, 2e-6, 1e-9)
    en = np.where(t < 300e-9, 1.2, 0.0)
    i = np.where(t < 300e-9, i_active, i_pd)
    # ngspice: current into the source's + node, negative when it supplies the DAC
    write_dat("ipd.dat", {"time": t, "i(vsup)": sign * (1 - vref_share) * i,
                          "i(vref)": sign * vref_share * i, "v(en_s)": en})


def test_known_answer(write_dat):
    write_ipd(write_dat, 150e-6, 0.4e-6)
    f = dict(ipd.compute())
    assert f["i_pd_ua"] == pytest.approx(0.4, rel=1e-3)
    assert f["i_active_ua"] == pytest.approx(150, rel=1e-3)


def test_vref_current_counts(write_dat):
    write_ipd(write_dat, 150e-6, 0.8e-6, vref_share=0.9)
    assert dict(ipd.compute())["i_pd_ua"] == pytest.approx(0.8, rel=1e-3)


def test_sign_error_fails(write_dat):
    write_ipd(write_dat, 150e-6, 0.4e-6, sign=1.0)
    with pytest.raises(TraceError):
        ipd.compute()


def test_dead_dac_fails(write_dat):
    write_ipd(write_dat, 1e-6, 0.4e-6)
    with pytest.raises(TraceError):
        ipd.compute()


def test_missing_fails(rundir):
    with pytest.raises(TraceError):
        ipd.compute()
