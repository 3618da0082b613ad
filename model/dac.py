"""Charge-sharing DAC: X/(1-X) at each code and range, and the SAR search against V_B."""

from dataclasses import dataclass, replace

import numpy as np

BITS = 10
FULL_SCALE = (1 << BITS) - 1
RANGE_TRIAL = 207  # code of the range comparison, in the high window


@dataclass(frozen=True)
class Dac:
    """Measured ratios C_top/C_A at a few shared voltages, interpolated between them.

    base is code 0 of the low window (C_off and every parasitic on dac_top), weights[i] is what
    bit i adds, and step is what the high C_off value adds.
    """
    levels_v: tuple
    base: tuple
    weights: tuple  # one tuple of ten bit weights for each level
    step: tuple

    def at(self, level_v):
        """Base, bit weights and step at one shared voltage."""
        levels = np.asarray(self.levels_v)
        base = float(np.interp(level_v, levels, self.base))
        weights = np.array([np.interp(level_v, levels, column) for column in np.asarray(self.weights).T])
        step = float(np.interp(level_v, levels, self.step))
        return base, weights, step

    def ratio(self, code, range_bit, level_v):
        base, weights, step = self.at(level_v)
        bits = np.array([(code >> i) & 1 for i in range(BITS)])
        return base + float(bits @ weights) + step * range_bit

    def lsb(self, level_v):
        """Mean ratio per code over the window."""
        _, weights, _ = self.at(level_v)
        return float(weights.sum()) / FULL_SCALE

    def scaled(self, base=0.0, weights=None, step=0.0, all_by=1.0):
        """A copy with ratios added to the base, bits and step, then every ratio scaled."""
        weights = np.zeros(BITS) if weights is None else np.asarray(weights)
        return replace(
            self,
            base=tuple(all_by * (b + base) for b in self.base),
            weights=tuple(tuple(all_by * (np.asarray(row) + weights)) for row in self.weights),
            step=tuple(all_by * (s + step) for s in self.step))


def target_ratio(v_a, v_b, offset_v=0.0):
    """X/(1-X) at which the shared core A meets V_B plus the comparator's offset."""
    return v_a / (v_b + offset_v) - 1.0


def search(dac, v_a, v_b, offset_v=0.0, range_bit=None):
    """Code and range as the SAR finds them, and the code with its fractional remainder.

    Each comparison keeps a trial bit while the shared voltage stays above V_B, that is while the
    trial's ratio is below the target. The range comparison is skipped when range_bit is given.
    """
    target = target_ratio(v_a, v_b, offset_v)

    def above(code, window):
        return dac.ratio(code, window, v_b) < target

    if range_bit is None:
        range_bit = int(above(RANGE_TRIAL, 1))
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if above(trial, range_bit):
            code = trial
    remainder = (target - dac.ratio(code, range_bit, v_b)) / dac.lsb(v_b)
    return code, range_bit, code + remainder
