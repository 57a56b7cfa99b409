import math

# thresholds on the differential peak at the CTLE output, until the circuit's own are measured
ASSERT_V = 0.05
RELEASE_V = 0.03
# envelope decay of the detector's peak hold
HOLD_S = 10e-9


class Detect:
    """Peak-hold envelope of the CTLE output with hysteresis: high while the line carries data."""

    def __init__(self, assert_v=ASSERT_V, release_v=RELEASE_V, hold_s=HOLD_S):
        if not 0.0 < release_v < assert_v:
            raise ValueError(f"detect thresholds need 0 < release < assert, not {release_v} and {assert_v}")
        if hold_s <= 0.0:
            raise ValueError(f"detect hold time must be positive, not {hold_s}")
        self.assert_v = assert_v
        self.release_v = release_v
        self.hold_s = hold_s
        self.envelope = 0.0
        self.level = 0

    def update(self, signal, interval):
        self.envelope = max(abs(signal), self.envelope * math.exp(-interval / self.hold_s))
        if self.envelope >= self.assert_v:
            self.level = 1
        elif self.envelope < self.release_v:
            self.level = 0
        return self.level
