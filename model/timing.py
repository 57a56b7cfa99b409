import numpy as np

# 1e-12 with 1 ps rms random jitter, as the timing margin row states it
Q_1E12 = 7.03
JITTER_RMS = 1e-12


def placement(instants, reference, ui):
    return ((np.asarray(instants, dtype=float) - reference) / ui + 0.5) % 1.0 - 0.5


def sampling_margin(instants, left, right, ui):
    """Smallest distance from a sampling edge to the nearer boundary of the eye [left, right], in UI."""
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise ValueError("no sampling edge to measure a margin from")
    if right <= left:
        return -np.inf
    half = (right - left) / 2
    offset = placement(instants, (left + right) / 2, ui) * ui
    return float(np.min(half - np.abs(offset))) / ui


def timing_margin(margin_ui, ui, aperture=0.0, jitter_rms=JITTER_RMS, q=Q_1E12):
    # each side loses the whole aperture and Q sigma of random jitter
    return margin_ui - aperture / ui - q * jitter_rms / ui
