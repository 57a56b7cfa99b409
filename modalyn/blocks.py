import numpy as np

from modalyn.waveform import check_trace, crossings


class MeasureError(ValueError):
    pass


def following_delays(time, cause, cause_level, cause_edge, effect, effect_level, effect_edge,
                     start, stop, longest):
    """Delay from each crossing of cause in [start, stop) to the next crossing of effect."""
    causes = crossings(time, cause, cause_level, cause_edge)
    causes = causes[(causes >= start) & (causes < stop)]
    if causes.size == 0:
        raise MeasureError(f"no {cause_edge} crossing of the cause between {start:.4g} and {stop:.4g} s")
    effects = crossings(time, effect, effect_level, effect_edge)
    delays = []
    for instant in causes:
        later = effects[effects > instant]
        if later.size == 0 or later[0] - instant > longest:
            raise MeasureError(f"no {effect_edge} crossing of the effect within {longest:.3g} s of {instant:.6g} s")
        delays.append(later[0] - instant)
    return np.array(delays)


def wrap(value, period):
    """value folded into (-period/2, period/2]."""
    return period / 2 - np.mod(period / 2 - np.asarray(value, dtype=float), period)


def circular_mean(values, period):
    """Mean of times modulo period, taken about the first value so a spread across zero averages right."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("nothing to average")
    if not np.all(np.isfinite(values)):
        raise MeasureError("NaN or infinity among the values to average")
    first = values[0]
    return float(np.mod(first + np.mean(wrap(values - first, period)), period))


def midpoint(first, second, period):
    """Mean of two crossing times, the second moved by whole periods to lie next to the first."""
    return first + wrap(second - first, period) / 2


def latencies(clock_rises, first_phase_rises, second_phase_rises, period):
    """Each clock rising edge after the mean of the two phase crossings that drive it, in (0, period]
    for the first edge and unwrapped about it for the others."""
    for name, values in (("clock", clock_rises), ("first phase", first_phase_rises),
                         ("second phase", second_phase_rises)):
        if len(values) == 0:
            raise MeasureError(f"no {name} rising edge to measure a latency from")
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"NaN or infinity among the {name} edges")
    middle = midpoint(first_phase_rises[0], second_phase_rises[0], period)
    after = np.asarray(clock_rises, dtype=float) - middle
    first = np.mod(after[0], period)
    first = first if first > 0 else first + period
    return first + wrap(after - after[0], period)


def latency(clock_rises, first_phase_rises, second_phase_rises, period):
    """Mean latency over the clock edges given."""
    return float(np.mean(latencies(clock_rises, first_phase_rises, second_phase_rises, period)))


def settled(values, noise):
    """Limit of a sequence that settles geometrically, from its last three values (Aitken's delta
    squared); a sequence already within noise of its last value gives that value."""
    values = np.asarray(values, dtype=float)
    if values.size < 3 or not np.all(np.isfinite(values)):
        raise MeasureError("settling needs three finite values")
    a, b, c = values[-3:]
    first, second = b - a, c - b
    if abs(second) <= noise:
        return float(c)
    ratio = second / first if first else np.inf
    if not 0 < ratio < 0.7:
        raise MeasureError(f"the values {a:.4g}, {b:.4g}, {c:.4g} do not settle geometrically")
    return float(c + second * ratio / (1 - ratio))


def duty(time, clock, level, start, stop):
    """High time over period of a clock, in percent, over the whole periods in [start, stop)."""
    rises = crossings(time, clock, level, "rise")
    falls = crossings(time, clock, level, "fall")
    rises = rises[(rises >= start) & (rises < stop)]
    if rises.size < 2:
        raise MeasureError(f"fewer than two rising clock edges between {start:.4g} and {stop:.4g} s")
    shares = []
    for begin, end in zip(rises[:-1], rises[1:]):
        fall = falls[falls > begin][0]
        shares.append((fall - begin) / (end - begin))
    return 100 * float(np.mean(shares))


def worst_from_half(values, half=50.0):
    """The value farthest from half, kept with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite value to pick the worst from")
    return float(values[np.argmax(np.abs(values - half))])


def narrow(low, high, trial, taken):
    """One bisection step for many captures at once: a capture taken at its trial offset flips below
    it, one missed flips above it."""
    low, high, trial = (np.asarray(value, dtype=float) for value in (low, high, trial))
    taken = np.asarray(taken)
    if not low.shape == high.shape == trial.shape == taken.shape or low.ndim != 1:
        raise MeasureError("bounds, trials and captures must be lists of the same length")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high)) and np.all(np.isfinite(trial))):
        raise MeasureError("NaN or infinity among the bounds or trials")
    if np.any(trial <= low) or np.any(trial >= high):
        raise MeasureError("a trial lies outside its bounds")
    taken = taken.astype(bool)
    return np.where(taken, low, trial), np.where(taken, trial, high)


def interpolate_codes(measured, codes):
    """Values at every code, piecewise linear between the measured codes, which must span them all."""
    if not measured:
        raise MeasureError("no measured code")
    known = np.array(sorted(measured), dtype=float)
    values = np.array([measured[code] for code in sorted(measured)], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("NaN or infinity among the measured values")
    codes = np.asarray(codes, dtype=float)
    if known.size < 2 or codes.min() < known[0] or codes.max() > known[-1]:
        raise MeasureError(f"measured codes {known[0]:g} to {known[-1]:g} do not span {codes.min():g} to {codes.max():g}")
    return np.interp(codes, known, values)


def pulse_record(time, vdiff, start, t0, dt, length):
    """A differential trace less its value at time zero, halved, on a grid from start + t0."""
    time, vdiff = check_trace(time, vdiff)
    if time[0] > 0:
        raise MeasureError("the trace does not begin at time zero, so it holds no operating point")
    grid = start + t0 + dt * np.arange(length)
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise MeasureError(f"pulse grid {grid[0]:.4g} to {grid[-1]:.4g} s falls outside the record")
    return (np.interp(grid, time, vdiff) - vdiff[0]) / 2
