"""Emitter current of the sensing pnp, its temperature laws and their fit to DC sweeps."""

import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_C = 273.15
REFERENCE_C = 30.0  # the kit's tref for the pnp_05v5 models

# CURRENT RANGE OF THE FIT
# The decays run from about 1 uA down to 40 nA. Below 1 nA the sweep carries gmin, and above
# 20 uA the device's emitter resistance and high injection bend the curve.
FIT_MIN_A = 1e-8
FIT_MAX_A = 1.5e-6


class SweepError(ValueError):
    pass


@dataclass(frozen=True)
class Diode:
    saturation: float  # IS at the reference temperature (A)
    ideality: float  # N
    recombination: float  # ISE at the reference temperature (A)
    recombination_ideality: float  # NE
    gap: float  # EG (eV)
    xti: float  # temperature exponent of IS
    xtb: float  # temperature exponent of the current gain, which ISE carries
    reference_c: float = REFERENCE_C

    def scaled(self, saturation=1.0, xti=1.0):
        return replace(self, saturation=self.saturation * saturation, xti=self.xti * xti)


# The kit's own values start the fit: IS with the base current at a gain of 16.6, and ISE.
KIT_START = Diode(7.6e-18, 1.0, 7.7e-16, 1.64, 1.125, 5.0, 1.69)


def thermal_voltage(temp_c):
    return BOLTZMANN * (np.asarray(temp_c, dtype=float) + ZERO_C) / CHARGE


def temperature_ratio(diode, temp_c):
    return (np.asarray(temp_c, dtype=float) + ZERO_C) / (diode.reference_c + ZERO_C)


def saturation_current(diode, temp_c):
    """IS(T) = IS (T/Tr)^XTI exp(EG (T/Tr - 1)/Vt)."""
    ratio = temperature_ratio(diode, temp_c)
    return diode.saturation * ratio ** diode.xti * np.exp(diode.gap * (ratio - 1.0) / thermal_voltage(temp_c))


def recombination_current(diode, temp_c):
    """ISE(T) = ISE (T/Tr)^(XTI/NE - XTB) exp(EG (T/Tr - 1)/(NE Vt))."""
    ratio = temperature_ratio(diode, temp_c)
    exponent = diode.xti / diode.recombination_ideality - diode.xtb
    return diode.recombination * ratio ** exponent * np.exp(
        diode.gap * (ratio - 1.0) / (diode.recombination_ideality * thermal_voltage(temp_c)))


def emitter_current(diode, voltage, temp_c):
    """I(V,T) = IS(T)(exp(V/(N Vt)) - 1) + ISE(T)(exp(V/(NE Vt)) - 1)."""
    vt = thermal_voltage(temp_c)
    voltage = np.asarray(voltage, dtype=float)
    diffusion = saturation_current(diode, temp_c) * np.expm1(voltage / (diode.ideality * vt))
    recombination = recombination_current(diode, temp_c) * np.expm1(voltage / (diode.recombination_ideality * vt))
    return diffusion + recombination


# SWEEP FILES

def read_sweep(path):
    """Emitter voltage and current from one ngspice wrdata file of a DC sweep."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"no sweep file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise SweepError(f"{path} holds no sweep")
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError:
        raise SweepError(f"{path} has a line that is not two numbers") from None
    if rows.ndim != 2 or rows.shape[1] != 2 or not np.all(np.isfinite(rows)):
        raise SweepError(f"{path} has a line that is not two numbers")
    voltage, current = rows[:, 0], rows[:, 1]
    if np.any(np.diff(voltage) <= 0):
        raise SweepError(f"{path}: the sweep voltage does not rise")
    return voltage, current


def fit_points(sweeps):
    """Voltage, temperature and current of every point inside the fit's current range."""
    voltages, temps, currents = [], [], []
    for temp_c, (voltage, current) in sorted(sweeps.items()):
        inside = (current >= FIT_MIN_A) & (current <= FIT_MAX_A)
        if np.count_nonzero(inside) < 10:
            raise SweepError(f"the sweep at {temp_c} C has under ten points from {FIT_MIN_A} to {FIT_MAX_A} A")
        voltages.append(voltage[inside])
        temps.append(np.full(np.count_nonzero(inside), float(temp_c)))
        currents.append(current[inside])
    if len(voltages) < 4:
        raise SweepError("the fit needs sweeps at four temperatures at least")
    return np.concatenate(voltages), np.concatenate(temps), np.concatenate(currents)


# FIT
# Levenberg-Marquardt on the log of the current, in parameters of similar scale: the logs of
# IS and ISE, both idealities, EG, XTI and XTB.

def _pack(diode):
    return np.array([math.log(diode.saturation), diode.ideality, math.log(diode.recombination),
                     diode.recombination_ideality, diode.gap, diode.xti, diode.xtb])


def _unpack(values, reference_c):
    return Diode(math.exp(values[0]), values[1], math.exp(values[2]), values[3], values[4], values[5], values[6],
                 reference_c)


def fit(sweeps, start=None, iterations=200):
    """Diode parameters from sweeps {temperature in C: (voltage, current)}; also the worst relative error."""
    voltage, temp_c, current = fit_points(sweeps)
    start = start or KIT_START
    values = _pack(start)
    target = np.log(current)

    def residual(values):
        model = emitter_current(_unpack(values, start.reference_c), voltage, temp_c)
        if np.any(model <= 0) or not np.all(np.isfinite(model)):
            return None
        return np.log(model) - target

    error = residual(values)
    if error is None:
        raise SweepError("the fit's start gives no current")
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((error.size, values.size))
        for column in range(values.size):
            step = 1e-6 * max(1.0, abs(values[column]))
            shifted = values.copy()
            shifted[column] += step
            moved = residual(shifted)
            if moved is None:
                raise SweepError("the fit left the range where the model gives a current")
            jacobian[:, column] = (moved - error) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            change = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
            trial = residual(values + change)
            if trial is not None and trial @ trial < error @ error:
                values, error = values + change, trial
                damping = max(damping / 10, 1e-12)
                break
            damping *= 10
            if damping > 1e12:
                break
        if damping > 1e12 or np.max(np.abs(change)) < 1e-12:
            break
    diode = _unpack(values, start.reference_c)
    worst = float(np.max(np.abs(np.expm1(error))))
    return diode, worst
