"""tadc loop model

The converter by its equations, one clock a step. Inputs and levels are in
LSB above VREFN, with LSB = (VREFP - VREFN) / 256 of the bench's reference
sources.
"""
import dataclasses
import json
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from logic import Logic  # noqa: E402

LEVELS = 257
VREFN = 0.10
VREFP = 0.40
LSB = (VREFP - VREFN) / 256


class ParameterError(Exception):
    """A parameter file that cannot be read as the model's parameters."""


@dataclasses.dataclass
class Parameters:
    """What the model takes from the block simulations of one corner and sample."""

    corner: str
    seed: int
    # VDAC of the down path, (n, 0) for n = 0..255 and (255, 1) last, in volts
    levels_down: list
    # VDAC of the up path, (0, 0) first and (c - 1, 1) for c = 1..256, in volts
    levels_up: list
    offset_lsb: float
    hysteresis_lsb: float
    memory: float
    noise_front_lsb: float
    noise_latch_lsb: float
    decision_ns: float
    decision_tau_ns: float
    decision_floor_ns: float
    deadline_ns: float
    latch_edge_ns: float
    setup_ns: float
    clock_to_t_ns: float
    period_ns: float = 2.5
    loop_delay: int = 1
    notes: dict = dataclasses.field(default_factory=dict)

    @property
    def noise_lsb(self):
        return math.hypot(self.noise_front_lsb, self.noise_latch_lsb)

    def level(self, n, t):
        """VDAC for the ladder code n and termination bit t, in LSB above VREFN."""
        volts = self.levels_up[n + 1] if t else self.levels_down[n]
        return (volts - VREFN) / LSB

    def decision_time(self, magnitude):
        """Latch edge to CMP for an input of the given magnitude in LSB, in ns."""
        if magnitude <= 0:
            return math.inf
        return max(self.decision_floor_ns, self.decision_ns - self.decision_tau_ns * math.log(magnitude))

    def save(self, path):
        with open(path, "w") as handle:
            json.dump(dataclasses.asdict(self), handle, indent=1)
            handle.write("\n")

    @classmethod
    def load(cls, path):
        try:
            with open(path) as handle:
                data = json.load(handle)
        except OSError as error:
            raise ParameterError(f"{path}: cannot read the parameters ({error.strerror})") from None
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path}: not a parameter file ({error})") from None
        if not isinstance(data, dict):
            raise ParameterError(f"{path}: not a parameter file")

        names = {field.name for field in dataclasses.fields(cls)}
        required = {field.name for field in dataclasses.fields(cls)
                    if field.default is dataclasses.MISSING and field.default_factory is dataclasses.MISSING}
        missing = sorted(required - set(data))
        unknown = sorted(set(data) - names)
        if missing or unknown:
            raise ParameterError(f"{path}: missing {missing or 'nothing'}, unknown {unknown or 'nothing'}")
        parameters = cls(**data)
        parameters.check(path)
        return parameters

    def check(self, where="parameters"):
        """Refuse parameters that the model cannot run on."""
        for name in ("levels_down", "levels_up"):
            levels = getattr(self, name)
            if not isinstance(levels, list) or len(levels) != LEVELS:
                raise ParameterError(f"{where}: {name} must hold {LEVELS} levels")
            if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in levels):
                raise ParameterError(f"{where}: {name} holds a value that is not a finite number")
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if field.type in (float, "float") and not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise ParameterError(f"{where}: {field.name} = {value!r} is not a finite number")
        if self.decision_tau_ns < 0 or self.noise_front_lsb < 0 or self.noise_latch_lsb < 0:
            raise ParameterError(f"{where}: a time constant or a noise is negative")
        if not isinstance(self.loop_delay, int) or self.loop_delay < 1:
            raise ParameterError(f"{where}: loop_delay must be a whole number of periods, at least 1")


def ideal_parameters(**changes):
    """An ideal converter: exact levels, no offset, memory, noise or late decision."""
    levels = [VREFN + LSB * c for c in range(LEVELS)]
    values = dict(corner="ideal", seed=0, levels_down=list(levels), levels_up=list(levels),
                  offset_lsb=0.0, hysteresis_lsb=0.0, memory=0.0, noise_front_lsb=0.0, noise_latch_lsb=0.0,
                  decision_ns=0.0, decision_tau_ns=0.0, decision_floor_ns=0.0, deadline_ns=1.0,
                  latch_edge_ns=1.4, setup_ns=0.1, clock_to_t_ns=0.3)
    values.update(changes)
    return Parameters(**values)


def simulate(parameters, vin_lsb, release_cycle=0, noise=True, seed=1):
    """Run the loop over one clock cycle for each entry of vin_lsb.

    vin_lsb[k] is the input at the latch instant of cycle k. PD is high at
    the edges before release_cycle. Returns count, code and valid after
    each edge, as NumPy arrays.
    """
    vin_lsb = np.asarray(vin_lsb, dtype=float)
    cycles = len(vin_lsb)
    generator = np.random.default_rng(seed)
    noise_lsb = parameters.noise_lsb if noise else 0.0
    draws = generator.standard_normal(cycles) * noise_lsb

    logic = Logic()
    memory = parameters.memory
    offset = parameters.offset_lsb
    deadline = parameters.deadline_ns
    pending = [0] * (parameters.loop_delay - 1)
    cmp = 0
    previous_input = None

    count = np.empty(cycles, dtype=int)
    code = np.empty(cycles, dtype=int)
    valid = np.empty(cycles, dtype=bool)
    for k in range(cycles):
        # comparator input at the latch instant
        difference = vin_lsb[k] - parameters.level(logic.d, logic.t)
        if previous_input is None:
            previous_input = difference
        latch_input = difference + memory * (previous_input - difference) - offset + draws[k]
        previous_input = difference

        # decision, or the last CMP when it comes too late
        if parameters.decision_time(abs(latch_input)) <= deadline:
            cmp = int(latch_input > 0)

        # loop delay beyond one period
        pending.append(cmp)
        captured = pending.pop(0)

        logic.clock(captured, k < release_cycle)
        count[k], code[k], valid[k] = logic.count, logic.code, logic.valid
    return {"count": count, "code": code, "valid": valid}
