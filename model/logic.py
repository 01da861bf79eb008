"""tadc logic, cycle by cycle

One call of Logic.clock is one rising edge of CLK, with CMP as the
direction flip-flop captures it and PD as it stands at that edge.
"""

MID_COUNT = 128
TOP_COUNT = 256
HOLD_CYCLES = 16


class Logic:
    """Registers of tadc_logic (rtl/tadc_logic.sv), updated at each edge."""

    def __init__(self):
        self.power_down()

    def power_down(self):
        self.release_sync = [1, 1]
        self.hold_count = 0
        self.running = False
        self.up_state = (MID_COUNT, 0)
        self.down_state = (MID_COUNT, 0)
        self.direction = 0
        self.stepped = False
        self.last_stepped = False
        self.last_direction = 0
        self.previous_count = MID_COUNT
        self.count_max = MID_COUNT
        self.count_min = MID_COUNT
        self.code = 2 * MID_COUNT
        self.reversals = 0
        self.valid = False
        self.max_taken = False
        self.min_taken = False

    # Outputs between edges

    @property
    def state(self):
        return self.up_state if self.direction else self.down_state

    @property
    def d(self):
        return self.state[0]

    @property
    def t(self):
        return self.state[1]

    @property
    def count(self):
        return self.state[0] + self.state[1]

    # Next states of the redundant count {n, t}

    def up_next(self):
        n, t = self.state
        if not t:
            return (n, 1)
        if n != 255:
            return (n + 1, 1)
        return (n, t)

    def down_next(self):
        n, t = self.state
        if t:
            return (n, 0)
        if n != 0:
            return (n - 1, 0)
        return (n, t)

    # One rising edge

    def clock(self, cmp, pd):
        if pd:
            self.power_down()
            return

        count = self.count
        blocked = self.stepped and ((self.direction and self.previous_count == TOP_COUNT)
                                    or (not self.direction and self.previous_count == 0))
        reversal = self.stepped and self.last_stepped and self.direction != self.last_direction

        # Synchroniser and hold
        sync_out = self.release_sync[1]
        release_sync = [0, self.release_sync[0]]
        if sync_out:
            hold_count, running = 0, False
        elif not self.running:
            hold_count, running = (self.hold_count + 1) % 32, self.hold_count == HOLD_CYCLES - 1
        else:
            hold_count, running = self.hold_count, True

        # State registers
        if self.running:
            up_state, down_state = self.up_next(), self.down_next()
        else:
            up_state, down_state = (MID_COUNT, 0), (MID_COUNT, 0)

        # Direction flip-flop, held reset by RESET_B = running
        direction = int(bool(cmp)) if self.running else 0

        # Extremes and code
        count_max, count_min, code = self.count_max, self.count_min, self.code
        reversals, valid = self.reversals, self.valid
        max_taken = min_taken = False
        if not self.stepped:
            reversals, valid = 0, False
        elif blocked:
            count_max = count_min = self.previous_count
            max_taken = min_taken = True
            code = 2 * self.previous_count
            reversals = min(reversals + 1, 2)
            valid = valid or self.reversals == 1
        elif reversal:
            if self.last_direction:
                count_max = self.previous_count
                max_taken = True
                code = self.previous_count + self.count_min
            else:
                count_min = self.previous_count
                min_taken = True
                code = self.count_max + self.previous_count
            reversals = min(reversals + 1, 2)
            valid = valid or self.reversals == 1

        # Remember the step just taken
        self.last_stepped = self.stepped
        self.stepped = self.running
        self.last_direction = self.direction
        self.previous_count = count

        self.release_sync = release_sync
        self.hold_count, self.running = hold_count, running
        self.up_state, self.down_state = up_state, down_state
        self.direction = direction
        self.count_max, self.count_min, self.code = count_max, count_min, code
        self.reversals, self.valid = reversals, valid
        self.max_taken, self.min_taken = max_taken, min_taken
