"""Comparator wiring report

Usage: wiring.py NETLIST
"""

import re
import sys

SCALE = {"": 1e15, "f": 1.0, "p": 1e3, "n": 1e6, "a": 1e-3}

# core net, its labels as (cell, net in the cell), budget in fF
# A flat extraction keeps only one of a net's labels, so each is tried.
LATCH_NETS = ["DN", "DP", "OUTA", "OUTB", "TAIL1", "TAIL2", "SET", "RST",
              "SETB", "RSTB", "NQ", "NQB", "CMPB"]
BUDGETS = (
    [(net, [("tadc_latch", net)], 5.0) for net in LATCH_NETS]
    + [
        ("CMP", [("", "CMP"), ("tadc_latch", "CMP")], 5.0),
        ("OUTP", [("tadc_preamp", "OUTP"), ("tadc_latch", "INP")], 8.0),
        ("OUTN", [("tadc_preamp", "OUTN"), ("tadc_latch", "INN")], 8.0),
        ("O1N", [("tadc_preamp", "O1N")], 8.0),
        ("O1P", [("tadc_preamp", "O1P")], 8.0),
        ("LCLK", [("", "LCLK"), ("tadc_latch", "LCLK"), ("tadc_clkgate", "LCLK")], 10.0),
        ("LCLKB", [("tadc_latch", "LCLKB")], 10.0),
    ]
)


def femtofarads(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpna]?)", text.lower())
    if not match:
        raise ValueError(f"not a capacitance: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def node_capacitance(path):
    """Each node's summed capacitance in fF, from the C lines of a netlist."""
    total = {}
    count = 0
    with open(path) as file:
        for number, line in enumerate(file, 1):
            words = line.split()
            if not words or words[0][0] not in "Cc":
                continue
            if len(words) < 4:
                raise ValueError(f"{path}:{number}: a capacitor needs two nodes and a value")
            value = femtofarads(words[3])
            count += 1
            for node in words[1:3]:
                if node != "0":
                    total[node] = total.get(node, 0.0) + value
    if count == 0:
        raise ValueError(f"{path}: no capacitor")
    return total


def label_matches(node, cell, net):
    parts = node.split(".")
    if cell == "":
        return len(parts) == 1 and parts[0] == net
    return len(parts) >= 2 and parts[-1] == net and parts[-2].endswith(cell)


def report(total):
    """Rows of net, node, wiring, budget; raises when a net has no label."""
    rows = []
    for net, labels, budget in BUDGETS:
        found = [node for node in total
                 if any(label_matches(node, cell, name) for cell, name in labels)]
        if len(found) != 1:
            names = ", ".join(f"{cell}/{name}" if cell else name for cell, name in labels)
            raise LookupError(f"net {net} is found {len(found)} times by its labels ({names})")
        rows.append((net, found[0], total[found[0]], budget))
    return rows


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    print(f"wiring: reading {sys.argv[1]}")
    try:
        rows = report(node_capacitance(sys.argv[1]))
    except (OSError, ValueError, LookupError) as error:
        sys.exit(f"wiring: {error}")
    over = 0
    print(f"wiring: {'net':8s} {'fF':>7s} {'budget':>7s}")
    for net, node, wiring, budget in rows:
        within = wiring <= budget
        over += not within
        print(f"wiring: {net:8s} {wiring:7.2f} {budget:7.1f}  {'within' if within else 'OVER'}  ({node})")
    print(f"wiring: {len(rows) - over} of {len(rows)} comparator nets within their budget")


if __name__ == "__main__":
    main()
