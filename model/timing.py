import math

import numpy as np

# 1e-12 with 1 ps rms random jitter, as the timing margin row states it
Q_1E12 = 7.03
JITTER_RMS = 1e-12


def placement(instants, reference, ui):
    return ((np.asarray(instants, dtype=float) - reference) / ui + 0.5) % 1.0 - 0.5


def eye_centre(left, right):
    """Middle of the eye between its boundaries, the point that the sampling margin is taken about."""
    if not (math.isfinite(left) and math.isfinite(right)) or right <= left:
        raise ValueError(f"the eye from {left!r} to {right!r} s is shut, so it has no centre")
    return (left + right) / 2


def mean_instant(instants, reference, ui):
    """Mean of the sampling edges in UI from reference, modulo UI. Each edge is unwrapped about the
    edges' circular mean first, so edges on either side of half a UI average to where they sit."""
    phases = placement(instants, reference, ui)
    if phases.size == 0:
        raise ValueError("no sampling edge to take an instant from")
    if not np.all(np.isfinite(phases)):
        raise ValueError("a sampling edge is not a finite time")
    resultant = np.mean(np.exp(2j * np.pi * phases))
    if abs(resultant) < 1e-6:
        raise ValueError("the sampling edges spread evenly over the UI, so they have no mean instant")
    middle = np.angle(resultant) / (2 * np.pi)
    mean = middle + np.mean((phases - middle + 0.5) % 1.0 - 0.5)
    return float((mean + 0.5) % 1.0 - 0.5)


def distance(first, second, ui):
    """Distance between two instants in UI, modulo UI."""
    if not (math.isfinite(first) and math.isfinite(second)):
        return math.inf
    return float(abs(((first - second) / ui + 0.5) % 1.0 - 0.5))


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
