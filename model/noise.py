"""Read noise at FD of the charge-sharing CDS."""

import numpy as np
from scipy.constants import Boltzmann, elementary_charge, zero_Celsius


def kelvin(temp_c):
    return temp_c + zero_Celsius


def ktc(c, temp_c):
    """Variance of kT/C noise sampled on c, in V^2."""
    if c <= 0:
        raise ValueError("capacitance must be positive")
    return Boltzmann * kelvin(temp_c) / c


def equation4(c_s, c_r, temp_c):
    """Variance that the kT/C of C_R and C_S leaves after the share and the CDS.

    This is equation 4 of "A high speed 1000 fps CMOS image sensor with low
    noise global shutter pixels", section 3.
    """
    kt = Boltzmann * kelvin(temp_c)
    total = c_r + c_s
    return kt * c_s**2 / (c_r * total**2) + kt * c_s / total**2


def shared_variance(var_r, var_s, c_s, c_r):
    """Equation 4 for any two sampled variances: each keeps (C_S/(C_R + C_S))^2 of its power.

    The C_R sample appears in full in V_CR and in part in V_CS+CR, and the CDS
    keeps the difference, so both samples end up with the same weight.
    """
    weight = c_s / (c_s + c_r)
    return weight**2 * (var_r + var_s)


def equation6_electrons(c_fd, c, a, temp_c):
    """FD-referred noise electrons of equal hold capacitors C (equation 6)."""
    return c_fd / elementary_charge * np.sqrt(2 * Boltzmann * kelvin(temp_c) / (a**2 * c))


def read_noise(sampled_r, sampled_s, pga_reset, amplify, c_s, c_r, a_ss, g_ss, pga_gain):
    """FD-referred rms terms and their root sum of squares, in volts.

    sampled_r and sampled_s are the rms noise frozen on C_R and C_S, pga_reset
    the rms noise frozen on C1 when S3 opens, and amplify the rms noise at VOUT
    in the amplify phase. Each is referred to FD by the small-signal gain up to
    its own node.
    """
    for value in (sampled_r, sampled_s, pga_reset, amplify):
        if not np.isfinite(value) or value < 0:
            raise ValueError(f"noise term {value} is not a positive number")
    weight = c_s / (c_s + c_r)
    to_share = a_ss * weight
    terms = {
        "pixel": np.sqrt(shared_variance(sampled_r**2, sampled_s**2, c_s, c_r)) / to_share,
        "pga_reset": pga_reset / (to_share * g_ss),
        "amplify": amplify / (to_share * g_ss * pga_gain),
    }
    terms["total"] = float(np.sqrt(sum(value**2 for value in terms.values())))
    return terms


def shot_noise(signal, c_fd):
    """rms photon shot noise at FD for a signal of signal volts on c_fd."""
    signal = np.clip(np.asarray(signal, dtype=float), 0, None)
    return np.sqrt(elementary_charge * signal / c_fd)
