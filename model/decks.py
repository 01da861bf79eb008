"""Bench decks for command benches

compose() turns a bench deck of benches/ into one deck for a command bench:
the header comes first and the case's parameters last, the core's
schematic include becomes $SIGNOFF_NETLIST (which holds the extracted core
and the bias), every other include is copied in, and $ROOT becomes the
project's root.
"""
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORE_NETLIST = "spice/tadc_core.spice"
STANDARD_NAMES = {"CAP", "CORNER", "DIR", "HBT", "HEADER", "NETLIST", "PROCESS", "RES", "SEED", "TEMP", "VDD",
                  "VDDD"}


class DeckError(Exception):
    """A deck that cannot be composed."""


def case_parameters():
    """The row's own parameters (at = {...}), which signoff passes as SIGNOFF_<NAME>."""
    parameters = {}
    for name, value in os.environ.items():
        if name.startswith("SIGNOFF_") and name[len("SIGNOFF_"):] not in STANDARD_NAMES:
            parameters[name[len("SIGNOFF_"):].lower()] = value
    return parameters


def _inline(path, netlist, seen):
    if path in seen:
        raise DeckError(f"{path} includes itself")
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DeckError(f"{path}: {error.strerror}") from None

    text = []
    for line in lines:
        line = line.replace("$ROOT", ROOT)
        match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?\s*$", line, re.IGNORECASE)
        if not match:
            text.append(line)
        elif os.path.relpath(match.group(1), ROOT) == CORE_NETLIST:
            text.append(f".include {netlist}")
        else:
            text.extend(_inline(match.group(1), netlist, seen | {path}))
    return text


def compose(deck, header, netlist, parameters=None):
    """The deck's text for the corner's header and netlist.

    The case's parameters go last, just ahead of .end, because ngspice
    keeps the last definition of a parameter and the deck sets defaults.
    """
    lines = _inline(os.path.join(ROOT, deck), netlist, set())
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".end"]
    if not ends:
        raise DeckError(f"{deck} has no .end line")
    case = [f".param {name}={value}" for name, value in (parameters or {}).items()]
    body = lines[1:ends[-1]] + case + lines[ends[-1]:]
    return "\n".join([lines[0], f".include {header}"] + body) + "\n"
