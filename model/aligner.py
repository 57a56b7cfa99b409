PHASES = 8
UP, STAY, DOWN = 1, 0, -1


def capture(edge, phase0, decision, ui):
    # phase k rises at phase0 + k*ui/8 and is high for half a UI
    instant = edge - decision
    step = ui / PHASES
    return tuple(int((instant - phase0 - k * step) % ui < ui / 2) for k in range(PHASES))


def taps(column, pointer):
    return column[pointer], column[(pointer + 1) % PHASES]


def want(early, late):
    if late:
        return UP
    if not early:
        return DOWN
    return STAY


def separation(rising, falling):
    # falling pointer relative to the rising one, -4..3 steps
    return (falling - rising + 4) % PHASES - 4


def moves(rising, falling, wish_rising, wish_falling):
    apart = separation(rising, falling)
    ahead_two = apart == 2
    behind_two = apart == -2

    # the rising move is refused only where it would leave the falling pointer three steps away
    move_rising = STAY
    if wish_rising == UP and not behind_two:
        move_rising = UP
    if wish_rising == DOWN and not ahead_two:
        move_rising = DOWN

    # the falling pointer is pushed towards a refused rising move, moves along with the rising
    # one, or moves alone when that keeps the bound and the rising one wishes nothing opposite
    up = (wish_rising == UP and (behind_two or wish_falling == UP)) or \
         (wish_falling == UP and not ahead_two and wish_rising != DOWN)
    down = (wish_rising == DOWN and (ahead_two or wish_falling == DOWN)) or \
           (wish_falling == DOWN and not behind_two and wish_rising != UP)
    move_falling = UP if up else DOWN if down else STAY
    return move_rising, move_falling


def rotate(rising, falling, phase_offset):
    if not 0 <= phase_offset < 16:
        raise ValueError(f"phase offset {phase_offset} is outside 0..15")
    turn = phase_offset >> 1
    rotated_rising = (rising + turn) % PHASES
    rotated_falling = (falling + turn) % PHASES

    # lowest bit advances the earlier select, the falling one on a tie
    if phase_offset & 1:
        if separation(rising, falling) in (1, 2):
            rotated_rising = (rotated_rising + 1) % PHASES
        else:
            rotated_falling = (rotated_falling + 1) % PHASES
    return rotated_rising, rotated_falling


class Pair:
    def __init__(self, rising=0, falling=0):
        self.rising = rising
        self.falling = falling
        self.last = (STAY, STAY)
        self.columns = None

    def load(self, presets):
        # load holds both registers open on the presets and clears the wants
        self.rising, self.falling = presets
        self.last = (STAY, STAY)

    # at each rising din edge the wants come from the columns retimed at the edge before, and
    # the columns retimed now (rising, then falling) are kept for the next one
    def update(self, columns, loaded=False, presets=None, held=False):
        if loaded:
            self.load(presets)
        elif held:
            # detect low clears the wants and holds both pointers
            self.last = (STAY, STAY)
        elif self.columns is not None:
            column_rising, column_falling = self.columns
            wants = (want(*taps(column_rising, self.rising)), want(*taps(column_falling, self.falling)))
            wishes = tuple(now if now == before else STAY for now, before in zip(wants, self.last))
            move_rising, move_falling = moves(self.rising, self.falling, *wishes)
            self.rising = (self.rising + move_rising) % PHASES
            self.falling = (self.falling + move_falling) % PHASES
            self.last = wants
        self.columns = columns
        return self.rising, self.falling
