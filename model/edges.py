import math

import numpy as np
from scipy import signal

from model import voltage


def crossing(pulse, ui, symbols, index, centre, threshold=0.0):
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


def slope(pulse, ui, symbols, time):
    step = pulse.dt
    ends = voltage.superpose(pulse, ui, symbols, np.array([time - step, time + step]))
    return float(ends[1] - ends[0]) / (2 * step)


class Threshold:
    """Trip level of the AC-coupled limiter: the CTLE output low-passed by its input coupling, taken
    one level a bit because the time constant spans tens of bits."""

    def __init__(self, pulse, ui, time_constant):
        self.keep = math.exp(-ui / time_constant)
        # a bit held for one UI moves the low-passed output by its share of the pulse area
        self.scale = float(np.sum(pulse.v)) * pulse.dt / ui

    def levels(self, symbols, start=0.0):
        """Threshold after each bit, from a low-passed level of start (in symbols) before the first."""
        symbols = np.asarray(symbols, dtype=float)
        if symbols.size == 0:
            return symbols
        state, _ = signal.lfilter([1 - self.keep], [1, -self.keep], symbols, zi=[self.keep * start])
        return self.scale * state

    def periodic(self, symbols):
        """Threshold after each bit of a pattern repeated for ever."""
        symbols = np.asarray(symbols, dtype=float)
        once = self.levels(symbols) / self.scale
        start = once[-1] / (1 - self.keep ** symbols.size)
        return self.levels(symbols, start)


def din_time(figures, ctle_time, rising):
    # the falling aligner is clocked by dinb rising, so delay_fall ends there
    return ctle_time + (figures.limiter.delay_rise if rising else figures.limiter.delay_fall)


def pattern_edges(figures, symbols=voltage.PATTERN):
    """Edges of the repeating pattern over one period: bit index, CTLE-output time, din time, rising."""
    symbols = np.asarray(symbols, dtype=float)
    count = symbols.size
    ui = figures.ui
    centre = voltage.prbs_eye(figures.pulse, ui, symbols)["delay"]
    levels = Threshold(figures.pulse, ui, figures.limiter.time_constant).periodic(symbols)

    # three periods, so every edge of the middle one sees its whole history
    tiled = np.tile(symbols, 3)
    edges = []
    for index in range(count, 2 * count):
        time = crossing(figures.pulse, ui, tiled, index, centre, levels[(index - 1) % count])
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
