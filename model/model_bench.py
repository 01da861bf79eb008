"""tadc model bench

Measures the model's parameters on the extracted core at the corner and
sample that signoff gives, writes parameters.json in $SIGNOFF_DIR, runs
the model on a 100 kHz sine at 90 % of full scale and prints its SNDR and
main parameters as "name = value".
"""
import math
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import loop  # noqa: E402
import measure  # noqa: E402
import parameters as blocks  # noqa: E402
from measure import MeasureError  # noqa: E402

CLOCK_HZ = 400e6
SINE_HZ = 100e3
AMPLITUDE = 0.9
PERIODS = 8
LEAD_CYCLES = 400


def sine_input(frequency, amplitude, cycles, phase_cycle=0.0):
    """VIN in LSB at each cycle's latch instant, about mid-scale."""
    k = np.arange(cycles) + phase_cycle
    return 128.0 + amplitude * 128.0 * np.sin(2.0 * np.pi * frequency * k / CLOCK_HZ)


def code_record(parameters, frequency=SINE_HZ, amplitude=AMPLITUDE, periods=PERIODS, noise=True, seed=1):
    """CODE/2 at every clock edge after VALID, over a whole number of sine periods."""
    per_period = CLOCK_HZ / frequency
    if abs(per_period - round(per_period)) > 1e-9:
        raise MeasureError(f"{frequency} Hz does not divide the {CLOCK_HZ / 1e6:.0f} MHz clock")
    length = int(round(per_period)) * periods
    vin = sine_input(frequency, amplitude, LEAD_CYCLES + length, phase_cycle=-LEAD_CYCLES)
    result = loop.simulate(parameters, vin, noise=noise, seed=seed)
    valid = np.nonzero(result["valid"])[0]
    if len(valid) == 0 or valid[0] >= LEAD_CYCLES:
        raise MeasureError(f"VALID does not rise within the {LEAD_CYCLES} lead cycles")
    return result["code"][LEAD_CYCLES:] / 2.0


def sndr_db(parameters, **options):
    return measure.sndr(code_record(parameters, **options))


def main():
    started = time.monotonic()
    try:
        env = blocks.environment()
        print(f"model: block runs at {env['corner']}, sample seed {env['seed'] or 'none'}", flush=True)
        parameters = blocks.measure_parameters(env)
        path = os.path.join(env["folder"], "parameters.json")
        parameters.save(path)
        # read back what was written, as the make targets do
        parameters = loop.Parameters.load(path)
        block_seconds = time.monotonic() - started
        print(f"model: parameters in {path}", flush=True)

        model_start = time.monotonic()
        seed = 1 + env["seed"]
        value = sndr_db(parameters, seed=seed)
        quiet = sndr_db(parameters, noise=False)
        model_seconds = time.monotonic() - model_start
    except (blocks.SimulationError, MeasureError, loop.ParameterError) as error:
        raise SystemExit(f"model: {error}")

    # CODE/2 record of the noisy run, for the datasheet's spectrum
    with open(os.path.join(env["folder"], "codes.txt"), "w") as handle:
        handle.write("index code\n")
        for index, code in enumerate(code_record(parameters, seed=seed)):
            handle.write(f"{index} {code:.1f}\n")

    print(f"model: {PERIODS} periods of {SINE_HZ / 1e3:.0f} kHz at {AMPLITUDE * 100:.0f} % of full scale, "
          f"{len(code_record(parameters, noise=False))} codes")
    print(f"sndr_db = {value:.3f}")
    print(f"sndr_noiseless_db = {quiet:.3f}")
    print(f"offset_lsb = {parameters.offset_lsb:.4f}")
    print(f"hysteresis_lsb = {parameters.hysteresis_lsb:.4f}")
    print(f"noise_lsb = {parameters.noise_lsb:.4f}")
    print(f"noise_front_lsb = {parameters.noise_front_lsb:.4f}")
    print(f"noise_latch_estimate_lsb = {parameters.noise_latch_lsb:.4f}")
    print(f"memory = {parameters.memory:.4f}")
    print(f"decision_small_ns = {parameters.decision_time(0.1):.4f}")
    print(f"decision_tau_ns = {parameters.decision_tau_ns:.4f}")
    print(f"deadline_ns = {parameters.deadline_ns:.4f}")
    print(f"clock_to_t_ns = {parameters.clock_to_t_ns:.4f}")
    dnl, inl = measure.linearity([parameters.level(*state) for state in
                                  [(0, 0)] + [(c - 1, 1) for c in range(1, 257)]])
    print(f"ladder_dnl_max_lsb = {np.max(np.abs(dnl)):.4f}")
    print(f"ladder_inl_max_lsb = {np.max(np.abs(inl)):.4f}")
    print(f"block_runs_s = {block_seconds:.1f}")
    print(f"model_runs_s = {model_seconds:.1f}")
    print(f"wall_s = {time.monotonic() - started:.1f}")
    if not math.isfinite(value):
        raise SystemExit("model: the SNDR is not a number")


if __name__ == "__main__":
    main()
