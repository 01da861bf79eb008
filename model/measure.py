"""tadc measurements

Reads the records that the benches write, extracts the reversal codes of the
tracking loop, and computes the converter's figures: conversion time, mean
code error, DNL, INL and SNDR.
"""
import math

import numpy as np


class MeasureError(Exception):
    """A record that cannot give a figure."""


# Records

def load_record(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Lines that begin with # are notes and are passed over.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read the record ({error.strerror})") from None

    if not text.endswith("\n"):
        raise MeasureError(f"{path}: the record is truncated (its last line is unfinished)")
    lines = [line.split() for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise MeasureError(f"{path}: the record is empty")

    header = [name.lower() for name in lines[0]]
    missing = [name for name in columns if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path}: the record has no column {', '.join(missing)} (it has {' '.join(lines[0])})")

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} values where the header names {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: a value is not a number") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: the record holds fewer than two rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: the record holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards in the record")
    return {name: data[:, header.index(name.lower())] for name in ["time", *columns] if name.lower() in header}


def sample_cycles(record, period, first_sample):
    """Sample every column once a clock period, from first_sample on."""
    time = record["time"]
    stop = time[-1]
    if first_sample > stop:
        raise MeasureError(f"the record ends at {time[-1] * 1e9:.3f} ns, before the first sample")
    count = int(math.floor((stop - first_sample) / period + 1e-9)) + 1
    instants = first_sample + period * np.arange(count)
    samples = {"time": instants}
    for name, values in record.items():
        if name != "time":
            samples[name] = np.interp(instants, time, values)
    return samples


def to_integers(values, name, tolerance=0.2):
    """Round sampled bus values, refusing any that sit between two codes."""
    rounded = np.rint(values)
    worst = np.max(np.abs(values - rounded)) if len(values) else 0.0
    if worst > tolerance:
        raise MeasureError(f"{name} sits {worst:.2f} away from a whole code at a sample instant")
    return rounded.astype(int)


# Tracking loop

def reversal_codes(counts, top=256):
    """Codes of a count stream: the sum of the last maximum and minimum at each reversal.

    A step of zero at 0 or at the top is a step that the range blocked; it
    loads both extremes. A step of zero anywhere else is the hold, after which
    the first step only sets the direction. Returns (index, code) pairs, with
    index the sample at which the extreme was left, from the second reversal
    after a hold on.
    """
    counts = np.asarray(counts, dtype=int)
    codes = []
    direction = 0
    reversals = 0
    high = low = None
    for index in range(1, len(counts)):
        step = counts[index] - counts[index - 1]
        previous = counts[index - 1]
        if abs(step) > 1:
            raise MeasureError(f"the count jumps by {step} at sample {index}")

        if step == 0 and previous in (0, top):
            high = low = previous
            reversals += 1
        elif step == 0:
            direction = 0
            reversals = 0
            continue
        elif direction != 0 and step != direction:
            if direction > 0:
                high = previous
            else:
                low = previous
            reversals += 1
        else:
            direction = step
            continue

        direction = step if step != 0 else direction
        if reversals >= 2:
            codes.append((index, high + low))
    return codes


def conversion_time(times, codes, valid, ideal, tolerance=1.0):
    """First time from which VALID is high and |CODE/2 - ideal| <= tolerance to the end.

    Returns None when the condition does not hold at the last sample.
    """
    good = (np.asarray(valid) > 0.5) & (np.abs(np.asarray(codes) / 2.0 - ideal) <= tolerance)
    if not good[-1]:
        return None
    bad = np.nonzero(~good)[0]
    first = 0 if len(bad) == 0 else bad[-1] + 1
    return times[first]


def mean_code_error(codes, ideal, minimum=8):
    """|mean of CODE/2 - ideal| over the given reversal codes.

    A steady triangle of any height gives equal codes at every reversal, so
    eight codes, four whole periods, make a sound mean.
    """
    if len(codes) < minimum:
        raise MeasureError(f"only {len(codes)} reversal codes after convergence, {minimum} needed")
    return abs(np.mean(np.asarray(codes) / 2.0) - ideal)


def triangle_height(counts):
    """Largest swing between neighbouring turns of a count stream, in LSB."""
    counts = np.asarray(counts, dtype=int)
    moves = counts[np.concatenate(([True], np.diff(counts) != 0))]
    turns = [moves[index] for index in range(1, len(moves) - 1)
             if (moves[index] - moves[index - 1]) * (moves[index + 1] - moves[index]) < 0]
    if len(turns) < 2:
        raise MeasureError(f"the count stream turns {len(turns)} times, at least 2 needed")
    return int(np.max(np.abs(np.diff(turns))))


# Ladder

def gray_paths(values):
    """Down and up paths of the count from a quantity swept over its 512 states in Gray order.

    Step k of the sweep holds the state k ^ (k >> 1): bits 7 to 0 are the
    ladder code n and bit 8 is the termination bit t. The down path at code
    c is (n, t) = (c, 0), and at 256 (255, 1); the up path at c is
    (c - 1, 1), and at 0 (0, 0).
    """
    values = np.asarray(values, dtype=float)
    if len(values) != 512:
        raise MeasureError(f"the Gray-order sweep holds {len(values)} states, 512 expected")
    by_state = np.empty(512)
    for index, value in enumerate(values):
        by_state[index ^ (index >> 1)] = value
    down = np.concatenate((by_state[0:256], [by_state[256 + 255]]))
    up = np.concatenate(([by_state[0]], by_state[256:512]))
    return down, up


def linearity(levels):
    """DNL and INL of a transfer curve, in LSB of its own end-point line."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) < 3:
        raise MeasureError("a ladder needs at least three levels")
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if lsb <= 0:
        raise MeasureError("the ladder does not rise from its first to its last level")
    dnl = np.diff(levels) / lsb - 1.0
    inl = (levels - (levels[0] + lsb * np.arange(len(levels)))) / lsb
    return dnl, inl


def worst(values):
    """The entry of largest magnitude, with its sign and index."""
    values = np.asarray(values, dtype=float)
    index = int(np.argmax(np.abs(values)))
    return values[index], index


def absolute_error(levels, low, high):
    """Error of each level against the ideal line from low to high, in ideal LSB."""
    levels = np.asarray(levels, dtype=float)
    lsb = (high - low) / (len(levels) - 1)
    return (levels - (low + lsb * np.arange(len(levels)))) / lsb


# Spectrum

def reference_load(current_out_of_top, current_into_bottom, low, high):
    """Largest reference current, and the code error per ohm of reference source resistance.

    A source resistance R drops VREFP by its current times R and lifts VREFN
    by its current times R; level k moves by the share k/256 of the first and
    256-k of the second. The worst level's move per ohm is in LSB.
    """
    top = np.asarray(current_out_of_top, dtype=float)
    bottom = np.asarray(current_into_bottom, dtype=float)
    if len(top) != 257 or len(bottom) != 257:
        raise MeasureError(f"reference currents at {len(top)} and {len(bottom)} levels, 257 expected")
    lsb = (high - low) / 256
    if lsb <= 0:
        raise MeasureError("the references span no voltage")
    share = np.arange(257) / 256
    move = bottom * (1 - share) - top * share
    return float(max(np.max(np.abs(top)), np.max(np.abs(bottom)))), float(np.max(np.abs(move)) / lsb)


def blackman_harris(length):
    n = np.arange(length)
    x = 2.0 * np.pi * n / length
    return 0.35875 - 0.48829 * np.cos(x) + 0.14128 * np.cos(2 * x) - 0.01168 * np.cos(3 * x)


def sndr(samples, signal_bins=4, dc_bins=4):
    """SNDR in dB of a record holding one dominant tone.

    A four-term Blackman-Harris window is applied; the tone takes
    signal_bins on each side of its peak, and the lowest dc_bins are DC.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 64:
        raise MeasureError("a spectrum needs at least 64 samples")
    window = blackman_harris(len(samples))
    spectrum = np.abs(np.fft.rfft((samples - np.mean(samples)) * window)) ** 2
    spectrum[:dc_bins] = 0.0
    peak = int(np.argmax(spectrum))
    low, high = max(dc_bins, peak - signal_bins), min(len(spectrum), peak + signal_bins + 1)
    signal = np.sum(spectrum[low:high])
    rest = np.sum(spectrum) - signal
    if signal <= 0 or rest <= 0:
        raise MeasureError("the spectrum has no tone or no noise to compare")
    return 10.0 * math.log10(signal / rest)
