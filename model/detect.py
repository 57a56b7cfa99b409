import math

# thresholds on the differential peak at the CTLE output: half the largest assert and release levels of
# the signal_detect bench over the corners (54.0 and 34.3 mVppd at ss_hot, schematic), when that bench
# drew the detect's mismatch on its own; with the lane's draw it gives 43.6 and 29.2 mVppd there
ASSERT_V = 0.027
RELEASE_V = 0.017
# envelope decay of the detector's peak hold: the bench releases 1.2 to 1.8 ns after 200 mVppd stops,
# a fall from 0.1 V to RELEASE_V, so about 1 ns
HOLD_S = 1e-9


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
