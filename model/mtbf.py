import math
from dataclasses import dataclass

import numpy as np

from model import edges as model_edges
from model import voltage
from model.timing import JITTER_RMS

SECONDS_PER_YEAR = 365.25 * 24 * 3600

# arrival grid over one UI, fine against the 1 ps rms jitter
GRID = 0.05e-12


class MtbfError(ValueError):
    pass


@dataclass(frozen=True)
class Flop:
    """Regeneration of the flop that decides a pointer move, as the flop bench measures it."""
    tau: float
    window: float
    settle: float

    def __post_init__(self):
        for name in ("tau", "window", "settle"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MtbfError(f"flop {name} must be a finite number, not {value!r}")
            if value < 0 or (name == "tau" and value == 0):
                raise MtbfError(f"flop {name} must be positive, not {value!r}")


def pulses(edges, period):
    """Width of the din pulse that follows each edge, over a pattern repeated every period: the high
    pulse after a rising edge, the low pulse after a falling one."""
    edges = sorted(edges, key=lambda edge: edge[2])
    if len(edges) < 2:
        raise MtbfError("fewer than two data edges")
    kinds = [edge[3] for edge in edges]
    if any(first == second for first, second in zip(kinds, kinds[1:] + kinds[:1])):
        raise MtbfError("data edges of one kind follow each other")
    times = np.array([edge[2] for edge in edges])
    widths = np.diff(np.append(times, times[0] + period))
    if np.any(widths <= 0):
        raise MtbfError("data edges are not in time order over the period")
    return [(time, width, rising) for time, width, rising in zip(times, widths, kinds)]


def trial_probability(times, resolutions, flop, ui, jitter=JITTER_RMS, grid=GRID):
    """Probability that one update leaves the boundary flop unresolved, with the flop's phase at the
    worst place in the UI. Each edge arrives with Gaussian jitter about its time; an arrival within
    the window, at the flop's phase, leaves the flop undecided after the settle time, and each time
    constant of resolution beyond it divides that by e:
        P = window * max over phase of mean over edges of g(phase - t_edge) * exp(-(r_edge - settle)/tau)
    with g the jitter's density, wrapped to one UI."""
    times = np.asarray(times, dtype=float)
    resolutions = np.asarray(resolutions, dtype=float)
    if times.size == 0 or times.size != resolutions.size:
        raise MtbfError("each edge needs one arrival time and one resolution time")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(resolutions))):
        raise MtbfError("an edge time or resolution time is not finite")
    if jitter <= 0 or ui <= 0:
        raise MtbfError("jitter and UI must be positive")

    phases = np.arange(0.0, ui, grid)
    offset = (phases[:, None] - times[None, :]) % ui
    density = sum(np.exp(-0.5 * ((offset + wrap * ui) / jitter) ** 2) for wrap in (-1, 0, 1))
    density /= jitter * math.sqrt(2 * math.pi)
    surviving = np.exp(-np.maximum(resolutions - flop.settle, 0.0) / flop.tau)
    return float(flop.window * np.max(density @ surviving) / times.size)


def lane_mtbf(edges, flop, ui, bits, jitter=JITTER_RMS):
    """Mean time between pointer corruptions of one lane, in seconds, and the figures behind it. Each
    aligner's boundary flop makes one trial at every data edge of its kind and resolves for the din
    pulse that follows it, which closes its slave."""
    period = bits * ui
    found = {}
    rate = 0.0
    for rising in (True, False):
        chosen = [(time, width) for time, width, kind in pulses(edges, period) if kind == rising]
        times = np.array([time for time, _ in chosen])
        widths = np.array([width for _, width in chosen])
        probability = trial_probability(times % ui, widths, flop, ui, jitter)
        updates = len(chosen) / period
        rate += updates * probability
        found["rising" if rising else "falling"] = {"updates_per_s": updates, "probability": probability,
                                                    "narrowest_s": float(widths.min())}
    found["mtbf_s"] = math.inf if rate == 0 else 1 / rate
    return found


def pattern_pulses(figures, symbols=voltage.PATTERN):
    """Data edges of the repeating pattern from the model's pulse response and limiter."""
    return model_edges.pattern_edges(figures, symbols)
