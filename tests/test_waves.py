# ----------------------------------------------------------------------
# test_waves.py   wrdata reader and window average
# ----------------------------------------------------------------------

import pathlib

import numpy as np
import pytest

from kiebitz.waves import WaveError, read_wrdata, window_mean

CASES = pathlib.Path(__file__).parent / "cases"


def test_ngspice_file():
    names = ["V(VDD)", "v(xlane.mid)", "i(vdd)"]
    t, vectors = read_wrdata(CASES / "waves_rc.txt", names)
    assert list(vectors) == names
    assert t.size == 69
    assert t[0] == 0 and t[-1] == pytest.approx(2e-9)

    # source ramp from 10 ps to 20 ps, then 1 V
    vdd = vectors["V(VDD)"]
    assert np.interp(15e-12, t, vdd) == pytest.approx(0.5)
    assert np.all(vdd[t >= 20e-12] == 1.0)

    # the source feeds R1 (1 kOhm), so its branch current is -(vdd - mid) / R1
    current = -(vdd - vectors["v(xlane.mid)"]) / 1e3
    assert np.allclose(vectors["i(vdd)"], current, rtol=0, atol=1e-9)
    assert vectors["i(vdd)"][-1] < -3e-4


def test_single_name():
    t, vectors = read_wrdata(CASES / "waves_rc.txt", "v(outn)")
    assert list(vectors) == ["v(outn)"]
    assert vectors["v(outn)"][-1] == pytest.approx(0.189001346)


@pytest.mark.parametrize("case, message", [
    ("waves_missing.txt", "cannot read"),
    ("waves_empty.txt", "empty"),
    ("waves_short_row.txt", r":3: 2 values, the header has 3"),
    ("waves_not_number.txt", r":3: not a number"),
    ("waves_time_back.txt", r":4: time does not increase"),
    ("waves_no_header.txt", "wr_vecnames"),
    ("waves_two_scales.txt", "wr_singlescale"),
])
def test_garbled_file(case, message):
    with pytest.raises(WaveError, match=message):
        read_wrdata(CASES / case, ["v(out)"])


def test_missing_name():
    with pytest.raises(WaveError, match=r"no vector v\(xlane\.outp\)"):
        read_wrdata(CASES / "waves_rc.txt", ["v(outn)", "v(xlane.outp)"])


def test_window_mean():
    t = np.linspace(0, 10e-9, 11)
    v = 2.0 * t / 10e-9
    assert window_mean(t, v, 2.5e-9, 7.5e-9) == pytest.approx(1.0)
    assert window_mean(t, v, 0, 2e-9) == pytest.approx(0.2)
    assert window_mean([0, 1e-9, 2e-9], [0, 1, 0], 0.5e-9, 1.5e-9) == pytest.approx(0.75)
    with pytest.raises(WaveError, match="empty window"):
        window_mean(t, v, 3e-9, 3e-9)
    with pytest.raises(WaveError, match="outside"):
        window_mean(t, v, 5e-9, 11e-9)
