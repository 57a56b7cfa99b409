import numpy as np

from modalyn.waveform import check_trace


def opening_curve(time, vdiff, sent, t_first, ui, delay_min, delay_max, first_bit, last_bit, step=1e-12):
    """Smallest one less largest zero over the bits, at each delay of a grid from each bit's start."""
    time, vdiff = check_trace(time, vdiff)
    sent = np.asarray(sent)
    if sent.ndim != 1 or not np.all((sent == 0) | (sent == 1)):
        raise ValueError("sent must be a flat list of 0 and 1")
    if not 0 <= first_bit <= last_bit < sent.size:
        raise ValueError(f"bits {first_bit} to {last_bit} do not lie within the {sent.size} sent")
    if ui <= 0 or step <= 0 or delay_max < delay_min:
        raise ValueError(f"bad sweep: ui {ui}, step {step}, delays {delay_min} to {delay_max}")

    bits = np.arange(first_bit, last_bit + 1)
    ones = sent[bits] == 1
    if ones.all() or not ones.any():
        raise ValueError(f"bits {first_bit} to {last_bit} need both ones and zeros")

    # sampling grid
    count = int(np.floor((delay_max - delay_min) / step + 1e-6)) + 1
    delays = delay_min + step * np.arange(count)
    instants = t_first + bits[np.newaxis, :] * ui + delays[:, np.newaxis]
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError(
            f"eye window {instants.min():.6g} to {instants.max():.6g} s falls outside "
            f"the record {time[0]:.6g} to {time[-1]:.6g} s")
    values = np.interp(instants, time, vdiff)

    return delays, values[:, ones].min(axis=1) - values[:, ~ones].max(axis=1)


def eye(time, vdiff, sent, t_first, ui, delay_min, delay_max, first_bit, last_bit,
        step=1e-12, threshold=0.0):
    if threshold < 0:
        raise ValueError(f"bad threshold {threshold}")
    delays, opening = opening_curve(time, vdiff, sent, t_first, ui, delay_min, delay_max, first_bit, last_bit, step)
    best = int(np.argmax(opening))
    height = float(opening[best])

    # width of the open run around the best delay, edges interpolated between grid points
    # an eye still open at a window edge is cut there, so the window must span the whole eye
    limit = 2 * threshold
    if height <= limit:
        return {"height": height, "width": 0.0, "delay": float(delays[best])}
    shut = np.flatnonzero(opening <= limit)
    before = shut[shut < best]
    after = shut[shut > best]
    if before.size:
        i = before[-1]
        left = delays[i] + (limit - opening[i]) / (opening[i + 1] - opening[i]) * step
    else:
        left = delays[0]
    if after.size:
        i = after[0]
        right = delays[i - 1] + (opening[i - 1] - limit) / (opening[i - 1] - opening[i]) * step
    else:
        right = delays[-1]

    return {"height": height, "width": float((right - left) / ui), "delay": float(delays[best])}
