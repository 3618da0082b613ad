"""Host arithmetic: from the macro's code and range bit to a temperature."""

# GENERATED CONSTANTS
STEP_LSB = 620  # C_off step, 310 units against the half-unit LSB
OFFSET_LSB = 329.3  # low window start: C_off and the dac_top parasitics
LSB_PER_CA = 1.1496e-4  # X/(1-X) per code
ALPHA = 11.7  # linearisation constant of mu = a X / (a X + 1)
# END OF GENERATED CONSTANTS
TRIM_POINTS_C = (0.0, 100.0)
FULL_SCALE = 1023


def full_code(code, range_bit):
    return code + STEP_LSB * range_bit


def ratio_from_code(full):
    """X/(1-X) from the combined code."""
    return (full + OFFSET_LSB) * LSB_PER_CA


def mu_from_code(full, alpha=ALPHA):
    ratio = ratio_from_code(full)
    x = ratio / (1.0 + ratio)
    return alpha * x / (alpha * x + 1.0)


def two_point_trim(full_codes, temps_c, points=TRIM_POINTS_C, alpha=ALPHA):
    """Gain and offset of T = A mu + B from the codes read at the two trim temperatures."""
    lookup = dict(zip(temps_c, full_codes))
    missing = [t for t in points if t not in lookup or lookup[t] is None]
    if missing:
        raise ValueError(f"no code at trim point(s) {missing}")
    mu0, mu1 = (mu_from_code(lookup[t], alpha) for t in points)
    if mu1 == mu0:
        raise ValueError("equal codes at both trim points")
    gain = (points[1] - points[0]) / (mu1 - mu0)
    offset = points[0] - gain * mu0
    return gain, offset


def temperature(full, gain, offset, alpha=ALPHA):
    return gain * mu_from_code(full, alpha) + offset
