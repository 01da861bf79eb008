"""tadc reset test

Usage: reset_bench.py
"""
import os
import random
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import digital  # noqa: E402

SEED = 17
UNKNOWN_CYCLES = 3
RELEASES = [9, 9000]
POWER_DOWN = 8800
CAL_RISE = 40
CYCLES = 9400
SYNCHRONISER_EDGES = 2
PRINTED = 20


def stimulus(seed=SEED):
    """Lines a cycle: unknown at first, PD high until the first release."""
    draw = random.Random(seed)
    lines, checked = [], []
    pd_high = True
    for cycle in range(CYCLES):
        if cycle in RELEASES:
            pd_high = False
        if cycle == POWER_DOWN:
            pd_high = True
        select = draw.randrange(8)
        if cycle < UNKNOWN_CYCLES:
            lines.append(f"x x 0 0 {select:03b}")
        elif pd_high:
            lines.append(f"x 1 0 0 {select:03b}")
        else:
            cal = int(cycle >= CAL_RISE)
            lines.append(digital.stimulus_line(draw.randrange(2), 0, False, cal, select))
        checked.append(cycle >= RELEASES[0] + SYNCHRONISER_EDGES)
    return lines, checked


def main():
    started = time.monotonic()
    folder = digital.output_folder("reset")
    print(f"reset: compiling tadc_digital with the kit's cell models in {folder}")
    program = digital.compile_bench(folder)
    lines, checked = stimulus()
    print(f"reset: {CYCLES} cycles, PD released at cycles {RELEASES[0]} and {RELEASES[1]}")
    trace = digital.run(program, folder, "reset", lines)

    before = sum(digital.unknown(trace[0][signal]) for signal in digital.SIGNALS)
    print(f"reset: {before} of {len(digital.SIGNALS)} outputs unknown in the first cycle")

    unknowns = 0
    for cycle, row in enumerate(trace):
        if not checked[cycle]:
            continue
        for signal in digital.SIGNALS:
            if digital.unknown(row[signal]):
                unknowns += 1
                if unknowns <= PRINTED:
                    print(f"reset: cycle {cycle} {signal} = {row[signal]}")
    print(f"reset: {sum(checked)} cycles checked")
    print(f"unknown_outputs = {unknowns}")
    print(f"wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except digital.SimulationError as error:
        print(f"reset: {error}", file=sys.stderr)
        sys.exit(1)
