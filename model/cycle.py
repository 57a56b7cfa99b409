from model.receiver import Receiver

CONTROLS = {
    "cal_en": range(2),
    "offset_trim": range(-32, 32),
    "phase_offset": range(16),
    "align_load": range(2),
    "preset_rising": range(8),
    "preset_falling": range(8),
}


def check_controls(controls):
    for name, allowed in CONTROLS.items():
        if name not in controls:
            raise ValueError(f"controls: {name} is missing")
        value = controls[name]
        if isinstance(value, bool):
            value = int(value)
        if not isinstance(value, int) or value not in allowed:
            raise ValueError(f"controls: {name} must be {allowed.start}..{allowed.stop - 1}, not {value!r}")
    unknown = sorted(set(controls) - set(CONTROLS))
    if unknown:
        raise ValueError(f"controls: unknown {', '.join(unknown)}")
    return {name: int(controls[name]) for name in CONTROLS}


class Slice:
    def __init__(self, figures, line="prbs", pointers=(0, 0)):
        self.figures = figures
        self.receiver = Receiver(figures, line, pointers)

    @property
    def line(self):
        return self.receiver.line

    @line.setter
    def line(self, value):
        self.receiver.line = value

    def comparator(self, term_code, swap):
        if isinstance(term_code, bool) or term_code not in range(32):
            raise ValueError(f"term code {term_code!r} is outside 0..31")
        if swap not in (0, 1):
            raise ValueError(f"swap must be 0 or 1, not {swap!r}")
        table = self.figures.term_cal.cmp_swapped if swap else self.figures.term_cal.cmp
        return table[term_code]

    def step(self, controls):
        controls = check_controls(controls)
        return [self.receiver.sample(controls) for _ in range(4)]

    def selects(self):
        return self.receiver.pointers()

    def detect(self):
        return self.receiver.detect.level
