"""Mismatch of the pnps and the MIM groups, as a sigma of the trimmed reading."""

import numpy as np

from model import sensor as sensor_model

PNP_IS_SIGMA = 0.13 * 1.662e-2  # W3p40L3p40 at mult 1, carried into XTI by the kit
SWEEP_C = np.arange(-40.0, 126.0, 5.0)


def reading_errors(sensor, temps_c=SWEEP_C):
    """Trimmed error of the real-valued code, so that a small change is not lost in a code step."""
    results = sensor_model.sweep(sensor, temps_c)
    fulls = [r["continuous_full"] for r in results]
    return sensor_model.trimmed_readings(temps_c, fulls) - temps_c


def perturbations(sensor, groups):
    """One sensor for each 1 sigma mismatch, by name.

    groups holds, for the MIM groups, their relative sigma and their share: of the total node
    capacitance for the cores (core_a, core_b), and of C_A for the DAC (offset, step, bit0 to bit9).
    """
    varied = {
        "pnp_a": sensor.with_changes(diode_a=sensor.diode_a.scaled(1 + PNP_IS_SIGMA, 1 + PNP_IS_SIGMA)),
        "pnp_b": sensor.with_changes(diode_b=sensor.diode_b.scaled(1 + PNP_IS_SIGMA, 1 + PNP_IS_SIGMA)),
    }
    for core in ("a", "b"):
        sigma, share = groups[f"core_{core}"]
        scale = 1 + sigma * share
        curve = getattr(sensor, f"cap_{core}")
        changes = {f"cap_{core}": (lambda c, s: lambda v: s * c(v))(curve, scale)}
        if core == "a":
            changes["dac"] = sensor.dac.scaled(all_by=1 / scale)
        varied[f"mim_core_{core}"] = sensor.with_changes(**changes)
    sigma, share = groups["offset"]
    varied["mim_offset"] = sensor.with_changes(dac=sensor.dac.scaled(base=sigma * share))
    sigma, share = groups["step"]
    varied["mim_step"] = sensor.with_changes(dac=sensor.dac.scaled(step=sigma * share))
    for bit in range(10):
        sigma, share = groups[f"bit{bit}"]
        weights = np.zeros(10)
        weights[bit] = sigma * share
        varied[f"mim_bit{bit}"] = sensor.with_changes(dac=sensor.dac.scaled(weights=weights))
    return varied


def sigma_c(sensor, groups, temps_c=SWEEP_C):
    """Worst over temperature of the root sum of squares of every 1 sigma change; and each part's worst."""
    nominal = reading_errors(sensor, temps_c)
    changes = {name: reading_errors(varied, temps_c) - nominal
               for name, varied in perturbations(sensor, groups).items()}
    total = np.sqrt(sum(change ** 2 for change in changes.values()))
    return float(np.max(total)), {name: float(np.max(np.abs(c))) for name, c in changes.items()}
