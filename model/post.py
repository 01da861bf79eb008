"""tadc bench figures

Run after a bench deck, from the project's root, with the bench's name:
python3 model/post.py wake|dc|slew|ladder [FOLDER]. It reads the record
that the deck wrote in FOLDER (default $SIGNOFF_DIR) and prints the figures
as "name = value".
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

STREAM_COLUMNS = ["clk", "pd", "count", "code", "valid", "ideal", "level"]
# The specification's conversion time after power-down release; a wake run
# that ends earlier without a valid code cannot bound it.
WAKE_LIMIT = 400e-9


# Clock and release

def crossings(time, values, level, rising):
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def cycle_stream(folder):
    """The loop's state once a cycle, halfway between rising clock edges."""
    record = measure.load_record(os.path.join(folder, "stream.txt"), STREAM_COLUMNS)
    time = record["time"]
    half = 0.5 * float(np.median(record["level"]))
    if half <= 0:
        raise MeasureError("the logic level in the record is not positive")

    releases = crossings(time, record["pd"], half, rising=False)
    if len(releases) != 1:
        raise MeasureError(f"the record holds {len(releases)} power-down releases, one expected")
    release = releases[0]

    edges = crossings(time, record["clk"], half, rising=True)
    edges = edges[edges > release]
    if len(edges) < 8:
        raise MeasureError(f"only {len(edges)} clock edges after the release")
    # The mean over the whole record: a single edge can sit a few
    # picoseconds off where the simulator takes longer steps, and the slew
    # figure needs the period to 0.01 %.
    period = float((edges[-1] - edges[0]) / (len(edges) - 1))

    samples = measure.sample_cycles(record, period, edges[0] + 0.5 * period)
    level = 2.0 * half
    return {
        "release": release,
        "period": period,
        "time": samples["time"],
        "count": measure.to_integers(samples["count"] / level, "the count"),
        "code": measure.to_integers(samples["code"] / level, "CODE"),
        "valid": samples["valid"] / level > 0.5,
        "ideal": float(np.median(record["ideal"])),
        "ideal_track": samples["ideal"],
    }


# Benches

def wake(folder):
    stream = cycle_stream(folder)
    times = stream["time"] - stream["release"]
    shown = None
    for time, code, valid in zip(times, stream["code"], stream["valid"]):
        if (code, valid) != shown:
            print(f"wake: {time * 1e9:7.1f} ns  CODE/2 = {code / 2:6.1f}  VALID = {int(valid)}")
            shown = (code, valid)

    settled = measure.conversion_time(times, stream["code"], stream["valid"], stream["ideal"])
    if settled is None:
        if times[-1] < WAKE_LIMIT:
            raise MeasureError(f"CODE/2 is not within 1 LSB of {stream['ideal']} with VALID high at the end of "
                               f"the run, {times[-1] * 1e9:.1f} ns after the release, which is too short to "
                               f"bound the conversion time")
        print(f"wake: CODE/2 is not within 1 LSB of {stream['ideal']} with VALID high at the end of the run; "
              "the figure below is the length of the run, a lower bound")
        settled = times[-1]
    print(f"t_conv_ns = {settled * 1e9:.2f}")


def dc(folder):
    stream = cycle_stream(folder)
    valid = np.nonzero(stream["valid"])[0]
    if len(valid) == 0:
        raise MeasureError("VALID never rises in the run")
    first = valid[0]
    reversals = [(index, code) for index, code in measure.reversal_codes(stream["count"]) if index >= first]

    # The logic's CODE follows each reversal of the count one cycle later.
    for index, code in reversals:
        if index + 1 < len(stream["code"]) and stream["code"][index + 1] != code:
            raise MeasureError(f"the logic's CODE {stream['code'][index + 1]} after sample {index} "
                               f"differs from the count stream's {code}")

    codes = [code for _, code in reversals]
    error = measure.mean_code_error(codes, stream["ideal"])
    triangle = measure.triangle_height(stream["count"][first:])
    print(f"dc: {len(codes)} reversal codes after VALID, mean CODE/2 = {np.mean(codes) / 2:.3f}, "
          f"ideal {stream['ideal']}")
    print(f"error_lsb = {error:.4f}")
    print(f"triangle_lsb = {triangle}")
    return {"stream": stream, "mean_code": float(np.mean(codes) / 2), "triangle": triangle,
            "samples": len(stream["count"])}


def slew(folder):
    stream = cycle_stream(folder)
    counts = stream["count"]
    # A threshold well below an LSB a cycle: the recorded PWL source carries
    # solver residue of up to 1e-10 LSB before its ramp.
    ramp = np.nonzero(np.diff(stream["ideal_track"]) > 1e-3)[0]
    if len(ramp) < 64:
        raise MeasureError(f"the input ramps over only {len(ramp)} cycles of the run")
    # Skip the first cycles of the ramp, where the count catches up.
    start, stop = ramp[0] + 16, ramp[-1]
    slope = np.polyfit(np.arange(start, stop + 1), counts[start:stop + 1], 1)[0]
    frequency = slope / (stream["period"] * np.pi * 255.0)
    print(f"slew: the count climbs {counts[stop] - counts[start]} LSB in {stop - start} cycles")
    print(f"slope_lsb_per_cycle = {slope:.4f}")
    print(f"f_max_khz = {frequency / 1e3:.2f}")


def ladder_paths(folder):
    """Both paths' levels, the references and their currents along the down path.

    The ladder levels bench writes states.txt, the count's 512 states in
    Gray order; the design bench ladder writes levels.txt, the two paths in
    order of code.
    """
    states = os.path.join(folder, "states.txt")
    if not os.path.exists(states):
        return measure.load_record(os.path.join(folder, "levels.txt"),
                                   ["up", "down", "refp", "refn", "irefp", "irefn"])
    record = measure.load_record(states, ["v(vdac)", "v(vrefp)", "v(vrefn)", "irefp", "irefn"])
    down, up = measure.gray_paths(record["v(vdac)"])
    paths = {"up": up, "down": down}
    for name, column in (("refp", "v(vrefp)"), ("refn", "v(vrefn)"), ("irefp", "irefp"), ("irefn", "irefn")):
        paths[name] = measure.gray_paths(record[column])[0]
    return paths


def ladder(folder):
    record = ladder_paths(folder)
    low, high = float(np.median(record["refn"])), float(np.median(record["refp"]))
    worst_dnl = worst_inl = worst_error = 0.0
    for path in ("up", "down"):
        levels = record[path]
        if len(levels) != 257:
            raise MeasureError(f"the {path} path holds {len(levels)} levels, 257 expected")
        dnl, inl = measure.linearity(levels)
        dnl_value, dnl_code = measure.worst(dnl)
        inl_value, inl_code = measure.worst(inl)
        error_value, error_code = measure.worst(measure.absolute_error(levels, low, high))
        print(f"ladder: {path} path: worst DNL {dnl_value:+.4f} LSB at code {dnl_code}, "
              f"worst INL {inl_value:+.4f} LSB at code {inl_code}, "
              f"worst absolute error {error_value:+.4f} LSB at code {error_code}")
        worst_dnl = max(worst_dnl, abs(dnl_value))
        worst_inl = max(worst_inl, abs(inl_value))
        worst_error = max(worst_error, abs(error_value))
    print(f"dnl_max_lsb = {worst_dnl:.4f}")
    print(f"inl_max_lsb = {worst_inl:.4f}")
    print(f"abs_error_max_lsb = {worst_error:.4f}")

    # References' current and the code error per ohm of source resistance
    current, error = measure.reference_load(record["irefp"], record["irefn"], low, high)
    print(f"ref_current_ua = {current * 1e6:.2f}")
    print(f"ref_error_lsb_per_ohm = {error:.5f}")


BENCHES = {"wake": wake, "dc": dc, "slew": slew, "ladder": ladder}


def main():
    if len(sys.argv) not in (2, 3) or sys.argv[1] not in BENCHES:
        raise SystemExit(f"usage: post.py {'|'.join(BENCHES)} [FOLDER]")
    folder = sys.argv[2] if len(sys.argv) == 3 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("post.py: no folder given and SIGNOFF_DIR is not set")
    try:
        BENCHES[sys.argv[1]](folder)
    except MeasureError as error:
        raise SystemExit(f"post.py {sys.argv[1]}: {error}")


if __name__ == "__main__":
    main()
