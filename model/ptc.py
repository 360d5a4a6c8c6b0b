"""Photo-transfer curve of the CDS chain."""

import numpy as np

from model import linearity, noise


def photo_transfer(signal, fd_reset, fd, amp, col, weight, pga_gain, read_noise_fd, c_fd):
    """Output, its local gain, and the temporal noise at the output, for FD signals.

    The temporal noise is the read noise and the photon shot noise of the
    signal charge on C_FD, both at FD, times the local slope of the transfer.
    """
    signal = np.asarray(signal, dtype=float)
    output = linearity.cds_output(signal, fd_reset, fd, amp, col, weight, pga_gain)
    slope = np.gradient(output, signal)
    at_fd = np.sqrt(read_noise_fd**2 + noise.shot_noise(signal, c_fd) ** 2)
    return output, slope, slope * at_fd
