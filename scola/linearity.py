"""Code error against a best-fit line"""

import numpy as np

BITS = 10
FULL_SCALE_V = 2.4
SLOPE_TOLERANCE = 0.10


def best_fit(levels_v, codes):
    """Fit code = slope * level + offset by least squares and return slope, offset and residuals."""
    levels_v = np.asarray(levels_v, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if levels_v.shape != codes.shape or levels_v.ndim != 1:
        raise ValueError("levels and codes must be two vectors of one length")
    if len(levels_v) < 3:
        raise ValueError("a best-fit line needs at least three levels")
    if not (np.all(np.isfinite(levels_v)) and np.all(np.isfinite(codes))):
        raise ValueError("levels and codes must be finite")
    if np.ptp(levels_v) == 0:
        raise ValueError("levels must not all be equal")
    if np.any(codes < 0) or np.any(codes > 2 ** BITS - 1) or np.any(codes != np.round(codes)):
        raise ValueError(f"codes must be whole numbers from 0 to {2 ** BITS - 1}")
    slope, offset = np.polyfit(levels_v, codes, 1)
    residuals = codes - (slope * levels_v + offset)
    return slope, offset, residuals


def code_error_lsb(levels_v, codes):
    """Largest distance of a code from the best-fit line, in LSB."""
    return float(np.max(np.abs(best_fit(levels_v, codes)[2])))


def check_slope(levels_v, codes):
    """Return the best-fit slope in codes per volt, or raise if it is negative or more than 10 % off ideal.

    A best-fit line hides a DAC at half gain or swapped inputs, because both still
    give straight codes.
    """
    slope = best_fit(levels_v, codes)[0]
    ideal = 2 ** BITS / FULL_SCALE_V
    if slope <= 0:
        raise ValueError(f"the codes fall as the input rises (slope {slope:.1f} codes/V), "
                         "so the inputs or the decisions are swapped")
    if abs(slope / ideal - 1) > SLOPE_TOLERANCE:
        raise ValueError(f"slope {slope:.1f} codes/V is more than {100 * SLOPE_TOLERANCE:.0f} % off "
                         f"the ideal {ideal:.1f} codes/V")
    return float(slope)


def gain_error_pct(levels_v, codes):
    """Best-fit slope against the ideal 1024 codes over the differential full scale, in percent."""
    slope = best_fit(levels_v, codes)[0]
    ideal = 2 ** BITS / FULL_SCALE_V
    return float((slope / ideal - 1) * 100)


def ideal_codes(levels_v):
    """Codes of an ideal converter with 512 at zero input."""
    levels_v = np.asarray(levels_v, dtype=float)
    codes = np.floor(levels_v / FULL_SCALE_V * 2 ** BITS) + 2 ** (BITS - 1)
    return np.clip(codes, 0, 2 ** BITS - 1)
