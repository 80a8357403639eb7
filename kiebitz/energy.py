# ----------------------------------------------------------------------
# energy.py   Energy per bit drawn from the supply
# ----------------------------------------------------------------------

from kiebitz.waves import WaveError, window_mean


class EnergyError(Exception):
    pass


def energy_per_bit(t, drawn_current, vdd, t0, t1, bit_rate):
    """Mean supply power over [t0, t1] divided by the bit rate, in pJ/bit.

    drawn_current is positive when the circuit draws from the supply. ngspice
    gives a source feeding the circuit a negative branch current, so pass
    -i(vdd). vdd is the supply voltage in volts.
    """
    if not vdd > 0:
        raise EnergyError(f"vdd must be positive, got {vdd!r}")
    if not bit_rate > 0:
        raise EnergyError(f"bit rate must be positive, got {bit_rate!r}")
    try:
        current = window_mean(t, drawn_current, t0, t1)
    except WaveError as error:
        raise EnergyError(str(error)) from error

    # A negative mean almost always means i(vdd) was passed without its sign
    # changed, so it is refused rather than reported as a negative energy.
    if current < 0:
        raise EnergyError(f"mean drawn current is {current:.6g} A, negative (pass -i(vdd))")
    power = vdd * current
    return power / bit_rate * 1e12
