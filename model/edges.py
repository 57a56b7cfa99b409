import numpy as np

from model import voltage


def crossing(pulse, ui, symbols, index, centre, threshold):
    """CTLE-output crossing of the limiter threshold between bit index - 1 and bit index, or None."""
    before, after = symbols[index - 1], symbols[index]
    if before == after or before == 0 or after == 0:
        return None

    # search between the two eye centres and take the first crossing, as the limiter does
    times = (index - 1) * ui + centre + pulse.dt * np.arange(int(round(ui / pulse.dt)) + 1)
    level = voltage.superpose(pulse, ui, symbols, times) - threshold
    rising = after > 0
    passed = np.flatnonzero((level[:-1] < 0) & (level[1:] >= 0) if rising else (level[:-1] > 0) & (level[1:] <= 0))
    if passed.size == 0:
        return None
    i = passed[0]
    return float(times[i] - level[i] * (times[i + 1] - times[i]) / (level[i + 1] - level[i]))


def din_time(figures, ctle_time, rising):
    return ctle_time + (figures.limiter.delay_rise if rising else figures.limiter.delay_fall)


def pattern_edges(figures, symbols=voltage.PATTERN):
    """Edges of the repeating pattern over one period: bit index, CTLE-output time, din time, rising."""
    symbols = np.asarray(symbols, dtype=float)
    count = symbols.size
    ui = figures.ui
    centre = voltage.prbs_eye(figures.pulse, ui, symbols)["delay"]
    threshold = voltage.limiter_threshold(figures.pulse, ui, symbols)

    # three periods, so every edge of the middle one sees its whole history
    tiled = np.tile(symbols, 3)
    edges = []
    for index in range(count, 2 * count):
        time = crossing(figures.pulse, ui, tiled, index, centre, threshold)
        if time is None:
            continue
        rising = tiled[index] > 0
        time -= count * ui
        edges.append((index - count, time, din_time(figures, time, rising), bool(rising)))
    return edges


def spread(times, ui):
    # peak to peak about the first edge, taken modulo UI
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise ValueError("no edge to measure a spread from")
    offsets = ((times - times[0]) / ui + 0.5) % 1.0 - 0.5
    return float(offsets.max() - offsets.min())
