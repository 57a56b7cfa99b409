import numpy as np

from modalyn.waveform import check_trace, crossings


def nibble_bits(time, q, clock, level, edge="fall", delay=0.0):
    if len(q) != 4:
        raise ValueError(f"expected four demux outputs q0..q3, got {len(q)}")
    time, clock = check_trace(time, clock)
    outputs = [check_trace(time, trace)[1] for trace in q]

    # a nibble whose read instant falls outside the record is dropped,
    # because the last clock edge of a run often has no settled data behind it
    instants = crossings(time, clock, level, edge) + delay
    instants = instants[(instants >= time[0]) & (instants <= time[-1])]

    levels = np.array([np.interp(instants, time, trace) for trace in outputs])
    return [int(value > level) for value in levels.T.ravel()]


def _as_bits(stream, name):
    bits = np.asarray(stream)
    if bits.ndim != 1:
        raise ValueError(f"{name} must be a flat list of bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return bits.astype(np.int8)


def compare(received, sent, settle, checked):
    received = _as_bits(received, "received")
    sent = _as_bits(sent, "sent")
    if settle < 0 or checked < 1:
        raise ValueError(f"settle {settle} and checked {checked} must be >= 0 and >= 1")
    if received.size < settle + checked:
        raise ValueError(
            f"received {received.size} bits, need {settle + checked} "
            f"({settle} settling, {checked} checked)")

    # received[i] = sent[i + lag] over the checked window
    window = received[settle:settle + checked]
    lags = np.arange(-settle, sent.size - settle - checked + 1)
    if lags.size == 0:
        raise ValueError(f"sent has {sent.size} bits, too few to cover {checked} checked bits")
    errors = np.array([
        np.count_nonzero(window != sent[settle + lag:settle + lag + checked]) for lag in lags])

    # ties go to the smallest shift, since a repeating pattern matches at every period
    fewest = errors.min()
    tied = lags[errors == fewest]
    lag = int(tied[np.argmin(np.abs(tied))])
    return {"errors": int(fewest), "checked_bits": int(checked), "lag": lag}


def onehot_index(levels, level):
    values = np.asarray(levels, dtype=float)
    if values.shape != (8,):
        raise ValueError(f"expected eight select levels sel7..sel0, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("NaN or infinity among select levels")
    high = np.flatnonzero(values > level)
    if high.size != 1:
        return -1
    return 7 - int(high[0])
