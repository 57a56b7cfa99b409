import numpy as np

from channel import tx

PATTERN = np.array(tx.levels(tx.prbs7(127)), dtype=float)
SAMPLER_NEED = 0.013


def cursor_range(pulse, ui, delays):
    # k is the distance in bits from the sampled bit back to the contributing one, so k > 0 is
    # a post-cursor
    first = int(np.floor((pulse.t0 - np.max(delays)) / ui))
    last = int(np.ceil((pulse.end - np.min(delays)) / ui))
    return range(first, last + 1)


def superpose(pulse, ui, symbols, times):
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        return np.zeros_like(times)
    first = max(0, int(np.ceil((times.min() - pulse.end) / ui)))
    last = min(len(symbols) - 1, int(np.floor((times.max() - pulse.t0) / ui)))
    if last < first:
        return np.zeros_like(times)
    weights = np.asarray(symbols[first:last + 1], dtype=float)
    offsets = times[..., None] - ui * np.arange(first, last + 1)
    return pulse.at(offsets) @ weights


def ctle_output(figures, symbols, times):
    return figures.ctle_baseline + superpose(figures.pulse, figures.ui, symbols, times)


def bit_values(pulse, ui, symbols, bits, delays, periodic=False):
    """Signal of each bit in bits at each delay after its start, above the idle baseline."""
    symbols = np.asarray(symbols, dtype=float)
    bits = np.asarray(bits)
    delays = np.asarray(delays, dtype=float)
    values = np.zeros((bits.size, delays.size))
    for k in cursor_range(pulse, ui, delays):
        source = bits - k
        if periodic:
            weight = symbols[source % symbols.size]
        else:
            inside = (source >= 0) & (source < symbols.size)
            weight = np.where(inside, symbols[np.clip(source, 0, symbols.size - 1)], 0.0)
        values += weight[:, None] * pulse.at(delays + k * ui)[None, :]
    return values


def eye_span(delays, opening, limit):
    best = int(np.argmax(opening))
    height = float(opening[best])
    if height <= limit:
        return {"height": height, "delay": float(delays[best]), "left": float(delays[best]),
                "right": float(delays[best]), "open": False}

    # edges of the open run around the best delay, interpolated between grid points
    shut = np.flatnonzero(opening <= limit)
    before = shut[shut < best]
    after = shut[shut > best]
    if before.size == 0 or after.size == 0:
        raise ValueError("the eye is still open at an end of the delay grid, so the pulse record is too short")
    i = before[-1]
    left = delays[i] + (limit - opening[i]) / (opening[i + 1] - opening[i]) * (delays[i + 1] - delays[i])
    j = after[0]
    right = delays[j - 1] + (opening[j - 1] - limit) / (opening[j - 1] - opening[j]) * (delays[j] - delays[j - 1])
    return {"height": height, "delay": float(delays[best]), "left": float(left), "right": float(right),
            "open": True}


def summary(delays, opening, ui):
    centre = eye_span(delays, opening, 0.0)
    inner = eye_span(delays, opening, 2 * SAMPLER_NEED)
    return {"height": centre["height"],
            "delay": centre["delay"],
            "width": (centre["right"] - centre["left"]) / ui,
            "width_13mv": (inner["right"] - inner["left"]) / ui,
            "left_13mv": inner["left"],
            "right_13mv": inner["right"],
            "open_13mv": inner["open"]}


def delay_grid(pulse):
    start = max(0.0, pulse.t0)
    count = int(np.floor((pulse.end - start) / pulse.dt)) + 1
    return start + pulse.dt * np.arange(count)


def prbs_eye(pulse, ui, symbols=PATTERN, bits=None, periodic=True):
    symbols = np.asarray(symbols, dtype=float)
    if bits is None:
        bits = np.arange(symbols.size)
    bits = np.asarray(bits)
    ones = symbols[bits % symbols.size if periodic else bits] > 0
    if ones.all() or not ones.any():
        raise ValueError("the eye needs both ones and zeros among its bits")

    delays = delay_grid(pulse)
    values = bit_values(pulse, ui, symbols, bits, delays, periodic)
    opening = values[ones].min(axis=0) - values[~ones].max(axis=0)
    return summary(delays, opening, ui)


def worst_eye(pulse, ui):
    delays = delay_grid(pulse)
    main = pulse.at(delays)
    distortion = np.zeros_like(delays)
    for k in cursor_range(pulse, ui, delays):
        if k:
            distortion += np.abs(pulse.at(delays + k * ui))
    return summary(delays, 2 * (main - distortion), ui)
