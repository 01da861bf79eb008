"""tadc model parameters from block runs

Simulates the extracted core through $SIGNOFF_HEADER and $SIGNOFF_NETLIST
at the corner and sample that signoff gives, and reduces the runs to the
model's Parameters. Two ngspice runs: a static one (ladder levels, the
preamplifier's trip point, .noise) and one short clocked run of the core
with the loop's step path in the kit's cells.
"""
import math
import os
import re
import subprocess
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import measure  # noqa: E402
from loop import LSB, VREFN, Parameters  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PERIOD = 2.5e-9
BOLTZMANN = 1.380649e-23

# Steps of the clocked run's input staircases, in LSB about the static trip
# point: fine near it, coarse out to 8 LSB, because the latch's own offset
# under mismatch moves the clocked trip point by several LSB from the
# preamplifier's static one. 15 steps, 0.6 LSB apart near it, moved the
# hysteresis at ss_cold by 0.16 LSB and the memory by 0.07.
STAIRCASE = [-8.0, -6.0, -4.5, -3.2, -2.2, -1.5, -1.0, -0.6, -0.3, 0.0, 0.3, 0.6, 1.0, 1.5, 2.2, 3.2, 4.5, 6.0, 8.0]
NEAR_STAIRCASE = [-8.0, -4.5, -2.2, -1.0, -0.3, 0.3, 1.0, 2.2, 4.5, 8.0]
# The run starts from its operating point, so two cycles settle it: the
# figures are the same as after four.
SETTLE_CYCLES = 2
# Step of the dc sweep for the preamplifier's trip point, in LSB; its
# output is linear over a step, so the interpolated balance moves by under
# 1e-4 LSB against a tenth of an LSB.
TRIP_STEP = 0.5
# Input of the memory cycles above the trip point, in LSB: the steady
# triangle's pattern, +0.3 and -0.7 LSB in turn.
MEMORY_INPUT = 0.3
TOGGLE_CYCLES = 8
NEAR_TOGGLE_CYCLES = 6
LARGE_STEP = 4
SETUP_FIRST = 300e-12
SETUP_STEP = 15e-12
SETUP_CYCLES = 20


class SimulationError(Exception):
    """An ngspice run that failed or printed no figure."""


# Environment

def environment():
    """The corner and sample that signoff gives, from the environment."""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDD",
             "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} not set")
    seed = os.environ.get("SIGNOFF_SEED") or "0"
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": os.environ["SIGNOFF_DIR"],
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vddd": float(os.environ["SIGNOFF_VDDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "seed": int(seed),
    }


def run_ngspice(folder, name, deck):
    """Run one deck in folder; return its log. Any ngspice error fails."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    elapsed = time.monotonic() - start
    errors = [line for line in log.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "aborted" in line.lower()]
    if result.returncode != 0 or errors:
        raise SimulationError(f"{name}: ngspice failed ({errors[:3] or 'exit ' + str(result.returncode)}), "
                              f"see {path[:-3]}.log")
    print(f"parameters: {name} run took {elapsed:.1f} s", flush=True)
    return log


def figure(log, name):
    """The value that a deck echoed as 'NAME = value'."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if not found:
        raise SimulationError(f"the run printed no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise SimulationError(f"the run printed {name} = {found[-1]}, not a number") from None
    if not math.isfinite(value):
        raise SimulationError(f"the run printed {name} = {value}")
    return value


# Static run

def gray_index(state):
    """The index whose Gray code is state."""
    index = 0
    while state:
        index ^= state
        state >>= 1
    return index


def static_deck(env, code, level_codes=None, noise=True):
    """Ladder levels, the preamplifier's trip point at code and its .noise.

    level_codes None sweeps all 512 states of the count in one Gray-order
    sweep (benches/ladder_gray_fixture.spice); otherwise both paths are
    swept over the codes of that list, which must be consecutive.
    """
    fixture = "ladder_fixture.spice" if level_codes is not None else "ladder_gray_fixture.spice"
    lines = [
        "tadc model static block run",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT}/benches/{fixture}",
        ".options method=gear reltol=1e-4",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    # Both paths are swept: the switches' on-resistance differs between
    # their VREFP and VREFN sides, so a leg's weight depends on the code and
    # the up path is no shifted copy of the down path.
    if level_codes is None:
        lines += [
            "dc vindex 0 511 1",
            "wrdata levels.txt v(vdac)",
            # VDAC at code on the down path, for the trip point
            f"alter vindex dc = {gray_index(code)}",
        ]
    else:
        low, high = min(level_codes), max(level_codes)
        lines += [
            # The latch rests in reset with CLK high, so no operating point
            # sits on its metastable balance.
            f"alter vclk_source dc = {env['vddd']}",
            "alter vpath dc = 0",
            f"dc vcode {low} {high} 1",
            "wrdata levels_down.txt v(vdac)",
            "alter vpath dc = 1",
            f"dc vcode {low} {high} 1",
            "wrdata levels_up.txt v(vdac)",
            "alter vpath dc = 0",
            f"alter vcode dc = {code}",
        ]

    # trip point of the preamplifier with VDAC at code
    low = VREFN + (code - 12) * LSB
    high = VREFN + (code + 12) * LSB
    lines += [
        f"dc vin_source {low:.7f} {high:.7f} {TRIP_STEP * LSB:.9f}",
        "let difference = v(xcore.xtadc_preamp.outp) - v(xcore.xtadc_preamp.outn)",
        "wrdata trip.txt difference v(vdac)",
        "meas dc trip when difference = 0 cross = 1",
        "echo \"trip_v = $&trip\"",
        "alter vin_source dc = $&trip",
    ]

    # gain, and the noise of VIN's source, the ladder and the preamplifier
    # at the preamplifier's output
    lines += [
        "alter vin_source acmag = 1",
        "ac lin 1 1meg 1meg",
        "let gain = mag(v(xcore.xtadc_preamp.outp) - v(xcore.xtadc_preamp.outn))",
        "echo \"preamp_gain = $&gain\"",
    ]
    if noise:
        lines += [
            "noise v(xcore.xtadc_preamp.outp, xcore.xtadc_preamp.outn) vin_source dec 10 10k 20g 1",
            "setplot",
            "print onoise_total",
            "echo \"onoise_total_v = $&onoise_total\"",
            "print all > noise_contributions.txt",
        ]
    lines += ["rusage", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_levels(folder, name):
    record = measure.load_record(os.path.join(folder, name), ["v-sweep", "v(vdac)"])
    return record["v(vdac)"]


def gray_levels(folder):
    """Both paths of the count from the Gray-order sweep, as the paths of ladder_fixture name them."""
    down, up = measure.gray_paths(read_levels(folder, "levels.txt"))
    return [float(value) for value in down], [float(value) for value in up]


def trip_point(folder, code):
    """VIN at which the preamplifier's outputs balance, from the dc sweep."""
    record = measure.load_record(os.path.join(folder, "trip.txt"), ["v-sweep", "difference", "v(vdac)"])
    vin, difference = record["v-sweep"], record["difference"]
    signs = np.sign(difference)
    crossings = np.nonzero(signs[:-1] * signs[1:] <= 0)[0]
    if len(crossings) != 1:
        raise MeasureError(f"the preamplifier's outputs balance {len(crossings)} times in "
                           f"+-12 LSB about code {code}, once expected")
    index = crossings[0]
    fraction = difference[index] / (difference[index] - difference[index + 1])
    trip = vin[index] + fraction * (vin[index + 1] - vin[index])
    return trip, float(np.median(record["v(vdac)"]))


def latch_noise(netlist, temp_c, gain):
    """Estimate of the latch's noise, referred to VIN, in volts rms.

    ngspice has no periodic noise analysis and its devices are silent in
    transient. The estimate is kT/C on each of the first stage's
    integrating nodes DP and DN, with C their extracted wiring alone (the
    devices' own capacitance is left out, so the estimate is high), taken
    at the latch's inputs and divided by the preamplifier's gain.
    """
    capacitance = {"dp": 0.0, "dn": 0.0}
    scale = {"f": 1e-15, "a": 1e-18, "p": 1e-12}
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if len(words) < 4 or not words[0].upper().startswith("C"):
                continue
            nets = [word.lower() for word in words[1:3]]
            match = re.fullmatch(r"([0-9.eE+-]+)([fap]?)", words[3])
            if not match:
                continue
            value = float(match.group(1)) * scale.get(match.group(2), 1.0)
            for node in capacitance:
                if f"xtadc_latch.{node}" in nets:
                    capacitance[node] += value
    if min(capacitance.values()) <= 0:
        raise MeasureError(f"{netlist}: no wiring capacitance found on the latch's DP and DN")
    kelvin = temp_c + 273.15
    variance = sum(BOLTZMANN * kelvin / value for value in capacitance.values())
    return math.sqrt(variance) / gain, capacitance


# Clocked run

def schedule(code, near=False):
    """Cycles of the clocked run: the code held on the ladder, T and the input.

    Returns a list of (name, ladder code n, T, input in LSB about the trip
    point). T is the direction flip-flop's Q, captured from a pattern at
    the cycle's rising edge, so VDAC steps at the step path's own instant.
    """
    staircase = NEAR_STAIRCASE if near else STAIRCASE
    toggles = NEAR_TOGGLE_CYCLES if near else TOGGLE_CYCLES
    cycles = [("settle", code, 0, staircase[0])] * SETTLE_CYCLES
    cycles += [("up", code, 0, step) for step in staircase]
    cycles += [("down", code, 0, step) for step in reversed(staircase)]
    cycles += [("memory_settle", code, 0, MEMORY_INPUT)] * 2
    cycles += [("memory_held", code, 0, MEMORY_INPUT)]
    cycles += [("memory", code, (index + 1) % 2, MEMORY_INPUT) for index in range(toggles)]
    if not near:
        cycles += [("large", code + LARGE_STEP, 0, MEMORY_INPUT)] * 2
        cycles += [("large", code - LARGE_STEP, 0, MEMORY_INPUT)] * 2
    return cycles


def pwl(points):
    text = " ".join(f"{time_point * 1e9:.4f}n {value:.7g}" for time_point, value in points)
    return f"pwl({text})"


def clocked_deck(env, cycles, trip_offset_v, level_v, output):
    """One short clocked run of the core with the step path at its corner."""
    vddd = env["vddd"]
    first_edge = 1.25e-9 + 25e-12
    # The counter's state registers reach the selects after the edge, as
    # the loop benches' co-simulation bridge has it (benches/tadc_fixture.spice).
    state_delay = 0.34e-9 if vddd < 1.14 else (0.21e-9 if vddd < 1.26 else 0.11e-9)
    ramp = 50e-12

    # VIN steps at about the T instant of each cycle
    vin_points = [(0.0, level_v + trip_offset_v + cycles[0][3] * LSB)]
    pattern_points = [(0.0, 0.0)]
    bit_points = {bit: [(0.0, vddd * ((cycles[0][1] >> bit) & 1))] for bit in range(8)}
    for index, (_, n, t, step) in enumerate(cycles):
        edge = first_edge + index * PERIOD
        if index:
            before = cycles[index - 1]
            if before[3] != step:
                vin_points += [(edge + 0.3e-9, level_v + trip_offset_v + before[3] * LSB),
                               (edge + 0.3e-9 + ramp, level_v + trip_offset_v + step * LSB)]
            for bit in range(8):
                old, new = (before[1] >> bit) & 1, (n >> bit) & 1
                if old != new:
                    bit_points[bit] += [(edge + state_delay, vddd * old), (edge + state_delay + ramp, vddd * new)]
        # the pattern is captured at this edge, so it changes half a period before
        if index:
            old = cycles[index - 1][2]
            if old != t:
                change = edge - PERIOD / 2
                pattern_points += [(change, vddd * old), (change + ramp, vddd * t)]
        elif t:
            pattern_points = [(0.0, vddd)]

    # setup of a lone direction flip-flop: D toggles ahead of each edge by
    # less each cycle
    setup_points = [(0.0, 0.0)]
    for index in range(SETUP_CYCLES):
        edge = first_edge + (SETTLE_CYCLES + index) * PERIOD
        start = edge - (SETUP_FIRST - index * SETUP_STEP)
        old, new = index % 2, (index + 1) % 2
        setup_points += [(start, vddd * old), (start + 30e-12, vddd * new)]

    stop = first_edge + len(cycles) * PERIOD + 0.1e-9
    up = " ".join(f"bus{bit}" for bit in range(7, -1, -1))
    lines = [
        "tadc model clocked block run",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT}/spice/tadc_step.spice",
        # the core first, so that a mismatch sample draws its devices as in the static run
        "xcore vdda 0 vrefp vrefn vin clk pd d7 d6 d5 d4 d3 d2 d1 d0 t vbp cmp vdac tadc_core",
        "xbias pd vbp vdda 0 tadc_bias",
        "xvbp_wire vbp 0 cparasitic C=50f",
        "",
        "* supplies and references",
        "vvdda vdda 0 {vdd}",
        "vlevel level 0 {vddd}",
        "vrefp_source refp_source 0 0.40",
        "rrefp refp_source vrefp 5",
        "vrefn_source refn_source 0 0.10",
        "rrefn refn_source vrefn 5",
        "",
        "* input through its source impedance",
        f"vin_source vin_source 0 {pwl(vin_points)}",
        "rvin vin_source vin 5k",
        "",
        "* clock and power-down, 50 ohm and 50 ps edges at the logic level",
        "vclk_source clk_source 0 pulse(0 {vddd} 1.25n 50p 50p 1.2n 2.5n)",
        "rclk clk_source clk 50",
        "vpd_source pd_source 0 0",
        "rpd pd_source pd 50",
        "",
        "* step path: the pattern in place of CMP, both state buses at the held code",
        f"vpattern pattern 0 {pwl(pattern_points)}",
        "vrunning running 0 {vddd}",
    ]
    lines += [f"vbus{bit} bus{bit} 0 {pwl(bit_points[bit])}" for bit in range(8)]
    lines += [
        f"xstep clk running pattern {up} {up} d7 d6 d5 d4 d3 d2 d1 d0 t direction level 0 tadc_step",
        "",
        "* routes between the logic and the core, and CMP's flip-flop",
        "xcmp_wire cmp 0 cparasitic C=5f",
    ]
    lines += [f"xd{bit}_wire d{bit} 0 cparasitic C=10f" for bit in range(8)]
    lines += [
        "xt_wire t 0 cparasitic C=10f",
        "xcmp_register cmp_q cmp_qn clk cmp running level 0 sg13g2_dfrbp_2",
        "xcmp_qn cmp_qn 0 cparasitic C=40f",
        "",
        "* lone flip-flop for the setup time",
        f"vsetup_d setup_d 0 {pwl(setup_points)}",
        "vsetup_clock setup_clock_source 0 pulse(0 {vddd} 1.25n 50p 50p 1.2n 2.5n)",
        "rsetup_clock setup_clock_source setup_clock 50",
        "xsetup_register setup_q setup_qn setup_clock setup_d level level 0 sg13g2_dfrbp_2",
        "xsetup_qn setup_qn 0 cparasitic C=40f",
        "",
        ".options method=gear reltol=1e-3 klu",
        ".save v(clk) v(t) v(cmp) v(vdac) v(vin) v(vin_source) v(xcore.lclk) v(xcore.vddx)",
        "+ v(xcore.xtadc_latch.outa) v(xcore.xtadc_latch.outb) v(setup_q) v(setup_d) v(setup_clock)",
        f".tran 20p {stop * 1e9:.3f}n",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {output} v(clk) v(t) v(cmp) v(vdac) v(vin) v(vin_source) v(xcore.lclk) v(xcore.vddx)"
        " v(xcore.xtadc_latch.outa) v(xcore.xtadc_latch.outb) v(setup_q) v(setup_d) v(setup_clock)",
        "rusage",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def crossing_after(time_axis, values, level, start, rising=None, stop=None):
    """First crossing of level after start (and before stop), interpolated, or None."""
    begin = np.searchsorted(time_axis, start)
    end = len(time_axis) if stop is None else np.searchsorted(time_axis, stop)
    segment = values[begin:end] - level
    if len(segment) < 2:
        return None
    above = segment > 0
    if rising is True:
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    elif rising is False:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] != above[1:])[0]
    if len(hits) == 0:
        return None
    index = begin + hits[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time_axis[index] + fraction * (time_axis[index + 1] - time_axis[index])


def cycle_records(folder, output, cycles, vdd, vddd):
    """Per cycle: latch edge, decision time, sign and CMP's own edge."""
    columns = ["v(clk)", "v(t)", "v(cmp)", "v(vdac)", "v(vin)", "v(vin_source)", "v(xcore.lclk)", "v(xcore.vddx)",
               "v(xcore.xtadc_latch.outa)", "v(xcore.xtadc_latch.outb)", "v(setup_q)", "v(setup_d)",
               "v(setup_clock)"]
    record = measure.load_record(os.path.join(folder, output), columns)
    time_axis = record["time"]
    clock = record["v(clk)"]
    split = record["v(xcore.xtadc_latch.outa)"] - record["v(xcore.xtadc_latch.outb)"]
    vddx = float(np.median(record["v(xcore.vddx)"]))

    edges = []
    start = 0.0
    for _ in cycles:
        edge = crossing_after(time_axis, clock, vddd / 2, start, rising=True)
        if edge is None:
            raise MeasureError(f"the clocked run holds {len(edges)} rising CLK edges, {len(cycles)} expected")
        edges.append(edge)
        start = edge + 0.5 * PERIOD

    results = []
    for index, edge in enumerate(edges):
        latch = crossing_after(time_axis, record["v(xcore.lclk)"], vddx / 2, edge + 0.3 * PERIOD, rising=True,
                               stop=edge + PERIOD)
        if latch is None:
            raise MeasureError(f"cycle {index}: the latch does not fire")
        decided = None
        for level in (vdd / 2, -vdd / 2):
            found = crossing_after(time_axis, split, level, latch, stop=edge + PERIOD + 0.2e-9)
            if found is not None and (decided is None or found < decided[0]):
                decided = (found, 1 if level < 0 else 0)
        if decided is None:
            raise MeasureError(f"cycle {index}: the latch does not decide within the period")
        cmp_edge = crossing_after(time_axis, record["v(cmp)"], vdd / 2, latch, stop=edge + PERIOD + 0.2e-9)
        t_edge = crossing_after(time_axis, record["v(t)"], vddd / 2, edge, stop=edge + 0.5 * PERIOD)
        results.append({"edge": edge, "latch": latch, "decided": decided[0], "sign": decided[1],
                        "cmp_edge": cmp_edge, "t_edge": t_edge})

    # the sign of OUTA - OUTB that means CMP high, from the cycles where CMP settled
    agree = disagree = 0
    for index, result in enumerate(results):
        settled = np.interp(result["edge"] + PERIOD - 0.05e-9, time_axis, record["v(cmp)"]) > vdd / 2
        if result["cmp_edge"] is not None or index:
            agree += int(settled == bool(result["sign"]))
            disagree += int(settled != bool(result["sign"]))
    if agree and disagree:
        raise MeasureError(f"CMP follows the latch's outputs in {agree} cycles and opposes them in {disagree}")
    if disagree:
        for result in results:
            result["sign"] = 1 - result["sign"]

    setup = setup_time(time_axis, record, edges, vddd)
    return results, setup


def setup_time(time_axis, record, edges, vddd):
    """The least margin at which the lone flip-flop still captured D."""
    least = None
    for index in range(SETUP_CYCLES):
        edge = edges[SETTLE_CYCLES + index]
        wanted = (index + 1) % 2
        captured = np.interp(edge + 1.0e-9, time_axis, record["v(setup_q)"]) > vddd / 2
        if captured != bool(wanted):
            break
        least = SETUP_FIRST - index * SETUP_STEP
    if least is None:
        raise MeasureError(f"the lone flip-flop missed D even {SETUP_FIRST * 1e12:.0f} ps ahead of the edge")
    return least


def reduce_clocked(results, cycles, levels, trip_offset_lsb):
    """Offset, decision-time law and memory from the clocked run's cycles.

    levels(n, t) gives a level in LSB; inputs are VIN's source less the
    static level of the cycle's code, so what VIN's node and the latch keep
    of earlier cycles is left to the memory coefficient.
    """
    base = levels(cycles[0][1], 0)
    inputs = []
    for name, n, t, step in cycles:
        inputs.append(base + trip_offset_lsb + step - levels(n, t))
    inputs = np.array(inputs)
    signs = np.array([result["sign"] for result in results])
    times = np.array([(result["decided"] - result["latch"]) * 1e9 for result in results])
    names = [cycle[0] for cycle in cycles]

    # SR stage: the latch's split to CMP's own edge, where CMP moved
    sr = [(result["cmp_edge"] - result["decided"]) * 1e9 for result in results
          if result["cmp_edge"] is not None and result["cmp_edge"] > result["decided"]]
    if not sr:
        raise MeasureError("CMP never changed in the clocked run")
    sr_delay = float(np.median(sr))

    def trips(name):
        index = [i for i, cycle_name in enumerate(names) if cycle_name == name]
        changes = [i for previous, i in zip(index[:-1], index[1:]) if signs[i] != signs[previous]]
        if len(changes) != 1:
            raise MeasureError(f"the {name} staircase changes decision {len(changes)} times, once expected; "
                               "the offset lies outside it or the comparator is erratic")
        return changes[0] - 1, changes[0]

    memory = 0.0
    offset = None
    slope = intercept = None
    for _ in range(4):
        # effective input of every cycle, with the memory of the step before it
        previous = np.concatenate(([inputs[0]], inputs[:-1]))
        effective = inputs + memory * (previous - inputs)

        # offset: the trip of each staircase, between its last two cycles
        # on either side, placed by the decision times when a law is known
        estimates = []
        for name in ("up", "down"):
            below, above = trips(name)
            x_below, x_above = effective[below], effective[above]
            if slope is None:
                estimates.append(0.5 * (x_below + x_above))
            else:
                ratio = math.exp((times[below] - times[above]) / slope)
                estimates.append((x_above + ratio * x_below) / (1.0 + ratio))
        offset = float(np.mean(estimates))
        hysteresis = float(estimates[0] - estimates[1])

        # decision time against the input's magnitude, on the staircases
        magnitude = np.abs(effective - offset)
        use = np.array([name in ("up", "down") for name in names]) & (magnitude > 0.05) & (magnitude < 3.5)
        if use.sum() < 6:
            raise MeasureError(f"only {use.sum()} staircase cycles for the decision-time law")
        fit = np.polyfit(np.log(magnitude[use]), times[use], 1)
        slope, intercept = -float(fit[0]), float(fit[1])
        if slope <= 0:
            raise MeasureError(f"the decision time does not fall with the input (slope {-slope:.4f} ns)")

        # memory from the toggling cycles: the input their decision times show
        shares = []
        for index, name in enumerate(names):
            if name != "memory" or index == 0:
                continue
            step = inputs[index - 1] - inputs[index]
            seen = math.exp((intercept - times[index]) / slope) * (1 if signs[index] else -1)
            shares.append((seen - (inputs[index] - offset)) / step)
        memory = float(np.median(shares))

    # the floor of the law from the largest inputs: 4 LSB, or the staircases' ends
    large = [times[index] for index, name in enumerate(names) if name == "large"]
    if not large:
        large = [times[index] for index, name in enumerate(names)
                 if name in ("up", "down") and abs(effective[index] - offset) > 3.5]
    return {
        "offset_lsb": offset,
        "hysteresis_lsb": hysteresis,
        "memory": memory,
        "memory_spread": float(np.max(shares) - np.min(shares)),
        "decision_ns": intercept + sr_delay,
        "decision_tau_ns": slope,
        "decision_floor_ns": float(np.min(large)) + sr_delay,
        "sr_delay_ns": sr_delay,
    }


# The whole set

def measure_parameters(env=None, code=128, near=None):
    """Run the block simulations and return Parameters.

    near None takes every level; otherwise the levels of codes near it
    alone, for measure_near, with the others copied from the ideal line.
    """
    env = env or environment()
    folder = env["folder"]
    started = time.monotonic()

    # static run
    level_codes = None if near is None else [c for c in range(near - 3, near + 5) if 0 <= c <= 255]
    log = run_ngspice(folder, "static", static_deck(env, code, level_codes, noise=near is None))
    if level_codes is None:
        down, up = gray_levels(folder)
    else:
        down_swept = read_levels(folder, "levels_down.txt")
        up_swept = read_levels(folder, "levels_up.txt")
        if len(down_swept) != len(level_codes) or len(up_swept) != len(level_codes):
            raise MeasureError(f"the ladder sweeps hold {len(down_swept)} and {len(up_swept)} levels, "
                               f"{len(level_codes)} expected")
        # outside the codes near a given one, the ideal line
        down = [VREFN + LSB * c for c in range(257)]
        up = list(down)
        for index, c in enumerate(level_codes):
            down[c], up[c] = float(down_swept[index]), float(up_swept[index])

    trip, trip_vdac = trip_point(folder, code)
    trip_offset_v = trip - trip_vdac
    gain = figure(log, "preamp_gain")
    if near is None:
        front_noise_v = figure(log, "onoise_total_v") / gain
        latch_noise_v, latch_capacitance = latch_noise(env["netlist"], env["temp"], gain)
    else:
        # the dc comparison runs the model without noise
        front_noise_v = latch_noise_v = 0.0
        latch_capacitance = {}
    static_seconds = time.monotonic() - started

    # clocked run
    cycles = schedule(code, near=near is not None)

    def level_lsb(n, t):
        volts = up[n + 1] if t else down[n]
        return (volts - VREFN) / LSB

    clocked_start = time.monotonic()
    run_ngspice(folder, "clocked", clocked_deck(env, cycles, trip_offset_v, trip_vdac, "clocked.txt"))
    results, setup = cycle_records(folder, "clocked.txt", cycles, env["vdd"], env["vddd"])
    reduced = reduce_clocked(results, cycles, level_lsb, trip_offset_v / LSB)
    latch_edges = [(result["latch"] - result["edge"]) * 1e9 for result in results]
    t_edges = [(result["t_edge"] - result["edge"]) * 1e9 for result in results if result["t_edge"] is not None]
    if not t_edges:
        raise MeasureError("T never moved in the clocked run")
    latch_edge = float(np.max(latch_edges))
    clocked_seconds = time.monotonic() - clocked_start

    parameters = Parameters(
        corner=env["corner"], seed=env["seed"], levels_down=down, levels_up=up,
        offset_lsb=reduced["offset_lsb"], hysteresis_lsb=reduced["hysteresis_lsb"], memory=reduced["memory"],
        noise_front_lsb=front_noise_v / LSB, noise_latch_lsb=latch_noise_v / LSB,
        decision_ns=reduced["decision_ns"], decision_tau_ns=reduced["decision_tau_ns"],
        decision_floor_ns=reduced["decision_floor_ns"],
        deadline_ns=PERIOD * 1e9 - latch_edge - setup * 1e9,
        latch_edge_ns=latch_edge, setup_ns=setup * 1e9, clock_to_t_ns=float(np.max(t_edges)),
        notes={
            "noise_latch": "estimate: kT/C on the latch's DP and DN with their extracted wiring alone, "
                           "referred to VIN through the preamplifier's gain; ngspice has no periodic noise "
                           "analysis and its devices are silent in transient",
            "noise_front": ".noise of VIN's 5 kohm source, the ladder and the preamplifier at the "
                           "preamplifier's output, 10 kHz to 20 GHz, divided by its gain at 1 MHz",
            "levels": "every level of both paths" if near is None else "both paths near the code alone, "
                      "the ideal line elsewhere",
            "preamp_gain": gain,
            "latch_capacitance_f": latch_capacitance,
            "static_trip_lsb": trip_offset_v / LSB,
            "memory_spread": reduced["memory_spread"],
            "sr_delay_ns": reduced["sr_delay_ns"],
            "code": code,
            "static_seconds": static_seconds,
            "clocked_seconds": clocked_seconds,
        },
    )
    parameters.check("measured parameters")
    return parameters


def measure_near(code, env=None):
    """The levels near one code, the offset and the clocked run at that code."""
    return measure_parameters(env, code=int(code), near=int(code))


def main():
    if len(sys.argv) not in (1, 2):
        raise SystemExit("usage: parameters.py [CODE]")
    try:
        if len(sys.argv) == 2:
            parameters = measure_near(int(sys.argv[1]))
        else:
            parameters = measure_parameters()
    except (SimulationError, MeasureError) as error:
        raise SystemExit(f"parameters: {error}")
    path = os.path.join(os.environ["SIGNOFF_DIR"], "parameters.json")
    parameters.save(path)
    print(f"parameters: written to {path}")


if __name__ == "__main__":
    main()
