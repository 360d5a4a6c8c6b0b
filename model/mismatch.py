"""Gain spread and column fixed-pattern noise."""

import numpy as np


def relative_sigma(samples):
    """Standard deviation of samples over their mean."""
    samples = np.asarray(samples, dtype=float)
    if len(samples) < 3 or not np.all(np.isfinite(samples)):
        raise ValueError("a spread needs three or more finite samples")
    mean = samples.mean()
    if mean == 0:
        raise ValueError("samples average to zero")
    return float(samples.std(ddof=1) / abs(mean))


def gain_sigma(*relative):
    """Relative spread of a product of independent factors."""
    return float(np.sqrt(sum(value**2 for value in relative)))


def column_gains(gain, sigma, columns=256, seed=1):
    """Gains of a row of columns, each drawn once with a fixed seed."""
    generator = np.random.default_rng(seed)
    return gain * (1 + sigma * generator.standard_normal(columns))


def column_fpn(gains, signal):
    """Column outputs for one FD signal and their spread (rms, in volts)."""
    outputs = np.asarray(gains) * signal
    return outputs, float(outputs.std(ddof=1))
