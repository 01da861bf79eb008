"""tadc agreement bench

Run by signoff as the command of bench agree: the transistor loop on the
extracted core and the model with the same corner's parameters, on the same
quarter-range ramp, CODE/2 compared clock by clock from VALID on. The model
runs without noise, since the transistors' devices are silent in transient.
"""
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import decks  # noqa: E402
import loop  # noqa: E402
import parameters  # noqa: E402
import post  # noqa: E402
from measure import MeasureError  # noqa: E402

# the middle of the ramp from code 127.5 to 191.5, where the clocked run takes its trip point
RAMP_MIDDLE = 160


def main():
    started = time.monotonic()
    setting = parameters.environment()
    folder = setting["folder"]

    # Transistor loop on the ramp
    print("agree: transistor loop on the quarter-range ramp, extracted core")
    text = decks.compose("benches/agree.sp", setting["header"], setting["netlist"], decks.case_parameters())
    parameters.run_ngspice(folder, "loop", text)
    stream = post.cycle_stream(folder)

    # Model on the same input
    print("agree: model parameters at this corner")
    values = parameters.measure_parameters(setting, code=RAMP_MIDDLE)
    values.save(os.path.join(folder, "parameters.json"))
    # The decision that edge k takes was made at the latch instant of the
    # cycle before it, where the record's sample k - 1 lies.
    track = stream["ideal_track"]
    result = loop.simulate(values, np.concatenate(([track[0]], track[:-1])), release_cycle=0, noise=False)

    # Compare from VALID on
    valid = np.nonzero(stream["valid"])[0]
    if len(valid) == 0:
        raise MeasureError("the transistors' VALID never rises in the run")
    first = valid[0]
    model_valid = np.nonzero(result["valid"])[0]
    if len(model_valid) == 0:
        raise MeasureError("the model's VALID never rises in the run")
    first = max(first, model_valid[0])
    transistor_codes = stream["code"][first:] / 2.0
    model_codes = np.asarray(result["code"][first:len(stream["code"])]) / 2.0
    if len(model_codes) != len(transistor_codes):
        raise MeasureError("the model's record is shorter than the transistors'")
    difference = model_codes - transistor_codes
    with open(os.path.join(folder, "agreement.txt"), "w") as handle:
        handle.write("cycle input transistor model\n")
        for index in range(first, len(stream["code"])):
            handle.write(f"{index} {stream['ideal_track'][index]:.3f} {stream['code'][index] / 2:.1f} "
                         f"{result['code'][index] / 2:.1f}\n")
    print(f"agree: {len(difference)} cycles from cycle {first}, largest difference "
          f"{np.max(np.abs(difference)):.1f} LSB")
    print(f"rms_lsb = {float(np.sqrt(np.mean(difference ** 2))):.4f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, decks.DeckError, parameters.SimulationError, OSError, ValueError) as error:
        print(f"agree: FAILED, {error}")
        sys.exit(1)
