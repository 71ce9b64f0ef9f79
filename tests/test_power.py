import numpy as np
import pytest

from dapsel.power import average_power
from dapsel.waves import RecordError


def test_known_power():
    time = np.linspace(0, 2e-6, 101)
    vdd = np.full_like(time, 1.8)
    # 100 uA drawn from vdd (branch current negative) plus 10 uA of reference
    supply = np.full_like(time, -100e-6)
    reference = np.full_like(time, 10e-6)
    assert average_power(time, vdd, supply, reference, 0, 2e-6) == pytest.approx(1.8 * 110e-6, rel=1e-6)


def test_average_over_a_pulse():
    time = np.array([0, 0.5e-6, 0.5e-6 + 1e-12, 1e-6])
    vdd = np.full(4, 2.0)
    supply = np.array([-200e-6, -200e-6, 0.0, 0.0])
    reference = np.zeros(4)
    assert average_power(time, vdd, supply, reference, 0, 1e-6) == pytest.approx(200e-6, rel=1e-3)


def test_window_outside_record_fails():
    time = np.linspace(0, 1e-6, 11)
    flat = np.ones_like(time)
    with pytest.raises(RecordError):
        average_power(time, flat, flat, flat, 0, 2e-6)
