"""Finger merge for extracted netlists.

Magic writes every finger of a multi-finger MOS as a device of its own.
This script merges the fingers of each MOS into one instance, as the
schematic draws it: w is the total width and ng the number of fingers,
which is the kit's convention and gives one mismatch draw of the right
size for the whole device. m is never used for this, because copies made
with m share one draw and would overstate the mismatch.

Fingers merge when they have the same model, gate, bulk and l, and the
same pair of source and drain nets in either order. Their ad, as, pd and
ps are summed, each to the net it belongs to. Every other line, capacitors
and resistors included, is kept as Magic wrote it, less inline comments.

Magic leaves each resistor body as a net of its own, with capacitance and
no DC path, and ngspice's operating point is singular on such a net: each
net with no DC path to a port gets 1e15 ohm to ground.

Usage: merge_fingers.py MAGIC_NETLIST SCHEMATIC OUTPUT
SCHEMATIC holds the cell's .subckt line, whose ports the netlist must have
in the same order.
"""

import os
import re
import sys

MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
RESISTOR_MODEL = re.compile(r"^(rppd|rsil|rhigh)$")
CAPACITOR_MODEL = re.compile(r"^cap_(cmim|rfcmim)$")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

# The kit's MOS models add an estimate of the layout's overlap unless
# pre_layout=0, and the extraction holds the layout itself.
EXTRACTED = "pre_layout=0"


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpfa])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(path):
    """Lines with their continuations joined, inline comments removed."""
    lines = []
    with open(path) as file:
        for raw in file:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    return [re.sub(r"\s+\$.*$", "", line).rstrip() for line in lines]


def subckt_ports(lines, cell):
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    return None


def parse_mos(line):
    """Name, nets, model and parameters of a MOS line, or None."""
    words = line.split()
    if len(words) < 6 or not words[0][:1] in "Xx" or not MOS_MODEL.match(words[5]):
        return None
    parameters = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        parameters[key.lower()] = value
    return words[0], words[1:5], words[5], parameters


def merge(fingers):
    """One instance line from a list of parsed fingers."""
    name, (drain, gate, source, bulk), model, first = fingers[0]
    width = 0.0
    count = 0
    area = {"d": 0.0, "s": 0.0}
    perimeter = {"d": 0.0, "s": 0.0}
    for _, (d, _, s, _), _, parameters in fingers:
        width += number(parameters["w"])
        count += int(number(parameters.get("ng", "1")))
        # a finger's drain may be the merged device's source
        if (d, s) == (drain, source):
            sides = (("d", "ad", "pd"), ("s", "as", "ps"))
        else:
            sides = (("d", "as", "ps"), ("s", "ad", "pd"))
        for side, area_key, perimeter_key in sides:
            area[side] += number(parameters[area_key])
            perimeter[side] += number(parameters[perimeter_key])
    # Magic gives a node's whole diffusion to one of its devices, and none
    # to the other side of a device whose drain and source are one net:
    # share it. as=0 would make the model estimate all four values, so a
    # zero side stays on the drain.
    if drain == source:
        area["d"] = area["s"] = (area["d"] + area["s"]) / 2
        perimeter["d"] = perimeter["s"] = (perimeter["d"] + perimeter["s"]) / 2
    elif area["s"] == 0:
        drain, source = source, drain
        area = {"d": area["s"], "s": area["d"]}
        perimeter = {"d": perimeter["s"], "s": perimeter["d"]}
    values = [
        f"w={width * 1e6:.6g}u", f"l={first['l']}", f"ng={count}",
        f"ad={area['d'] * 1e12:.6g}p", f"as={area['s'] * 1e12:.6g}p",
        f"pd={perimeter['d'] * 1e6:.6g}u", f"ps={perimeter['s'] * 1e6:.6g}u",
        EXTRACTED,
    ]
    return " ".join([name, drain, gate, source, bulk, model] + values)


def floating_nets(lines, ports):
    """Nets that no resistor or MOS joins to a port."""
    parent = {}

    def root(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    def join(nets):
        for net in nets:
            parent[root(net)] = root(nets[0])

    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if not words or words[0][:1] in "*.":
            continue
        kind, model = words[0][:1].upper(), words[-1]
        if kind == "C" or CAPACITOR_MODEL.match(model):
            for net in words[1:3]:
                root(net)
        elif kind == "R" or RESISTOR_MODEL.match(model):
            join(words[1:3])
            for net in words[3:-1]:
                root(net)
        elif MOS_MODEL.match(model):
            drain, gate, source, bulk = words[1:5]
            join([drain, source, bulk])
            root(gate)
        else:
            join(words[1:-1])
    grounded = {root(port) for port in ports}
    return sorted(net for net in parent if root(net) not in grounded)


def main():
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    source_path, schematic_path, output_path = sys.argv[1:]
    lines = logical_lines(source_path)

    # cell and ports
    header = next((line for line in lines if line.lower().startswith(".subckt ")), None)
    if header is None:
        sys.exit(f"pex: no .subckt in {source_path}")
    cell = header.split()[1]
    ports = subckt_ports(lines, cell)
    expected = subckt_ports(logical_lines(schematic_path), cell)
    if expected is None:
        sys.exit(f"pex: no .subckt {cell} in {schematic_path}")
    if ports != expected:
        sys.exit(f"pex: ports of {cell} differ from the schematic's:\n"
                 f"  extracted {' '.join(ports)}\n  schematic {' '.join(expected)}")

    # group the fingers
    groups = {}
    body = []
    for line in lines:
        mos = parse_mos(line)
        if mos is None:
            body.append(line)
            continue
        _, (drain, gate, source, bulk), model, parameters = mos
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in parameters:
                sys.exit(f"pex: {key} missing on: {line}")
        if number(parameters.get("m", "1")) != 1:
            sys.exit(f"pex: m other than 1 on: {line}")
        key = (model, gate, bulk, number(parameters["l"]), frozenset((drain, source)))
        if key not in groups:
            groups[key] = []
            body.append(key)
        groups[key].append(mos)

    # merged lines
    merged = []
    for item in body:
        if isinstance(item, tuple):
            line = merge(groups[item])
            if re.search(r"\bas=0p", line):
                sys.exit(f"pex: no source area on: {line}")
            merged.append(line)
        elif item and not item.startswith("*"):
            merged.append(item)

    # ties for nets with no DC path
    floating = floating_nets(merged, ports)
    ends = next((index for index, line in enumerate(merged) if line.lower().startswith(".ends")), None)
    if ends is None:
        sys.exit(f"pex: no .ends in {source_path}")
    merged[ends:ends] = [f"Rtie{index} {net} 0 1e15" for index, net in enumerate(floating)]

    fingers = sum(len(group) for group in groups.values())
    capacitors = sum(1 for line in merged if re.match(r"[Cc]\S*\s", line))
    resistors = sum(1 for line in merged if re.match(r"[Xx].*\s(rppd|rhigh|rsil)\s", line))
    with open(output_path + ".tmp", "w") as file:
        file.write(f"* {cell}, extracted flat by Magic with capacitance only (layout/extract.tcl),\n"
                   f"* fingers merged by scripts/merge_fingers.py; generated by make pex, do not edit\n")
        for line in merged:
            file.write(line + "\n")
    os.replace(output_path + ".tmp", output_path)
    print(f"pex: {fingers} MOS fingers merged into {len(groups)} devices; "
          f"{capacitors} capacitors and {resistors} resistors kept; "
          f"{len(floating)} nets with no DC path tied to ground")
    print(f"pex: wrote {output_path}")


if __name__ == "__main__":
    main()
