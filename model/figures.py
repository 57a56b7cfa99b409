import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

TRIM_CODES = tuple(range(-32, 32))
TERM_CODES = tuple(range(32))


class FigureError(ValueError):
    pass


@dataclass(frozen=True)
class Pulse:
    dt: float
    t0: float
    v: np.ndarray

    def __post_init__(self):
        object.__setattr__(self, "grid", self.t0 + self.dt * np.arange(self.v.size))

    def at(self, time):
        # zero outside the record, so a bit contributes nothing before it is sent
        return np.interp(time, self.grid, self.v, left=0.0, right=0.0)

    @property
    def end(self):
        return float(self.grid[-1])


@dataclass(frozen=True)
class Limiter:
    delay_rise: float
    delay_fall: float
    time_constant: float


@dataclass(frozen=True)
class ClockPath:
    phase0: float
    decision: float
    decision_fall: float
    latency: float
    selects: tuple


@dataclass(frozen=True)
class Clock:
    duty_pct: float
    phase_error_ui: tuple


@dataclass(frozen=True)
class Sampler:
    offset: float
    trim_step: float
    trim_codes: tuple
    trim_offset: tuple
    aperture: float
    aperture_delay: float
    sensitivity: float

    def offset_at(self, code):
        if code not in TRIM_CODES:
            raise ValueError(f"trim code {code} is outside -32..31")
        return self.trim_offset[code + 32]


@dataclass(frozen=True)
class TermCal:
    codes: tuple
    cmp: tuple
    cmp_swapped: tuple
    r_diff: tuple


@dataclass(frozen=True)
class Figures:
    corner: str
    vdd: float
    temp: float
    wire_scale: float
    ui: float
    pulse: Pulse
    ctle_baseline: float
    ctle_short_pass: float
    limiter: Limiter
    path: ClockPath
    clock: Clock
    sampler: Sampler
    term_cal: TermCal
    pj_per_bit: float

    @property
    def step(self):
        return self.ui / 8


class _Reader:
    def __init__(self, data, source):
        self.data = data
        self.source = source

    def fail(self, name, problem):
        raise FigureError(f"{self.source}: {name} {problem}")

    def section(self, name):
        value = self.entry(self.data, name, name)
        if not isinstance(value, dict):
            self.fail(name, f"must be an object, not {type(value).__name__}")
        return value

    def entry(self, table, key, name):
        if key not in table:
            self.fail(name, "is missing")
        return table[key]

    def number(self, table, key, name, sign=None):
        value = self.entry(table, key, name)
        return self.check_number(value, name, sign)

    def check_number(self, value, name, sign=None):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(name, f"must be a number, not {value!r}")
        value = float(value)
        if not math.isfinite(value):
            self.fail(name, f"is {value}, not a finite number")
        if sign == "positive" and value <= 0:
            self.fail(name, f"must be positive, not {value!r}")
        if sign == "not negative" and value < 0:
            self.fail(name, f"must not be negative, not {value!r}")
        return value

    def numbers(self, table, key, name, length=None, sign=None):
        values = self.entry(table, key, name)
        if not isinstance(values, list):
            self.fail(name, f"must be a list, not {type(values).__name__}")
        if length is not None and len(values) != length:
            self.fail(name, f"has {len(values)} entries, not {length}")
        if len(values) < 2:
            self.fail(name, f"has {len(values)} entries, too few")
        return tuple(self.check_number(value, f"{name}[{index}]", sign)
                     for index, value in enumerate(values))

    def integers(self, table, key, name, allowed, length):
        values = self.entry(table, key, name)
        if not isinstance(values, list):
            self.fail(name, f"must be a list, not {type(values).__name__}")
        if len(values) != length:
            self.fail(name, f"has {len(values)} entries, not {length}")
        for index, value in enumerate(values):
            if isinstance(value, bool) or not isinstance(value, int) or value not in allowed:
                self.fail(f"{name}[{index}]", f"must be one of {min(allowed)}..{max(allowed)}, not {value!r}")
        return tuple(values)

    def text(self, table, key, name):
        value = self.entry(table, key, name)
        if not isinstance(value, str) or not value:
            self.fail(name, f"must be a non-empty string, not {value!r}")
        return value


def from_dict(data, source="figures"):
    if not isinstance(data, dict):
        raise FigureError(f"{source}: must be an object, not {type(data).__name__}")
    read = _Reader(data, source)

    # corner
    corner = read.text(data, "corner", "corner")
    read.source = f"{source} ({corner})"
    vdd = read.number(data, "vdd", "vdd", "positive")
    temp = read.number(data, "temp", "temp")
    wire_scale = read.number(data, "wire_scale", "wire_scale", "positive")
    ui = read.number(data, "ui", "ui", "positive")

    # pulse response
    table = read.section("pulse")
    pulse = Pulse(dt=read.number(table, "dt", "pulse.dt", "positive"),
                  t0=read.number(table, "t0", "pulse.t0"),
                  v=np.array(read.numbers(table, "v", "pulse.v")))
    if not np.any(pulse.v > 0):
        read.fail("pulse.v", "has no positive sample, so it holds no main cursor")

    baseline = read.number(data, "ctle_baseline", "ctle_baseline")
    short_pass = read.number(data, "ctle_short_pass", "ctle_short_pass", "positive")
    if short_pass > 1:
        read.fail("ctle_short_pass", f"must be at most 1, not {short_pass!r}")

    table = read.section("limiter")
    limiter = Limiter(delay_rise=read.number(table, "delay_rise", "limiter.delay_rise", "positive"),
                      delay_fall=read.number(table, "delay_fall", "limiter.delay_fall", "positive"),
                      time_constant=read.number(table, "time_constant", "limiter.time_constant", "positive"))

    # clock path from the loaded run
    table = read.section("path")
    phase0 = read.number(table, "phase0", "path.phase0")
    path = ClockPath(phase0=phase0 % ui,
                decision=read.number(table, "decision", "path.decision"),
                decision_fall=read.number(table, "decision_fall", "path.decision_fall"),
                latency=read.number(table, "latency", "path.latency", "positive"),
                selects=read.integers(table, "selects", "path.selects", range(8), 2))

    table = read.section("clock")
    duty = read.number(table, "duty_pct", "clock.duty_pct", "positive")
    if duty >= 100:
        read.fail("clock.duty_pct", f"must be below 100, not {duty!r}")
    clock = Clock(duty_pct=duty,
                  phase_error_ui=read.numbers(table, "phase_error_ui", "clock.phase_error_ui", 3))

    table = read.section("sampler")
    codes = read.integers(table, "trim_codes", "sampler.trim_codes", range(-32, 32), 64)
    if codes != TRIM_CODES:
        read.fail("sampler.trim_codes", "must run from -32 to 31 in order")
    step = read.number(table, "trim_step", "sampler.trim_step")
    if step == 0:
        read.fail("sampler.trim_step", "is zero")
    sampler = Sampler(offset=read.number(table, "offset", "sampler.offset"),
                      trim_step=step,
                      trim_codes=codes,
                      trim_offset=read.numbers(table, "trim_offset", "sampler.trim_offset", 64),
                      aperture=read.number(table, "aperture", "sampler.aperture", "not negative"),
                      aperture_delay=read.number(table, "aperture_delay", "sampler.aperture_delay"),
                      sensitivity=read.number(table, "sensitivity", "sampler.sensitivity", "not negative"))

    table = read.section("term_cal")
    codes = read.integers(table, "codes", "term_cal.codes", range(32), 32)
    if codes != TERM_CODES:
        read.fail("term_cal.codes", "must run from 0 to 31 in order")
    term_cal = TermCal(codes=codes,
                       cmp=read.integers(table, "cmp", "term_cal.cmp", (0, 1), 32),
                       cmp_swapped=read.integers(table, "cmp_swapped", "term_cal.cmp_swapped", (0, 1), 32),
                       r_diff=read.numbers(table, "r_diff", "term_cal.r_diff", 32, "positive"))

    table = read.section("energy")
    energy = read.number(table, "pj_per_bit", "energy.pj_per_bit", "positive")

    return Figures(corner=corner, vdd=vdd, temp=temp, wire_scale=wire_scale, ui=ui, pulse=pulse,
                   ctle_baseline=baseline, ctle_short_pass=short_pass, limiter=limiter, path=path, clock=clock, sampler=sampler,
                   term_cal=term_cal, pj_per_bit=energy)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such figures file")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as problem:
        raise FigureError(f"{path}: not valid JSON ({problem})") from None
    return from_dict(data, str(path))
