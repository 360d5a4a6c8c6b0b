"""FD-referred CDS gain of the pixel and the PGA."""

import numpy as np
from scipy.interpolate import PchipInterpolator


def secant(x, y, x_a, x_b):
    """Slope of the curve y(x) between x_a and x_b, interpolated on the sweep."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    order = np.argsort(x)
    x, y = x[order], y[order]
    if x_a == x_b:
        raise ValueError("a secant needs two different levels")
    if min(x_a, x_b) < x[0] or max(x_a, x_b) > x[-1]:
        raise ValueError(f"levels {x_a:.4f} and {x_b:.4f} lie outside the sweep {x[0]:.4f} to {x[-1]:.4f}")
    curve = PchipInterpolator(x, y)
    return float((curve(x_a) - curve(x_b)) / (x_a - x_b))


def sharing_ratio(c_s, c_r):
    """Weight of the C_S sample in the shared level, C_S/(C_S + C_R')."""
    if c_s <= 0 or c_r <= 0:
        raise ValueError("hold capacitances must be positive")
    return c_s / (c_s + c_r)


def ota_factor(a_ota, c1, c2, c_in):
    """Closed-loop gain of the PGA against its ideal C1/C2, for a finite OTA gain."""
    if a_ota <= 0 or c2 <= 0:
        raise ValueError("OTA gain and C2 must be positive")
    return 1 / (1 + (1 + (c1 + c_in) / c2) / a_ota)


def cds_gain(a, g_sf, c_s, c_r, c1, c2, c_in, a_ota):
    """FD to VOUT: A C_S/(C_S + C_R) of equation 4, times the follower and the PGA."""
    return sharing_ratio(c_s, c_r) * a * g_sf * (c1 / c2) * ota_factor(a_ota, c1, c2, c_in)


def error_pct(model, transistors):
    """Distance of the model's gain from the transistors', in percent of the latter."""
    if transistors == 0 or not np.isfinite(transistors) or not np.isfinite(model):
        raise ValueError("no transistor gain to compare with")
    return 100 * abs(model / transistors - 1)
