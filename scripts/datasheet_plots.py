"""Datasheet plots

Usage: python3 scripts/datasheet_plots.py [SPEC_FOLDER] [OUT_FOLDER] [PLOT ...]

PLOT is ladder, wake, bias or spectrum; without one, every plot is drawn.
"""
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

import measure  # noqa: E402
import post  # noqa: E402

FIGURE_SIZE = (6.4, 3.6)
DPI = 100


def worst_case(folder, row, bench, larger_is_worse=True):
    """The run folder of a row's worst value, from signoff's values.csv."""
    with open(os.path.join(folder, "values.csv")) as handle:
        rows = [entry for entry in csv.DictReader(handle) if entry["row"] == row]
    if not rows:
        raise SystemExit(f"datasheet_plots: no values of row {row} in {folder}/values.csv")
    values = [float(entry["value"]) for entry in rows]
    # Break ties towards the slow corners
    order = ["ss_cold", "ss_hot", "ff_hot", "tt"]
    worst = max(values) if larger_is_worse else min(values)
    ties = [index for index, value in enumerate(values) if value == worst]
    ties.sort(key=lambda index: next((rank for rank, name in enumerate(order)
                                      if rows[index]["where"].startswith(name)), len(order)))
    index = ties[0]
    where = rows[index]["where"].replace(" ", "_").replace("=", "_")
    path = os.path.join(folder, bench, where)
    if not os.path.isdir(path):
        raise SystemExit(f"datasheet_plots: no run folder {path} for row {row}")
    return path, rows[index]["where"], values[index]


def save(figure, target):
    figure.tight_layout()
    figure.savefig(target, dpi=DPI)
    plt.close(figure)
    print(f"datasheet_plots: wrote {target}")


# Transfer curve and linearity of the extracted ladder

def ladder_plot(folder, target):
    samples = sorted(name for name in os.listdir(os.path.join(folder, "ladder")) if name.startswith("tt_sample_"))
    if not samples:
        raise SystemExit("datasheet_plots: no ladder samples at tt")
    figure, (transfer, dnl_axis, inl_axis) = plt.subplots(3, 1, figsize=(6.4, 6.4), sharex=True)
    for name in samples:
        record = post.ladder_paths(os.path.join(folder, "ladder", name))
        levels = np.asarray(record["up"])
        lsb = (np.median(record["refp"]) - np.median(record["refn"])) / 256
        dnl, inl = measure.linearity(levels)
        codes = np.arange(len(levels))
        if name == samples[0]:
            transfer.plot(codes, (levels - np.median(record["refn"])) / lsb, color="black", linewidth=0.8)
        dnl_axis.plot(codes[1:len(dnl) + 1], dnl, linewidth=0.4, alpha=0.5)
        inl_axis.plot(codes[:len(inl)], inl, linewidth=0.4, alpha=0.5)
    transfer.set_ylabel("VDAC (LSB)")
    transfer.set_title(f"Extracted ladder at tt, {len(samples)} mismatch samples")
    dnl_axis.set_ylabel("DNL (LSB)")
    inl_axis.set_ylabel("INL (LSB)")
    inl_axis.set_xlabel("DAC level")
    for axis in (transfer, dnl_axis, inl_axis):
        axis.grid(True, linewidth=0.3)
    save(figure, target)


# Wake at the worst corner

def wake_plot(folder, target):
    path, where, value = worst_case(folder, "wake", "wake")
    stream = post.cycle_stream(path)
    times = (stream["time"] - stream["release"]) * 1e9
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.step(times, stream["count"], where="post", linewidth=0.8, label="count (D and T)")
    valid = stream["valid"]
    axis.plot(times[valid], stream["code"][valid] / 2.0, ".", markersize=2, label="CODE/2 with VALID")
    axis.axhline(stream["ideal"], color="grey", linewidth=0.5, label="input")
    axis.axvline(value, color="red", linewidth=0.5, label=f"converted, {value:g} ns")
    axis.set_xlabel("time after power-down release (ns)")
    axis.set_ylabel("LSB")
    axis.set_title(f"Wake at 3/4 scale, {where}, extracted core")
    axis.legend(fontsize=7, loc="lower right")
    axis.grid(True, linewidth=0.3)
    save(figure, target)


# Model spectrum at the worst corner

def spectrum_plot(folder, target):
    path, where, value = worst_case(folder, "sndr", "model", larger_is_worse=False)
    record = measure.load_record(os.path.join(path, "codes.txt"), ["code"])
    codes = record["code"]
    window = measure.blackman_harris(len(codes))
    spectrum = np.abs(np.fft.rfft((codes - np.mean(codes)) * window)) ** 2
    spectrum_db = 10 * np.log10(spectrum / np.max(spectrum) + 1e-30)
    frequency = np.fft.rfftfreq(len(codes), d=2.5e-9) / 1e6
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.plot(frequency, spectrum_db, linewidth=0.5)
    axis.set_xscale("log")
    axis.set_ylim(-140, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dB below the signal")
    axis.set_title(f"Model, 100 kHz at 90 % of full scale, {where}: SNDR {value:.1f} dB")
    axis.grid(True, linewidth=0.3)
    save(figure, target)


# Bias start-up at both temperature ends

def bias_plot(folder, target):
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for name in sorted(os.listdir(os.path.join(folder, "bias"))):
        if not (name.startswith("ss_cold") or name.startswith("ff_hot")):
            continue
        record = measure.load_record(os.path.join(folder, "bias", name, "startup.txt"), ["ib_record"])
        keep = (record["time"] > 150e-9) & (record["time"] < 400e-9)
        axis.plot((record["time"][keep] - 200e-9) * 1e9, record["ib_record"][keep] * 1e6, linewidth=0.8,
                  label=name.replace("_temp_", ", ") + " C")
    axis.set_xlabel("time after power-down release (ns)")
    axis.set_ylabel("bias current (uA)")
    axis.set_title("Bias start-up, schematic")
    axis.legend(fontsize=7)
    axis.grid(True, linewidth=0.3)
    save(figure, target)


PLOTS = {
    "ladder": (ladder_plot, "datasheet_ladder.png"),
    "wake": (wake_plot, "datasheet_wake.png"),
    "bias": (bias_plot, "datasheet_bias.png"),
    "spectrum": (spectrum_plot, "datasheet_spectrum.png"),
}


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/tadc/spec"
    out = sys.argv[2] if len(sys.argv) > 2 else "doc"
    names = sys.argv[3:] or list(PLOTS)
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        raise SystemExit(f"datasheet_plots: unknown plot {', '.join(unknown)}; the plots are {', '.join(PLOTS)}")
    for name in names:
        plot, target = PLOTS[name]
        plot(folder, os.path.join(out, target))


if __name__ == "__main__":
    main()
