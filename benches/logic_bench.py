"""tadc logic bench

Usage: logic_bench.py [CASE ...]
"""
import os
import random
import sys
import time
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "model"))

import digital  # noqa: E402
from calibration import Calibration, FRACTION, PILOTS, WINDOW_CYCLES, SETTLE_CYCLES, pilot_level  # noqa: E402
from logic import Logic  # noqa: E402

CASES = os.path.join(digital.ROOT, "tests", "cases", "logic_cases.toml")
PRINTED_PER_CASE = 40
CALIBRATION_TOLERANCE = 0.1
WINDOW_MARGIN = 2


class CaseError(Exception):
    pass


def load_cases(path=CASES):
    with open(path, "rb") as handle:
        cases = tomllib.load(handle).get("case", [])
    if not cases:
        raise CaseError(f"no cases in {path}")
    names = [case["name"] for case in cases]
    if len(set(names)) != len(names):
        raise CaseError("case names repeat")
    return cases


def level_at(points, cycle):
    """Level held from the last point at or before cycle."""
    value = None
    for start, level in points:
        if start <= cycle:
            value = level
    if value is None:
        raise CaseError(f"no level at cycle {cycle}")
    return value


def input_at(points, cycle):
    """Piecewise-linear input at cycle."""
    if cycle <= points[0][0]:
        return points[0][1]
    for (start, low), (end, high) in zip(points, points[1:]):
        if start <= cycle <= end:
            return low + (high - low) * (cycle - start) / (end - start)
    return points[-1][1]


class Comparator:
    """Decides up (1) when VIN, offset and noise exceed the DAC level by the threshold.

    After an up decision the threshold is -hysteresis_up, after a down
    decision +hysteresis_down, so unequal values skew the triangle about
    the input. A tie decides down.
    """

    def __init__(self, offset=0.0, noise=0.0, hysteresis_up=0.0, hysteresis_down=0.0, seed=1):
        self.offset, self.noise = offset, noise
        self.hysteresis_up, self.hysteresis_down = hysteresis_up, hysteresis_down
        self.random = random.Random(seed)
        self.last = 0

    def decide(self, vin, level):
        difference = vin + self.offset - level
        if self.noise:
            difference += self.random.gauss(0.0, self.noise)
        threshold = -self.hysteresis_up if self.last else self.hysteresis_down
        self.last = int(difference > threshold)
        return self.last


def expected_run(case):
    """Closed loop in the model: stimulus lines and expected outputs a cycle."""
    cycles = case["cycles"]
    pd_points = case["pd"]
    cal_points = case.get("cal", [[0, 0]])
    glitches = set(case.get("glitches", []))
    comparator = Comparator(case.get("offset", 0.0), case.get("noise", 0.0),
                            case.get("hysteresis_up", 0.0), case.get("hysteresis_down", 0.0),
                            case.get("seed", 1))
    select_random = random.Random(case.get("seed", 1) + 1000)
    if level_at(pd_points, 0) != 1:
        raise CaseError(f"{case['name']}: PD must start high, the design has no other reset")

    logic, machine = Logic(), Calibration()
    lines, expected, events = [], [], []
    cmp = pd = cal = select = 0
    for cycle in range(cycles):
        # rising edge
        if cycle > 0:
            if pd:
                machine.power_down()
            else:
                machine.clock(cal, logic, select)
            logic.clock(cmp, pd)

        # inputs within the cycle
        pd = level_at(pd_points, cycle)
        glitch = cycle in glitches and not pd
        cal = level_at(cal_points, cycle)
        select = select_random.randrange(PILOTS)
        if pd or glitch:
            logic.power_down()
            machine.power_down()

        expected.append({"d": logic.d, "t": logic.t, "code": logic.code, "valid": logic.valid,
                         "pilot": machine.pilot, "corr": machine.corr,
                         "cal_done": machine.cal_done, "reset": bool(pd or glitch)})
        events.append((logic.max_taken, logic.min_taken, logic.count_max, logic.count_min, select))

        if case["input"] == "pilot":
            vin = pilot_level(machine.pilot)
        else:
            vin = input_at(case["input"], cycle)
        cmp = comparator.decide(vin, logic.count)
        lines.append(digital.stimulus_line(cmp, pd, glitch, cal, select))
    return lines, expected, events, machine


def compare(name, expected, trace):
    mismatches = []
    for cycle, (want, got) in enumerate(zip(expected, trace)):
        for signal in digital.SIGNALS:
            value = digital.bits(signal, want[signal])
            if got[signal] != value:
                mismatches.append((name, cycle, signal, value, got[signal]))
    return mismatches + check_steps(name, expected, trace)


def check_steps(name, expected, trace):
    """Every edge outside a reset moves the count n + t by one step at most."""
    misses = []
    for cycle in range(1, len(trace)):
        if expected[cycle]["reset"] or expected[cycle - 1]["reset"]:
            continue
        before, after = trace[cycle - 1], trace[cycle]
        if any(digital.unknown(row[signal]) for row in (before, after) for signal in ("d", "t")):
            continue
        step = int(after["d"], 2) + int(after["t"]) - int(before["d"], 2) - int(before["t"])
        if abs(step) > 1:
            misses.append((name, cycle, "step of n + t", "at most 1", str(step)))
    return misses


def signed(value, width):
    number = int(value, 2)
    return number - (1 << width) if number >> (width - 1) else number


def window_starts(case, expected):
    """Window starts of the last calibration run, from CAL and PILOT alone."""
    cal_points = case.get("cal", [])
    rises = [start for (start, level), (_, before) in zip(cal_points[1:], cal_points)
             if level and not before]
    if cal_points and cal_points[0][1]:
        rises.insert(0, cal_points[0][0])
    if not rises:
        return []
    starts = [rises[-1] + 3]
    for cycle in range(starts[0] + 1, len(expected)):
        if expected[cycle]["pilot"] != expected[cycle - 1]["pilot"] and len(starts) < PILOTS:
            starts.append(cycle)
    return starts


def check_calibration(case, expected, events, trace):
    """Stored errors in Icarus against the means of the extremes in each window."""
    done = [cycle for cycle, row in enumerate(expected) if row["cal_done"]]
    if not done:
        return []
    starts = window_starts(case, expected)
    if len(starts) != PILOTS:
        return [(case["name"], done[0], "windows", PILOTS, len(starts))]

    # read each register where SELECT last pointed at it; CORR shows the
    # register that SELECT named in the cycle before
    registers = {}
    for cycle in range(done[0] + 1, len(expected)):
        value = trace[cycle]["corr"]
        registers[events[cycle - 1][4]] = None if digital.unknown(value) else signed(value, 13)

    misses = []
    for pilot, start in enumerate(starts):
        first = start + SETTLE_CYCLES + WINDOW_MARGIN
        last = start + WINDOW_CYCLES - WINDOW_MARGIN
        maxima = [event[2] for event in events[first:last] if event[0]]
        minima = [event[3] for event in events[first:last] if event[1]]
        if not maxima or not minima:
            misses.append((case["name"], start, f"pilot {pilot}", "extremes", "none"))
            continue
        error = (sum(maxima) / len(maxima) + sum(minima) / len(minima)) / 2 - pilot_level(pilot)
        stored = registers.get(pilot)
        text = "unread" if stored is None else f"{stored / FRACTION:+.4f}"
        print(f"logic: {case['name']} pilot {pilot} at {pilot_level(pilot)} LSB: "
              f"stored {text} LSB, extremes give {error:+.4f} LSB")
        if stored is None or abs(stored / FRACTION - error) > CALIBRATION_TOLERANCE:
            misses.append((case["name"], start, f"corr of pilot {pilot}", f"{error:+.4f}", text))
    return misses


def main(names):
    started = time.monotonic()
    cases = load_cases()
    if names:
        unknown = set(names) - {case["name"] for case in cases}
        if unknown:
            raise CaseError(f"no case {', '.join(sorted(unknown))}")
        cases = [case for case in cases if case["name"] in names]

    folder = digital.output_folder("logic")
    print(f"logic: compiling tadc_digital with the kit's cell models in {folder}")
    program = digital.compile_bench(folder)

    failures = 0
    missed = []
    for case in cases:
        name = case["name"]
        lines, expected, events, _ = expected_run(case)
        trace = digital.run(program, folder, name, lines)
        mismatches = compare(name, expected, trace)
        mismatches += check_calibration(case, expected, events, trace)
        for mismatch in mismatches[:PRINTED_PER_CASE]:
            print("logic: mismatch case %s cycle %d %s expected %s got %s" % mismatch)
        if len(mismatches) > PRINTED_PER_CASE:
            print(f"logic: case {name}: {len(mismatches) - PRINTED_PER_CASE} more mismatches not printed")
        print(f"logic: case {name}, {case['cycles']} cycles, {len(mismatches)} mismatches")
        failures += len(mismatches)
        if mismatches:
            missed.append(name)

    print(f"logic: {len(cases)} cases, {len(missed)} missed{': ' + ', '.join(missed) if missed else ''}")
    print(f"failures = {failures}")
    print(f"wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (digital.SimulationError, CaseError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
