"""tadc logic flow

Usage: python3 flow/run.py [--top MODULE]
"""
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
LIBRARIES = os.path.join(FLOW_HOME, "platforms", "ihp-sg13g2", "lib")
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]

# Liberty of each report session; the slow and fast ones are the flow's CORNERS
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
FIGURE = re.compile(r"^report: (\w+) = (\S+)$")


class FlowError(Exception):
    """A flow step that failed or a report that gave no figure."""


def progress(text):
    print(f"flow: {text}", flush=True)


def tail(path, lines=30):
    try:
        with open(path, errors="replace") as handle:
            return "".join(handle.readlines()[-lines:])
    except OSError:
        return f"(no log at {path})\n"


# Stock flow, one stage at a time

def run_stages(work, top):
    log_folder = os.path.join(work, "make")
    os.makedirs(log_folder, exist_ok=True)
    for stage in STAGES:
        log = os.path.join(log_folder, f"{stage}.log")
        command = ["make", "-C", FLOW_HOME,
                   f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"WORK_HOME={work}",
                   f"FLOW_TOP={top}", "NUM_CORES=2", stage]
        start = time.monotonic()
        progress(f"{stage} started")
        with open(log, "w") as handle:
            result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            sys.stdout.write(tail(log))
            raise FlowError(f"{stage} failed (exit {result.returncode}); log in {log}")
        progress(f"{stage} done in {time.monotonic() - start:.0f} s")


# Routing violations from the detailed router's metrics

def route_violations(work):
    path = os.path.join(work, "logs", "ihp-sg13g2", "tadc", "base", "5_2_route.json")
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise FlowError(f"{path}: no routing metrics ({error})") from None
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int):
        raise FlowError(f"{path}: no count of routing violations")
    return value


# Timing, loads and power, one corner a session

def report_corner(work, corner):
    results = os.path.join(work, "results", "ihp-sg13g2", "tadc", "base")
    environment = dict(os.environ,
                       TADC_CORNER=corner,
                       TADC_LIB=os.path.join(LIBRARIES, CORNERS[corner]),
                       TADC_ODB=os.path.join(results, "6_final.odb"),
                       TADC_SPEF=os.path.join(results, "6_final.spef"),
                       TADC_SDC=os.path.join(ROOT, "flow", "tadc.sdc"))
    log = os.path.join(work, f"report_{corner}.log")
    progress(f"report at the {corner} corner")
    with open(log, "w") as handle:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit",
                                 os.path.join(ROOT, "flow", "report.tcl")],
                                env=environment, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.stdout.write(tail(log))
        raise FlowError(f"report at the {corner} corner failed; log in {log}")
    figures = {}
    with open(log) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise FlowError(f"report at the {corner} corner printed no figure; log in {log}")
    return figures


def pick(figures, name):
    if name not in figures:
        raise FlowError(f"no figure {name} in the reports")
    return figures[name]


def main():
    parser = argparse.ArgumentParser(description="tadc logic through the stock flow")
    parser.add_argument("--top", default=os.environ.get("FLOW_TOP", "tadc_digital"),
                        help="top module (default tadc_digital)")
    arguments = parser.parse_args()

    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = os.path.join(signoff_dir, "flow") if signoff_dir else os.path.join(ROOT, "build", "flow")
    work = os.path.abspath(work)
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    progress(f"{arguments.top} in {work}")

    start = time.monotonic()
    try:
        run_stages(work, arguments.top)
        violations = route_violations(work)
        figures = {}
        for corner in CORNERS:
            figures.update(report_corner(work, corner))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    progress(f"flow and reports took {time.monotonic() - start:.0f} s")

    # Sign-off figures
    print(f"route_violations = {violations}")
    setup = min(pick(figures, "setup_slack_ns_slow"), pick(figures, "setup_slack_ns_fast"))
    hold = min(pick(figures, "hold_slack_ns_slow"), pick(figures, "hold_slack_ns_fast"))
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"power_uw = {pick(figures, 'power_uw_typical'):.1f}")
    print(f"power_calibrating_uw = {pick(figures, 'power_calibrating_uw_typical'):.1f}")
    print(f"wall_s = {time.monotonic() - start:.1f}")

    # Figures for the loop benches
    for corner in ("slow", "fast", "typical"):
        for name in ("setup_slack_ns", "hold_slack_ns", "insertion_direction_ns",
                     "insertion_core_ns", "state_clock_to_select_ns",
                     "state_after_point_ns", "direction_after_point_ns",
                     "step_after_point_ns", "load_t_pins_ff"):
            key = f"{name}_{corner}"
            print(f"{key} = {pick(figures, key):.4f}")
    for net in ["t"] + [f"d{bit}" for bit in range(7, -1, -1)]:
        wire = pick(figures, f"load_{net}_wire_ff_slow")
        print(f"load_{net}_wire_ff = {wire:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
