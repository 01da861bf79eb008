"""tadc calibration gain

Usage: python3 model/calibration_gain.py PARAMETERS.json [...]

Runs the model with each parameter file (one mismatch sample of one corner,
written by the model bench), measures the eight pilots as the calibration
machine does, and prints each sample's mean-code error, INL and SNDR before
and after the correction that a controller applies to CODE.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import calibration  # noqa: E402
import loop  # noqa: E402
import model_bench  # noqa: E402
import measure  # noqa: E402

# A wake from mid-scale reaches any pilot within 128 steps after the
# 18-cycle release and hold, so the window starts 160 cycles in.
WAKE_CYCLES = 160
INPUTS = np.arange(4.3, 256.0, 8.0)
DC_CYCLES = 320


def extremes(counts):
    """Maxima and minima of a count stream at its turns."""
    maxima, minima = [], []
    moves = [counts[0]]
    for value in counts[1:]:
        if value != moves[-1]:
            moves.append(value)
    for index in range(1, len(moves) - 1):
        if moves[index] > moves[index - 1] and moves[index] > moves[index + 1]:
            maxima.append(int(moves[index]))
        elif moves[index] < moves[index - 1] and moves[index] < moves[index + 1]:
            minima.append(int(moves[index]))
    return maxima, minima


def pilot_corrections(parameters, seed):
    """The eight stored errors, in sixteenths of an LSB, from the model's own count."""
    corrections = []
    for index in range(calibration.PILOTS):
        level = calibration.pilot_level(index)
        cycles = WAKE_CYCLES + calibration.WINDOW_CYCLES
        result = loop.simulate(parameters, np.full(cycles, level), noise=True, seed=seed + index)
        window = result["count"][WAKE_CYCLES + calibration.SETTLE_CYCLES:]
        maxima, minima = extremes(window)
        corrections.append(calibration.window_error(maxima, minima, index))
    return corrections


def mean_codes(parameters, seed):
    """Mean CODE/2 after VALID at each steady input."""
    means = []
    for number, level in enumerate(INPUTS):
        result = loop.simulate(parameters, np.full(DC_CYCLES, level), noise=True, seed=seed + 100 + number)
        valid = np.nonzero(result["valid"])[0]
        if len(valid) == 0:
            raise measure.MeasureError(f"VALID never rises at input {level}")
        means.append(float(np.mean(result["code"][valid[0]:]) / 2))
    return np.array(means)


def unclipped(means):
    """Inputs whose mean code stays a whole LSB inside the range ends.

    A sample's offset can push the lowest or highest inputs past the end of
    the range, where the code saturates and no correction can recover it.
    """
    return (means > 1.0) & (means < 255.0)


def errors(means, keep):
    """Worst mean-code error, and INL about the best straight line, in LSB."""
    inputs, means = INPUTS[keep], means[keep]
    fit = np.polyval(np.polyfit(inputs, means, 1), inputs)
    return float(np.max(np.abs(means - inputs))), float(np.max(np.abs(means - fit)))


def sndr_pair(parameters, corrections, seed):
    """SNDR of the model's sine record, as CODE gives it and after the correction."""
    codes = model_bench.code_record(parameters, seed=seed)
    corrected = np.array([calibration.correct(2 * value, corrections) for value in codes])
    return measure.sndr(codes), measure.sndr(corrected)


def main(paths):
    if not paths:
        raise SystemExit("usage: calibration_gain.py PARAMETERS.json [...]")
    rows = []
    for number, path in enumerate(paths, start=1):
        parameters = loop.Parameters.load(path)
        print(f"calibration_gain: sample {number}, {parameters.corner} seed {parameters.seed}, "
              f"offset {parameters.offset_lsb:+.2f} LSB")
        corrections = pilot_corrections(parameters, seed=1000 * number)
        means = mean_codes(parameters, seed=1000 * number)
        corrected = np.array([calibration.correct(2 * value, corrections) for value in means])
        keep = unclipped(means)
        before, after = errors(means, keep), errors(corrected, keep)
        sndr_before, sndr_after = sndr_pair(parameters, corrections, seed=1000 * number)
        rows.append((number, parameters.corner, parameters.seed, int(np.sum(keep)),
                     *before, *after, sndr_before, sndr_after))
        print(f"calibration_gain: corrections {[value / calibration.FRACTION for value in corrections]} LSB")

    print()
    print(f"| Sample | Corner | Seed | Inputs of {len(INPUTS)} inside the range | Mean-code error before (LSB) "
          "| INL before (LSB) | Mean-code error after (LSB) | INL after (LSB) | SNDR before (dB) | SNDR after (dB) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row[0]} | {row[1]} | {row[2]} | {row[3]} | {row[4]:.2f} | {row[5]:.2f} | {row[6]:.2f} "
              f"| {row[7]:.2f} | {row[8]:.1f} | {row[9]:.1f} |")
    worst = max(row[6] for row in rows)
    print(f"\ncalibration_gain: worst mean-code error after the correction {worst:.2f} LSB "
          f"({'within' if worst <= 1.0 else 'beyond'} 1 LSB)")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (loop.ParameterError, calibration.CalibrationError, measure.MeasureError) as error:
        raise SystemExit(f"calibration_gain: {error}")
