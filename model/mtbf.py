import math
from dataclasses import dataclass

import numpy as np

from model.timing import JITTER_RMS

SECONDS_PER_YEAR = 365.25 * 24 * 3600

# arrival grid over one UI, fine against the 1 ps rms jitter
GRID = 0.05e-12


class MtbfError(ValueError):
    pass


def _check(owner, name, value, zero_allowed=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MtbfError(f"{owner} {name} must be a finite number, not {value!r}")
    if value < 0 or (value == 0 and not zero_allowed):
        raise MtbfError(f"{owner} {name} must be positive, not {value!r}")


@dataclass(frozen=True)
class Stage:
    """A regenerating stage: its time constant, the time from the din edge to a settled output for an
    input well clear of balance, and the delay of its clock after din, by which its slave closes
    after the din pulse ends."""
    tau: float
    settle: float
    delay: float = 0.0

    def __post_init__(self):
        _check("stage", "tau", self.tau, zero_allowed=False)
        _check("stage", "settle", self.settle)
        _check("stage", "delay", self.delay)

    def survival(self, pulses):
        """Share of near-balance decisions still open when the slave closes, after each din pulse."""
        left = np.asarray(pulses, dtype=float) + self.delay - self.settle
        return np.exp(-np.maximum(left, 0.0) / self.tau)


@dataclass(frozen=True)
class Flop(Stage):
    """The first column's flop, with the metastability window of its flop bench."""
    window: float = 0.0

    def __post_init__(self):
        super().__post_init__()
        _check("flop", "window", self.window, zero_allowed=False)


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


def trial_probability(times, survival, window, ui, jitter=JITTER_RMS, grid=GRID):
    """Probability that one update leaves the boundary flop undecided, with the flop's phase at the
    worst place in the UI. Each edge arrives with Gaussian jitter about its time, and an arrival
    within the window at the flop's phase leaves a decision open with the edge's survival:
        P = window * max over phase of mean over edges of g(phase - t_edge) * survival_edge
    with g the jitter's density, wrapped to one UI."""
    times = np.asarray(times, dtype=float)
    survival = np.asarray(survival, dtype=float)
    if times.size == 0 or times.size != survival.size:
        raise MtbfError("each edge needs one arrival time and one survival")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(survival))):
        raise MtbfError("an edge time or survival is not finite")
    if jitter <= 0 or ui <= 0:
        raise MtbfError("jitter and UI must be positive")

    phases = np.arange(0.0, ui, grid)
    offset = (phases[:, None] - times[None, :]) % ui
    density = sum(np.exp(-0.5 * ((offset + wrap * ui) / jitter) ** 2) for wrap in (-1, 0, 1))
    density /= jitter * math.sqrt(2 * math.pi)
    return float(window * np.max(density @ survival) / times.size)


def lane_mtbf(edges, flop, ui, bits, second=None, jitter=JITTER_RMS):
    """Mean time between pointer corruptions of one lane, in seconds, and the figures behind it. Each
    aligner's boundary flop makes one trial at every data edge of its kind. Its master regenerates
    for the din pulse that follows the edge, until its slave closes. A regenerating second column,
    closed on the next rising din edge, adds the high pulse that follows that edge."""
    period = bits * ui
    listed = pulses(edges, period)
    count = len(listed)
    found = {}
    rate = 0.0
    for rising in (True, False):
        chosen = [index for index, (_, _, kind) in enumerate(listed) if kind == rising]
        times = np.array([listed[index][0] for index in chosen])
        widths = np.array([listed[index][1] for index in chosen])
        survival = flop.survival(widths)
        if second is not None:
            # the next rising edge is the one after a falling edge, or the one after the falling
            # edge that follows a rising one
            later = [(index + (2 if rising else 1)) % count for index in chosen]
            survival = survival * second.survival([listed[index][1] for index in later])
        probability = trial_probability(times % ui, survival, flop.window, ui, jitter)
        updates = len(chosen) / period
        rate += updates * probability
        found["rising" if rising else "falling"] = {"updates_per_s": updates, "probability": probability,
                                                    "narrowest_s": float(widths.min())}
    found["mtbf_s"] = math.inf if rate == 0 else 1 / rate
    return found
