"""CDS transfer and its deviation from a straight line."""

import numpy as np
from scipy.interpolate import PchipInterpolator

from golden_column.linear import deviation_pct


def curve(x, y):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    order = np.argsort(x)
    x, y = x[order], y[order]
    if len(x) < 3 or np.any(np.diff(x) <= 0):
        raise ValueError("a transfer needs three or more distinct, monotonic levels")
    return PchipInterpolator(x, y, extrapolate=False)


def cds_output(signal, fd_reset, fd, amp, col, weight, pga_gain):
    """Output step of the CDS chain for FD signals below the reset level.

    The amplifier's DC transfer amp(fd) gives V_CR at the reset level and V_CS
    at the signal level. The share moves C_R by weight times their difference,
    and the PGA amplifies the column's move, col(V_CS+CR) - col(V_CR).
    """
    signal = np.asarray(signal, dtype=float)
    fd, amp, col = (np.asarray(values, dtype=float) for values in (fd, amp, col))
    amplifier = curve(fd, amp)

    # keep the follower's curve to the frame's own levels, where the
    # amplifier output still rises monotonically
    window = (fd >= fd_reset - signal.max() - 0.01) & (fd <= fd_reset + 0.01)
    follower = curve(amp[window], col[window])
    held_reset = amplifier(fd_reset)
    held_signal = amplifier(fd_reset - signal)
    shared = held_reset + weight * (held_signal - held_reset)
    output = pga_gain * (follower(shared) - follower(held_reset))
    if not np.all(np.isfinite(output)):
        raise ValueError("the signal runs outside the swept transfer")
    return output


def swing_deviation_pct(fd_reset, fd, amp, col, weight, pga_gain, swing=0.2, points=41):
    signal = np.linspace(0, swing, points)
    return deviation_pct(signal, cds_output(signal, fd_reset, fd, amp, col, weight, pga_gain))
