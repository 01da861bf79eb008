"""tadc calibration, cycle by cycle"""

PILOTS = 8
WINDOW_CYCLES = 1024
SETTLE_CYCLES = 256
FRACTION = 16
QUOTIENT_TOP = 12

# steps after a window's end: carries, quotient bits, serial bits, store
FLUSH_STEPS = 3
QUOTIENT_BITS = 14
SERIAL_STEPS = 15
STORE_STEP = FLUSH_STEPS + 2 * QUOTIENT_BITS + SERIAL_STEPS + 1

# a window without a maximum or a minimum stores this code
MISSING = -4096

IDLE, MEASURE, FINISH, DONE = range(4)


class CalibrationError(Exception):
    pass


def pilot_level(index):
    """Pilot input of window index, in LSB above VREFN."""
    if not 0 <= index < PILOTS:
        raise CalibrationError(f"no pilot {index}")
    return 16.5 + 32 * index


def rounded_mean(total, number):
    """round(16 total / number), halves up, as the machine's divider gives it."""
    return (2 * FRACTION * total + number) // (2 * number)


def stored_error(sum_max, number_max, sum_min, number_min, index):
    """Error of pilot index in sixteenths of an LSB, as the register holds it."""
    if number_max == 0 or number_min == 0:
        return MISSING
    quotient_max = rounded_mean(sum_max, number_max)
    quotient_min = rounded_mean(sum_min, number_min)
    if max(quotient_max, quotient_min) >= 1 << (QUOTIENT_TOP + 1):
        raise CalibrationError("mean beyond the divider's range")
    ideal = int(FRACTION * pilot_level(index))
    return (quotient_max + quotient_min + 1) // 2 - ideal


def window_error(maxima, minima, index):
    """Stored error of one window from the lists of its extremes."""
    return stored_error(sum(maxima), len(maxima), sum(minima), len(minima), index)


def correct(code, corrections):
    """CODE/2 less the error interpolated between the pilots, in LSB.

    corrections holds the eight registers in sixteenths of an LSB. Below
    the first pilot and above the last, the end pilot's error applies.
    """
    if len(corrections) != PILOTS:
        raise CalibrationError(f"{len(corrections)} corrections, not {PILOTS}")
    if any(value == MISSING for value in corrections):
        raise CalibrationError("a pilot window measured nothing")
    level = code / 2
    errors = [value / FRACTION for value in corrections]
    first, last = pilot_level(0), pilot_level(PILOTS - 1)
    if level <= first:
        return level - errors[0]
    if level >= last:
        return level - errors[-1]
    index = min(int((level - first) // 32), PILOTS - 2)
    share = (level - pilot_level(index)) / 32
    return level - (errors[index] + share * (errors[index + 1] - errors[index]))


class Calibration:
    """Registers of tadc_calibration, updated at each edge."""

    def __init__(self):
        self.power_down()

    def power_down(self):
        self.cal_sync = [0, 0]
        self.phase = IDLE
        self.pilot = 0
        self.cycle = 0
        self.window_end = False
        self.target = 0
        self.sum_max = self.sum_min = 0
        self.number_max = self.number_min = 0
        self.windows = []
        self.step = 0
        self.result = 0
        self.corrections = [0] * PILOTS
        self.corr = 0

    # Outputs between edges

    @property
    def cal_done(self):
        return self.phase == DONE

    def correction(self, index):
        """Correction register index."""
        return self.corrections[index]

    # One rising edge

    def clock(self, cal, logic, select):
        """logic holds max_taken, min_taken, count_max and count_min before the edge.

        cal and select are the inputs before the edge; corr then shows the
        register that select named.
        """
        calibrating = self.cal_sync[1]
        cal_sync = [int(bool(cal)), self.cal_sync[0]]

        # Windows
        phase, pilot, cycle, target = self.phase, self.pilot, self.cycle, self.target
        window_end = False
        if not calibrating:
            phase, pilot, cycle = IDLE, 0, 0
        elif self.phase == IDLE:
            phase, pilot, cycle = MEASURE, 0, 0
        elif self.phase == MEASURE:
            cycle = (self.cycle + 1) % WINDOW_CYCLES
            if self.cycle == WINDOW_CYCLES - 1:
                window_end, target = True, self.pilot
                if self.pilot == PILOTS - 1:
                    phase = FINISH
                else:
                    pilot = self.pilot + 1
        elif self.phase == FINISH:
            if self.step == STORE_STEP and self.target == PILOTS - 1:
                phase = DONE

        # Accumulators
        sums = [self.sum_max, self.number_max, self.sum_min, self.number_min]
        if self.phase == MEASURE and self.cycle >= SETTLE_CYCLES:
            if logic.max_taken:
                sums[0] += logic.count_max
                sums[1] += 1
            if logic.min_taken:
                sums[2] += logic.count_min
                sums[3] += 1
        else:
            sums = [0, 0, 0, 0]

        # Steps after the window: the error is known at once, and stored
        # at the step where the machine's divider and serial steps store it
        step, result = self.step, self.result
        if self.window_end:
            result = stored_error(self.sum_max, self.number_max,
                                  self.sum_min, self.number_min, self.target)
            step = 1
            self.windows.append((self.target, self.sum_max, self.number_max,
                                 self.sum_min, self.number_min))
        elif self.step == STORE_STEP:
            step = 0
        elif self.step:
            step = self.step + 1

        # Correction registers and their read
        self.corr = self.corrections[select]
        if self.step == STORE_STEP:
            self.corrections[self.target] = self.result

        self.cal_sync = cal_sync
        self.phase, self.pilot, self.cycle = phase, pilot, cycle
        self.window_end, self.target = window_end, target
        self.sum_max, self.number_max, self.sum_min, self.number_min = sums
        self.step, self.result = step, result
