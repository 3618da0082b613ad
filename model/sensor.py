"""The sensor from diode to code, and the host's reading of it after the two-point trim."""

from dataclasses import dataclass, replace

import numpy as np

from model import dac as dac_model
from model import decay, diode, host

T1_S = 1e-6
T2_S = 8e-6
SWEEP_C = np.arange(-40.0, 126.0, 1.0)
OFFSET_3SIGMA_V = 3e-3  # the comparator's offset budget


@dataclass(frozen=True)
class Sensor:
    diode_a: diode.Diode
    diode_b: diode.Diode
    cap_a: object  # C(V) of cap_a while it decays
    cap_b: object
    dac: dac_model.Dac
    v_start: float
    t1: float = T1_S
    t2: float = T2_S
    stop_c: tuple = ()  # temperatures of the measured stop steps
    stop_a: tuple = ()  # step of V_A when core A's base lifts (V)
    stop_b: tuple = ()

    def with_changes(self, **changes):
        return replace(self, **changes)


def decayed_voltages(sensor, temp_c):
    """V_A at t1 on core A and V_B at t2 on core B, before the bases lift."""
    v_a = decay.decay(lambda v: diode.emitter_current(sensor.diode_a, v, temp_c), sensor.cap_a,
                      sensor.v_start, [sensor.t1])[0]
    v_b = decay.decay(lambda v: diode.emitter_current(sensor.diode_b, v, temp_c), sensor.cap_b,
                      sensor.v_start, [sensor.t2])[0]
    return float(v_a), float(v_b)


def held_voltages(sensor, temp_c):
    """The decayed voltages with the step that each stop adds."""
    v_a, v_b = decayed_voltages(sensor, temp_c)
    if sensor.stop_c:
        v_a += float(np.interp(temp_c, sensor.stop_c, sensor.stop_a))
        v_b += float(np.interp(temp_c, sensor.stop_c, sensor.stop_b))
    return v_a, v_b


def conversion(sensor, temp_c, offset_v=0.0, range_bit=None):
    """Code, range, code with its remainder, and X/(1-X) from the held voltages."""
    v_a, v_b = held_voltages(sensor, temp_c)
    code, window, continuous = dac_model.search(sensor.dac, v_a, v_b, offset_v, range_bit)
    return {"code": code, "range": window, "continuous": continuous, "full": host.full_code(code, window),
            "continuous_full": continuous + host.STEP_LSB * window, "v_a": v_a, "v_b": v_b,
            "ratio": dac_model.target_ratio(v_a, v_b)}


def sweep(sensor, temps_c, offset_v=0.0):
    return [conversion(sensor, t, offset_v) for t in temps_c]


# READING AFTER THE TRIM

def trimmed_errors_from_ratio(temps_c, ratios, alpha, points=host.TRIM_POINTS_C):
    """Reading minus temperature when the host sees X/(1-X) itself, without quantisation."""
    temps_c = np.asarray(temps_c, dtype=float)
    mu = host.mu_from_ratio(np.asarray(ratios, dtype=float), alpha)
    trim = [int(np.flatnonzero(temps_c == p)[0]) for p in points]
    gain = (points[1] - points[0]) / (mu[trim[1]] - mu[trim[0]])
    offset = points[0] - gain * mu[trim[0]]
    return gain * mu + offset - temps_c


def trimmed_readings(temps_c, fulls, alpha=host.ALPHA):
    """Readings of combined codes (real-valued codes allowed) after the host's two-point trim."""
    gain, offset = host.two_point_trim(list(fulls), list(temps_c), alpha=alpha)
    return np.array([host.temperature(f, gain, offset, alpha) for f in fulls])


def worst(values):
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite value to take the worst of")
    return float(np.max(np.abs(values)))


def best_alpha(temps_c, ratios, low=6.0, high=18.0, step=0.01):
    """The linearisation constant with the smallest worst trimmed error, and that error."""
    candidates = np.arange(low, high + step / 2, step)
    errors = [worst(trimmed_errors_from_ratio(temps_c, ratios, a)) for a in candidates]
    best = int(np.argmin(errors))
    if best in (0, len(candidates) - 1):
        raise ValueError(f"the best linearisation constant lies at the search's edge ({candidates[best]:.2f})")
    return float(candidates[best]), float(errors[best])


# HOST MAPPING

def host_line(sensor, temps_c=SWEEP_C):
    """STEP, OFFSET and LSB of the host mapping X/(1-X) = (code + STEP range + OFFSET) LSB.

    One least-squares fit over the sweep, with the code's remainder kept, so the step is the one
    that joins the two windows best where the sweep uses them.
    """
    results = sweep(sensor, temps_c)
    design = np.array([[r["continuous"], r["range"], 1.0] for r in results])
    ratios = np.array([r["ratio"] for r in results])
    (lsb, step, offset), *_ = np.linalg.lstsq(design, ratios, rcond=None)
    return {"step_lsb": float(step / lsb), "offset_lsb": float(offset / lsb), "lsb_per_ca": float(lsb)}


# WINDOW

def window_margins(sensor, cold_c=-40.0, hot_c=125.0, offset_v=OFFSET_3SIGMA_V):
    """Codes left below the cold end in the low window and above the hot end in the high window.

    The offset is applied in the direction that eats each margin, so a positive offset lowers
    the cold code and a negative one raises the hot code.
    """
    cold = conversion(sensor, cold_c, offset_v, range_bit=0)
    hot = conversion(sensor, hot_c, -offset_v, range_bit=1)
    return cold["continuous"], dac_model.FULL_SCALE - hot["continuous"]


# SENSITIVITY

def sensitivity(sensor, temp_c, delta_c=5.0):
    """Change per kelvin of the comparator input at a fixed code: (1 - X) dV_A/dT - dV_B/dT."""
    cold = held_voltages(sensor, temp_c - delta_c)
    hot = held_voltages(sensor, temp_c + delta_c)
    v_a, v_b = held_voltages(sensor, temp_c)
    x = (v_a - v_b) / v_a
    return abs((1 - x) * (hot[0] - cold[0]) - (hot[1] - cold[1])) / (2 * delta_c)


def offset_sigma_c(sensor, offset_v, temps_c=np.arange(-40.0, 126.0, 5.0)):
    """Worst change of the trimmed reading from a fixed comparator offset."""
    def readings(offset):
        fulls = [r["continuous_full"] for r in sweep(sensor, temps_c, offset)]
        return trimmed_readings(temps_c, fulls)
    return worst(readings(offset_v) - readings(0.0))
