import numpy as np
import pytest

import settle
from common import TraceError


def test_edge_direction():
    t = np.arange(0, 10, 1.0)
    v = np.array([0, 0, 1, 1, 1, 0, 0, 0, 0, 0], dtype=float)
    assert settle.edge_time(t, v, True, 0.5) == pytest.approx(1.5)
    assert settle.edge_time(t, v, False, 0.5) == pytest.approx(4.5)
    with pytest.raises(TraceError):
        settle.edge_time(t, np.zeros(10), True, 0.5)


def test_exponential_known_answer():
    tau = 10e-9
    t = np.arange(0, 400e-9, 0.1e-9)
    v = 0.2 * (1 - np.exp(-t / tau))
    ts, final = settle.settle_time(t, v, 0.0, t[-1], 0.2 / 512)
    # 0.2 exp(-t/tau) = 0.2/512  ->  t = tau ln 512 = 62.4 ns
    assert ts == pytest.approx(tau * np.log(512), rel=0.01)
    assert final == pytest.approx(0.2, abs=1e-6)


def test_flat_trace_fails():
    t = np.arange(0, 100e-9, 1e-9)
    with pytest.raises(TraceError):
        settle.settle_time(t, np.full(len(t), 0.3), 0.0, t[-1], 1e-3)


def test_never_settling_trace_fails():
    t = np.arange(0, 100e-9, 0.1e-9)
    v = 0.2 * t / t[-1]      # still ramping at the end
    with pytest.raises(TraceError):
        settle.settle_time(t, v, 0.0, t[-1], 0.2 / 512)
