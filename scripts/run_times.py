"""Sign-off run times

Usage: run_times.py signoff/tadc.toml [FOLDER] [--cores 8]
"""
import argparse
import csv
import json
import os
import re
import sys
import tomllib

ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = *([0-9.eE+-]+)")
COMMAND_WALL = re.compile(r"^wall_s = *([0-9.eE+-]+)")


class RunTimeError(Exception):
    """A record that cannot give a time."""


def progress(text):
    print(f"run_times: {text}", file=sys.stderr, flush=True)


# Configuration

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise RunTimeError(f"{path}: cannot read the configuration ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise RunTimeError(f"{path}: not a TOML file ({error})") from None


def configuration(path, root):
    """The run's name and each row's bench, from CONFIG and its includes."""
    config = read_toml(path)
    rows = {}
    includes = config.get("include", [])
    for part in [config] + [read_toml(os.path.join(root, name))
                            for name in ([includes] if isinstance(includes, str) else includes)]:
        for spec in part.get("spec", []):
            figure = spec.get("figure", "")
            if "." not in figure:
                raise RunTimeError(f"{path}: row {spec.get('name')} has no BENCH.NAME figure")
            rows[spec["name"]] = figure.split(".")[0]
    name = config.get("name") or os.path.splitext(os.path.basename(path))[0]
    return name, rows


# Records

def report_groups(folder):
    """Seconds of each check group in report.json."""
    path = os.path.join(folder, "report.json")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except OSError as error:
        raise RunTimeError(f"{path}: cannot read the report ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise RunTimeError(f"{path}: not a JSON report ({error.msg}, line {error.lineno})") from None
    checks = report.get("checks")
    if not isinstance(checks, dict) or not checks:
        raise RunTimeError(f"{path}: the report holds no checks")
    groups = {}
    for check, result in checks.items():
        seconds = result.get("seconds") if isinstance(result, dict) else None
        if not isinstance(seconds, (int, float)):
            raise RunTimeError(f"{path}: check {check} has no time in seconds")
        groups[check] = float(seconds)
    return report.get("verdict", "?"), groups


def row_cases(folder):
    """(row, where) pairs of spec/values.csv, in its order."""
    path = os.path.join(folder, "spec", "values.csv")
    try:
        with open(path, newline="") as handle:
            lines = list(csv.DictReader(handle))
    except OSError as error:
        raise RunTimeError(f"{path}: cannot read the row values ({error.strerror})") from None
    if not lines or "row" not in lines[0] or "where" not in lines[0]:
        raise RunTimeError(f"{path}: no row and where columns")
    return [(line["row"], line["where"]) for line in lines]


def case_folder(where):
    """signoff's folder for a case: 'tt vin_code=112.3' is tt_vin_code_112.3."""
    return re.sub(r"[ =]", "_", where.strip())


def case_folders(where):
    """Folders of a case; a statistic over samples ('tt, 3sigma of 40
    samples') has one folder a sample, tt_sample_1 to tt_sample_40."""
    match = re.fullmatch(r"(.+), \S+ of (\d+) samples", where.strip())
    if not match:
        return [case_folder(where)]
    base = case_folder(match.group(1))
    return [f"{base}_sample_{k}" for k in range(1, int(match.group(2)) + 1)]


def wall_time(folder):
    """A run's wall time in seconds: ngspice's last 'Total elapsed time' for a
    deck (run.log), the command's own wall_s figure for a command bench."""
    if not os.path.exists(os.path.join(folder, "run.log")) and os.path.exists(os.path.join(folder, "command.log")):
        path = os.path.join(folder, "command.log")
        try:
            with open(path, errors="replace") as handle:
                times = [float(match.group(1)) for match in map(COMMAND_WALL.match, handle) if match]
        except OSError as error:
            raise RunTimeError(f"{path}: cannot read the command's log ({error.strerror})") from None
        except ValueError:
            raise RunTimeError(f"{path}: the wall time is not a number") from None
        if not times:
            raise RunTimeError(f"{path}: the log has no 'wall_s = ' line (the command must print it)")
        return times[-1]
    path = os.path.join(folder, "run.log")
    try:
        with open(path, errors="replace") as handle:
            times = [float(match.group(1)) for match in map(ELAPSED.match, handle) if match]
    except OSError as error:
        raise RunTimeError(f"{path}: cannot read the run's log ({error.strerror})") from None
    except ValueError:
        raise RunTimeError(f"{path}: the elapsed time is not a number") from None
    if not times:
        raise RunTimeError(f"{path}: the log has no 'Total elapsed time' line (the deck needs rusage)")
    return times[-1]


# Tables

def minutes(seconds):
    return f"{seconds / 60:.1f}"


def tables(folder, name, rows, cores):
    progress(f"reading {folder}")
    verdict, groups = report_groups(folder)
    cases = row_cases(folder)
    progress(f"{len(cases)} row values in spec/values.csv")

    runs = {}
    lines = ["## Runs of each row", "", "| Row | Bench | Run | Wall time (s) |", "|---|---|---|---|"]
    for row, where in cases:
        if row not in rows:
            raise RunTimeError(f"row {row} of values.csv is not in the configuration")
        bench = rows[row]
        seconds = 0.0
        for case in case_folders(where):
            key = (bench, case)
            if key not in runs:
                runs[key] = wall_time(os.path.join(folder, "spec", bench, case))
                progress(f"{bench} {case}: {runs[key]:.1f} s")
            seconds += runs[key]
        lines.append(f"| {row} | {bench} | {where} | {seconds:.1f} |")

    lines += ["", "## Benches", "", "| Bench | Runs | Wall time (s) | Longest run (s) |", "|---|---|---|---|"]
    total = 0.0
    for bench in sorted({bench for bench, _ in runs}):
        times = [seconds for (owner, _), seconds in runs.items() if owner == bench]
        total += sum(times)
        lines.append(f"| {bench} | {len(times)} | {sum(times):.0f} | {max(times):.1f} |")
    lines.append(f"| all | {len(runs)} | {total:.0f} | {max(runs.values()):.1f} |")

    lines += ["", "## Check groups", "", f"Run {name}, verdict {verdict}.", "",
              "| Group | Wall time (min) |", "|---|---|"]
    for check, seconds in groups.items():
        lines.append(f"| {check} | {minutes(seconds)} |")
    lines.append(f"| all | {minutes(sum(groups.values()))} |")
    longest = max(runs.values())
    lines += ["", f"The spec group's runs take {minutes(total)} min of simulation; on {cores} cores "
              f"that is at least {minutes(max(total / cores, longest))} min."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wall times of a signoff run, in Markdown")
    parser.add_argument("config", help="the configuration that was run, e.g. signoff/tadc.toml")
    parser.add_argument("folder", nargs="?", help="the run's folder (default build/signoff/NAME under the root)")
    parser.add_argument("--root", default=".", help="the project's root, which CONFIG and its includes are relative to (default: here)")
    parser.add_argument("--cores", type=int, default=8, help="cores for the estimate (default 8)")
    arguments = parser.parse_args(argv)
    try:
        name, rows = configuration(os.path.join(arguments.root, arguments.config), arguments.root)
        folder = arguments.folder or os.path.join(arguments.root, "build", "signoff", name)
        text = tables(folder, name, rows, max(1, arguments.cores))
    except RunTimeError as error:
        progress(f"FAILED: {error}")
        return 1
    sys.stdout.write(text)
    progress("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
