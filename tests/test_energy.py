# ----------------------------------------------------------------------
# test_energy.py   Energy per bit from the supply current
# ----------------------------------------------------------------------

import numpy as np
import pytest

from kiebitz.energy import EnergyError, energy_per_bit

BIT_RATE = 16e9


def test_constant_current():
    t = np.linspace(0, 20e-9, 201)
    current = np.full(t.size, 10e-3)
    # 0.7 V x 10 mA = 7 mW, over 16 Gb/s
    assert energy_per_bit(t, current, 0.7, 2e-9, 18e-9, BIT_RATE) == pytest.approx(0.4375)


def test_window_of_a_ramp():
    t = np.array([0.0, 10e-9, 20e-9])
    current = np.array([0.0, 20e-3, 0.0])
    # mean over [5 ns, 10 ns] is 15 mA, so 0.7 V x 15 mA / 16 Gb/s
    assert energy_per_bit(t, current, 0.7, 5e-9, 10e-9, BIT_RATE) == pytest.approx(0.65625)
    assert energy_per_bit(t, current, 0.7, 10e-9, 20e-9, BIT_RATE) == pytest.approx(0.4375)


def test_ngspice_sign_is_refused():
    t = np.linspace(0, 20e-9, 201)
    branch_current = np.full(t.size, -10e-3)
    with pytest.raises(EnergyError, match=r"negative \(pass -i\(vdd\)\)"):
        energy_per_bit(t, branch_current, 0.7, 2e-9, 18e-9, BIT_RATE)
    assert energy_per_bit(t, -branch_current, 0.7, 2e-9, 18e-9, BIT_RATE) == pytest.approx(0.4375)


@pytest.mark.parametrize("t0, t1, message", [
    (5e-9, 5e-9, "empty window"),
    (6e-9, 5e-9, "empty window"),
    (-1e-9, 5e-9, "outside"),
    (5e-9, 21e-9, "outside"),
])
def test_bad_window(t0, t1, message):
    t = np.linspace(0, 20e-9, 201)
    with pytest.raises(EnergyError, match=message):
        energy_per_bit(t, np.full(t.size, 1e-3), 0.7, t0, t1, BIT_RATE)


def test_bad_arguments():
    t = np.linspace(0, 20e-9, 201)
    with pytest.raises(EnergyError, match="bit rate"):
        energy_per_bit(t, np.full(t.size, 1e-3), 0.7, 0, 10e-9, 0)
    with pytest.raises(EnergyError, match="shape"):
        energy_per_bit(t, np.full(t.size - 1, 1e-3), 0.7, 0, 10e-9, BIT_RATE)
