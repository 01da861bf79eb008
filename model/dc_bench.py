"""tadc dc bench

Run by signoff as the command of bench dc: the transistor loop on the
extracted core converts a steady input from mid-scale (benches/dc.sp), and
post.py gives its mean code and triangle. Without mismatch, the model then
converts the same input with this corner's parameters, measured at that
input, and the bench prints how far its mean code and triangle lie from the
transistors'. The model runs without noise, since the transistors' devices
are silent in transient.
"""
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import decks  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import parameters  # noqa: E402
import post  # noqa: E402
from measure import MeasureError  # noqa: E402


def model_figures(values, stream):
    """Mean code and triangle of the model on the transistors' input, from the same cycles."""
    result = loop.simulate(values, np.full(len(stream["count"]), stream["ideal"]), release_cycle=0, noise=False)
    valid = np.nonzero(result["valid"])[0]
    if len(valid) == 0:
        raise MeasureError("the model's VALID never rises in the run")
    first = valid[0]
    codes = [code for index, code in measure.reversal_codes(result["count"]) if index >= first]
    if len(codes) < 8:
        raise MeasureError(f"the model gives only {len(codes)} reversal codes after VALID")
    return float(np.mean(codes) / 2), measure.triangle_height(result["count"][first:])


def main():
    started = time.monotonic()
    setting = parameters.environment()
    folder = setting["folder"]
    case = decks.case_parameters()

    # Transistor loop
    print("dc: transistor loop, extracted core")
    text = decks.compose("benches/dc.sp", setting["header"], setting["netlist"], case)
    parameters.run_ngspice(folder, "loop", text)
    transistors = post.dc(folder)

    # Model at the same input
    with open(setting["header"]) as handle:
        mismatch = "_mismatch" in handle.read()
    if mismatch:
        print("dc: a mismatch sample; the model comparison runs without mismatch only")
        print(f"wall_s = {time.monotonic() - started:.1f}")
        return
    code = transistors["stream"]["ideal"]
    print(f"dc: model parameters at code {code}")
    values = parameters.measure_near(code, setting)
    values.save(os.path.join(folder, "parameters.json"))
    mean_code, triangle = model_figures(values, transistors["stream"])
    print(f"dc: model mean CODE/2 = {mean_code:.3f}, triangle {triangle} LSB; "
          f"transistors {transistors['mean_code']:.3f}, {transistors['triangle']} LSB")
    print(f"model_error_lsb = {abs(mean_code - transistors['mean_code']):.4f}")
    print(f"model_triangle_lsb = {triangle}")
    print(f"triangle_differs = {int(triangle != transistors['triangle'])}")
    print(f"wall_s = {time.monotonic() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, decks.DeckError, parameters.SimulationError, OSError, ValueError) as error:
        print(f"dc: FAILED, {error}")
        sys.exit(1)
