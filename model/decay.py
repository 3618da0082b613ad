"""Decay of a precharged sampling capacitor through its diode: C(V) dV/dt = -I(V)."""

import numpy as np

LOWEST_V = 0.2
STEP_V = 50e-6


def capacitance_curve(levels_v, farads):
    """C(V) interpolated between measured levels and held constant beyond them."""
    levels_v = np.asarray(levels_v, dtype=float)
    farads = np.asarray(farads, dtype=float)
    if levels_v.size < 1 or levels_v.size != farads.size or np.any(np.diff(levels_v) <= 0):
        raise ValueError("capacitance levels must rise and match their values")
    if np.any(farads <= 0):
        raise ValueError("a capacitance is not positive")
    return lambda voltage: np.interp(voltage, levels_v, farads)


def decay(current, capacitance, v_start, times_s):
    """Voltages at the given times after the decay starts from v_start.

    The time to fall from v_start to V is the integral of C/I from V up to v_start, taken on a
    fine voltage grid, so a current that spans decades costs no step control.
    """
    times_s = np.asarray(times_s, dtype=float)
    voltage = np.arange(v_start, LOWEST_V, -STEP_V)
    rate = capacitance(voltage) / current(voltage)
    if np.any(rate <= 0) or not np.all(np.isfinite(rate)):
        raise ValueError("the diode current must be positive over the decay")
    elapsed = np.concatenate([[0.0], np.cumsum(0.5 * (rate[1:] + rate[:-1]) * STEP_V)])
    if np.any(times_s > elapsed[-1]) or np.any(times_s < 0):
        raise ValueError(f"a decay time lies beyond the {elapsed[-1]:.3g} s the grid reaches")
    return np.interp(times_s, elapsed, voltage)


def exponential_decay(v_start, times_s, saturation, emission, capacitance):
    """Closed form for I = I0 exp(V/(n Vt)): V(t) = V0 - n Vt ln(1 + t I0 exp(V0/(n Vt))/(C n Vt))."""
    times_s = np.asarray(times_s, dtype=float)
    return v_start - emission * np.log1p(times_s * saturation * np.exp(v_start / emission) / (capacitance * emission))
