import heapq
import math

import numpy as np

from model import aligner, edges, voltage
from model.detect import Detect

LINES = ("prbs", "idle")
# a pointer change reaches the composed clock within one phase period of the update edge
HANDOVER_UI = 1.0


class Receiver:
    def __init__(self, figures, line="prbs", pointers=(0, 0)):
        self.figures = figures
        self.ui = figures.ui
        self.pulse = figures.pulse
        self.line = line

        # limiter threshold and the window in which each data edge is searched
        self.centre = voltage.prbs_eye(self.pulse, self.ui)["delay"]
        self.threshold = edges.Threshold(self.pulse, self.ui, figures.limiter.time_constant)

        self.symbols = []
        self.levels = []
        self.crossings = {}
        self.context = (int(np.ceil((self.centre - self.ui - self.pulse.end) / self.ui)),
                        int(np.floor((self.centre - self.pulse.t0) / self.ui)))
        self.next_transition = 1
        self.events = []
        self.pair = aligner.Pair(*pointers)
        self.history = [(-math.inf, pointers)]
        self.capture_rising = None
        self.capture_falling = None
        self.instant = 0.0
        self.now_loaded = False
        self.now_shorted = False
        self.presets = pointers
        self.detect = Detect()

    @property
    def line(self):
        return self._line

    @line.setter
    def line(self, value):
        if value not in LINES:
            raise ValueError(f"line must be 'prbs' or 'idle', not {value!r}")
        self._line = value

    def pointers(self):
        return self.pair.rising, self.pair.falling

    # transmitted symbols, one a UI from time 0
    def _send_until(self, time):
        last = int(math.floor((time - self.pulse.t0) / self.ui)) + 1
        while len(self.symbols) <= last:
            index = len(self.symbols)
            self.symbols.append(voltage.PATTERN[index % voltage.PATTERN.size] if self.line == "prbs" else 0.0)
            before = self.levels[-1] / self.threshold.scale if self.levels else 0.0
            self.levels.append(float(self.threshold.levels([self.symbols[-1]], before)[0]))

    # data edges at din, queued in time order
    def _find_edges(self, time):
        while (self.next_transition - 1) * self.ui + self.centre <= time:
            index = self.next_transition
            self._send_until(index * self.ui + self.centre)
            ctle = self._crossing(index)
            if ctle is not None:
                rising = self.symbols[index] > 0
                heapq.heappush(self.events, (edges.din_time(self.figures, ctle, rising), rising))
            self.next_transition += 1

    def _crossing(self, index):
        # an edge depends only on the bits around it, so each pattern is solved once at a threshold of
        # zero, and the present threshold moves it along the slope there
        first, last = index + self.context[0], index + self.context[1]
        key = tuple(self.symbols[max(first, 0):last + 1])
        key = (0.0,) * max(-first, 0) + key
        if key not in self.crossings:
            ctle = edges.crossing(self.pulse, self.ui, self.symbols, index, self.centre)
            self.crossings[key] = None if ctle is None else (
                ctle - index * self.ui, edges.slope(self.pulse, self.ui, self.symbols, ctle))
        found = self.crossings[key]
        if found is None:
            return None
        relative, slope = found
        return relative + index * self.ui + self.levels[index - 1] / slope

    def _record(self, time):
        pointers = self.pointers()
        if pointers != self.history[-1][1]:
            self.history.append((max(time, self.history[-1][0]), pointers))

    def _run_edges(self, time):
        self._find_edges(time)
        path = self.figures.path
        while self.events and self.events[0][0] <= time:
            edge, rising = heapq.heappop(self.events)

            decision = path.decision if rising else path.decision_fall
            column = aligner.capture(edge, path.phase0, decision, self.ui)
            if rising:
                columns = None
                if self.capture_rising is not None and self.capture_falling is not None:
                    columns = (self.capture_rising, self.capture_falling)
                self.pair.update(columns, self.now_loaded, self.presets, held=not self.detect.level)
                self.capture_rising = column
                self._record(edge + HANDOVER_UI * self.ui)
            else:
                self.capture_falling = column

    def _pointers_at(self, time):
        while len(self.history) > 1 and self.history[1][0] <= time:
            self.history.pop(0)
        return self.history[0][1]

    def clock(self, rising, falling, phase_offset):
        """Sampling instant for these pointers, modulo UI, and the rotated separation."""
        path = self.figures.path
        rotated = aligner.rotate(rising, falling, phase_offset)
        apart = aligner.separation(*rotated)
        middle = rotated[0] + apart / 2

        # the loaded run already holds the phase error at its own separation
        loaded = abs(aligner.separation(*path.selects))
        error = self.figures.clock.phase_error_ui
        correction = error[min(abs(apart), 2)] - error[loaded]
        edge = path.phase0 + middle * self.figures.step + path.latency + correction * self.ui
        return edge + self.figures.sampler.aperture_delay, abs(apart)

    def sample(self, controls):
        self.now_loaded = bool(controls["align_load"])
        self.now_shorted = bool(controls["cal_en"])
        self.presets = (controls["preset_rising"], controls["preset_falling"])
        if self.now_loaded:
            self.pair.load(self.presets)
            self._record(self.instant)

        # the next sampling edge is the edge of the present selects nearest one UI after the last
        target = self.instant + self.ui
        rising, falling = self._pointers_at(target - self.figures.path.latency)
        edge, apart = self.clock(rising, falling, controls["phase_offset"])
        self.instant = edge + round((target - edge) / self.ui) * self.ui
        self._run_edges(self.instant)

        # the offset is the input at which the decision flips
        offset = self.figures.sampler.offset_at(controls["offset_trim"])
        if apart > 2 and self.line == "prbs" and not self.now_shorted:
            raise ValueError(f"rotated selects {apart} steps apart: the interpolator is characterised up to 2")
        self._send_until(self.instant)
        signal = float(voltage.superpose(self.pulse, self.ui, self.symbols, np.array([self.instant]))[0])

        # The short across the CTLE input is a transistor beside the termination, not a wire, so a live
        # line keeps most of its swing under cal_en. Its edges still reach din, where load holds the aligners.
        if self.now_shorted:
            signal *= self.figures.ctle_short_pass
        self.detect.update(signal, self.ui)
        return int(signal > offset)
