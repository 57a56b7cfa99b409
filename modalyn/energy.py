import numpy as np

from modalyn.waveform import check_trace


def energy_per_bit(time, supplies, t_start, t_stop, bit_rate):
    if len(supplies) == 0:
        raise ValueError("no supplies given")
    if bit_rate <= 0 or not t_start < t_stop:
        raise ValueError(f"bad window {t_start} to {t_stop} s or bit rate {bit_rate}")

    # delivered power, positive when a source drives the circuit
    power = 0.0
    for volts, current in supplies:
        time, current = check_trace(time, current)
        time, volts = check_trace(time, np.broadcast_to(np.asarray(volts, dtype=float), time.shape))
        power = power - volts * current

    if t_start < time[0] or t_stop > time[-1]:
        raise ValueError(
            f"energy window {t_start:.6g} to {t_stop:.6g} s falls outside "
            f"the record {time[0]:.6g} to {time[-1]:.6g} s")

    inside = (time > t_start) & (time < t_stop)
    grid = np.concatenate(([t_start], time[inside], [t_stop]))
    values = np.interp(grid, time, power)
    energy = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))

    return float(energy / ((t_stop - t_start) * bit_rate) * 1e12)
