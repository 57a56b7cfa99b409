import os

import numpy as np


def read_wrdata(path):
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such waveform file")

    with open(path) as handle:
        lines = [line.split() for line in handle]
    numbered = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    if not numbered:
        raise ValueError(f"{path}: empty file")

    # header
    header_line, names = numbered[0]
    if names[0].lower() != "time":
        raise ValueError(
            f"{path}:{header_line}: first column is {names[0]!r}, not 'time' "
            "(was wr_vecnames set?)")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(
            f"{path}:{header_line}: repeated column {', '.join(repeated)} "
            "(was wr_singlescale set?)")

    # rows
    body = numbered[1:]
    if not body:
        raise ValueError(f"{path}: header but no data rows")
    for number, fields in body:
        if len(fields) != len(names):
            raise ValueError(
                f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
    try:
        table = np.array([fields for _, fields in body], dtype=float)
    except ValueError:
        for number, fields in body:
            try:
                list(map(float, fields))
            except ValueError:
                raise ValueError(
                    f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
        raise
    finite = np.isfinite(table).all(axis=1)
    if not finite.all():
        number, fields = body[int(np.argmin(finite))]
        raise ValueError(f"{path}:{number}: NaN or infinity in {' '.join(fields)!r}")

    time = table[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        bad = int(np.argmax(steps <= 0)) + 1
        raise ValueError(
            f"{path}:{body[bad][0]}: time does not increase "
            f"({time[bad - 1]:.12g} s, then {time[bad]:.12g} s; too few digits? raise numdgt)")

    waves = {name: table[:, column].copy() for column, name in enumerate(names)}
    waves["time"] = waves.pop(names[0])
    return waves


def checked_run(waves, probes, stop, error=ValueError):
    """The supply of a run that wrote every probe and reached stop; error otherwise."""
    missing = [probe for probe in ("v(vdd)", *probes) if probe not in waves]
    if missing:
        raise error(f"missing column {', '.join(missing)}")
    if waves["time"][-1] < stop * 0.999:
        raise error(f"the run ends at {waves['time'][-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    vdd = float(np.median(waves["v(vdd)"]))
    if not 0.5 < vdd < 1.0:
        raise error(f"supply {vdd:.4g} V is not a 0.7 V corner's")
    return vdd


def check_trace(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise ValueError(f"time {time.shape} and signal {signal.shape} differ in shape")
    if time.size < 2:
        raise ValueError("a trace needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("NaN or infinity in trace")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    return time, signal


def crossings(time, signal, level, edge):
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, signal = check_trace(time, signal)

    # a sample exactly at the level keeps the side it came from, so a
    # touch without a pass gives no crossing
    side = np.sign(signal - level)
    known = np.flatnonzero(side)
    if known.size == 0:
        return np.empty(0)
    latest = np.maximum.accumulate(np.where(side != 0, np.arange(side.size), -1))
    held = side[np.where(latest < 0, known[0], latest)]

    change = np.flatnonzero(np.diff(held) != 0)
    wanted = held[change + 1] > 0 if edge == "rise" else held[change + 1] < 0
    change = change[wanted]

    t0, t1 = time[change], time[change + 1]
    s0, s1 = signal[change], signal[change + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def sample(time, signal, instants):
    time, signal = check_trace(time, signal)
    points = np.asarray(instants, dtype=float)
    if not np.all(np.isfinite(points)):
        raise ValueError("NaN or infinity among sampling instants")
    if points.size and (points.min() < time[0] or points.max() > time[-1]):
        raise ValueError(
            f"sampling instants {points.min():.6g} to {points.max():.6g} s fall outside "
            f"the record {time[0]:.6g} to {time[-1]:.6g} s")
    values = np.interp(points, time, signal)
    return float(values) if points.ndim == 0 else values
