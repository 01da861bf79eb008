"""Datasheet characteristics table

Usage: python3 scripts/datasheet_table.py [SPEC_FOLDER]

Reads signoff's values.csv of a whole run of signoff/tadc.toml and the
rows of signoff/tadc.limits.toml and signoff/tadc.toml, and prints one
Markdown table: each row's limit, its worst figure at each corner and
the view that made it.
"""
import csv
import math
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIGURATIONS = ["signoff/tadc.limits.toml", "signoff/tadc.toml"]
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]

# View behind each bench's figure
SOURCES = {
    "wake": "extracted core",
    "dc": "extracted core",
    "pd": "extracted core",
    "power": "extracted core",
    "slew": "extracted core",
    "ladder": "extracted core",
    "bias": "schematic of the bias",
    "bias_ramp": "schematic of the bias",
    "model": "model, parameters from the extracted core",
    "agree": "extracted core against the model",
    "logic": "RTL in Icarus",
    "reset": "RTL in Icarus",
    "flow": "routed logic, its own slow, fast and typical corners",
}

# dc rows compared between model and transistors
MODEL_ROWS = {"model_dc", "model_dc_triangle"}


def progress(text):
    print(f"datasheet_table: {text}", file=sys.stderr, flush=True)


def read_rows():
    rows = []
    for name in CONFIGURATIONS:
        with open(os.path.join(ROOT, name), "rb") as handle:
            rows.extend(tomllib.load(handle).get("spec", []))
    return rows


def read_values(folder):
    path = os.path.join(folder, "values.csv")
    values = {}
    with open(path) as handle:
        for entry in csv.DictReader(handle):
            corner = entry["where"].split()[0].rstrip(",")
            if corner not in CORNERS:
                raise SystemExit(f"datasheet_table: {path}: no corner in '{entry['where']}'")
            try:
                value = float(entry["value"])
            except ValueError:
                raise SystemExit(f"datasheet_table: {path}: no number in '{entry['value']}'") from None
            values.setdefault(entry["row"], {}).setdefault(corner, []).append(value)
    progress(f"{sum(len(v) for c in values.values() for v in c.values())} values of {len(values)} rows in {path}")
    return values


def limit_text(row):
    unit = row.get("unit", "")
    unit = f" {unit}" if unit else ""
    if "max" in row:
        text = f"at most {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    else:
        text = "reported"
    return text + (" (stretch)" if row.get("stretch") else "")


def worst(row, values):
    return min(values) if "min" in row and "max" not in row else max(values)


def met(row, value):
    if "max" in row and value > row["max"]:
        return False
    if "min" in row and value < row["min"]:
        return False
    return True


def number(value):
    if math.isclose(value, round(value), abs_tol=1e-9):
        return f"{round(value)}"
    return f"{value:.4g}"


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "signoff", "tadc", "spec")
    rows = read_rows()
    values = read_values(folder)
    print("| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source | Met |")
    print("|---|---|---|---|---|---|---|---|")
    for row in rows:
        name = row["name"]
        bench = row["figure"].split(".")[0]
        source = SOURCES.get(bench)
        if source is None:
            raise SystemExit(f"datasheet_table: no source for bench {bench} of row {name}")
        if name in MODEL_ROWS:
            source = "model against the extracted core"
        found = values.get(name)
        if not found:
            print(f"| {name} | {limit_text(row)} | not run | | | | {source} | no |")
            continue
        cells = []
        every = []
        for corner in CORNERS:
            if corner in found:
                figure = worst(row, found[corner])
                every.append(figure)
                count = len(found[corner])
                cells.append(number(figure) + (f" (worst of {count})" if count > 1 else ""))
            else:
                cells.append("")
        overall = worst(row, every)
        verdict = "yes" if met(row, overall) else "no"
        if "max" not in row and "min" not in row:
            verdict = "reported"
        print(f"| {name} | {limit_text(row)} | " + " | ".join(cells) + f" | {source} | {verdict} |")
    progress(f"{len(rows)} rows written")


if __name__ == "__main__":
    main()
