"""tadc model records

Records longer than CI runs, on the model with the parameters that the
model bench measured at one corner:
python3 model/records.py linearity|spectrum|bandwidth PARAMETERS_JSON
"""
import math
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import loop  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402
from measure import MeasureError  # noqa: E402

STEP_LSB = 0.05
DC_CYCLES = 64
SPECTRUM_PERIODS = 64
FREQUENCIES_KHZ = [25, 50, 100, 200, 250, 400, 500, 625]


def transfer(parameters, step=STEP_LSB):
    """Mean CODE/2 against a dc input, from the loop without noise."""
    inputs = np.arange(0.5, 255.5 + step / 2, step)
    means = np.empty(len(inputs))
    for index, value in enumerate(inputs):
        # settle from mid-scale: hold, then one LSB a cycle, then the record
        lead = 40 + int(abs(value - 128)) + 16
        result = loop.simulate(parameters, np.full(lead + DC_CYCLES, value), noise=False)
        if not result["valid"][lead:].all():
            raise MeasureError(f"VALID is low after {lead} cycles at input {value:.2f} LSB")
        means[index] = np.mean(result["code"][lead:]) / 2.0
        if index % 640 == 0:
            print(f"linearity: input {value:6.2f} LSB, mean CODE/2 {means[index]:7.3f}", flush=True)
    return inputs, means


def linearity(parameters):
    inputs, means = transfer(parameters)
    # transition k: the input at which the mean code crosses k
    transitions = []
    for k in range(2, 255):
        above = np.nonzero(means >= k)[0]
        if len(above) == 0 or above[0] == 0:
            raise MeasureError(f"the mean code never crosses {k}")
        index = above[0]
        fraction = (k - means[index - 1]) / (means[index] - means[index - 1])
        transitions.append(inputs[index - 1] + fraction * step_of(inputs))
    transitions = np.array(transitions)
    dnl, inl = measure.linearity(transitions)
    dnl_value, dnl_code = measure.worst(dnl)
    inl_value, inl_code = measure.worst(inl)
    error = means - (np.floor(inputs) + 0.5)
    print(f"linearity: transitions 2 to 254 from {len(inputs)} dc inputs, {STEP_LSB} LSB apart")
    print(f"linearity: worst DNL {dnl_value:+.3f} LSB at transition {dnl_code + 2}, "
          f"worst INL {inl_value:+.3f} LSB at transition {inl_code + 2}")
    print(f"dnl_max_lsb = {abs(dnl_value):.4f}")
    print(f"inl_max_lsb = {abs(inl_value):.4f}")
    print(f"mean_error_max_lsb = {np.max(np.abs(error)):.4f}")
    print(f"offset_lsb = {np.mean(transitions - np.arange(2, 255)):.4f}")


def step_of(inputs):
    return float(inputs[1] - inputs[0])


def spectrum(parameters):
    record = model_bench.code_record(parameters, periods=SPECTRUM_PERIODS, seed=11)
    value = measure.sndr(record)
    window = measure.blackman_harris(len(record))
    power = np.abs(np.fft.rfft((record - np.mean(record)) * window)) ** 2
    peak = int(np.argmax(power[4:])) + 4
    spur = np.max(np.concatenate((power[4:peak - 4], power[peak + 5:])))
    print(f"spectrum: {len(record)} codes, {SPECTRUM_PERIODS} periods of {model_bench.SINE_HZ / 1e3:.0f} kHz")
    print(f"sndr_db = {value:.3f}")
    print(f"enob_bits = {(value - 1.76 - 20 * math.log10(model_bench.AMPLITUDE)) / 6.02:.3f}")
    print(f"sfdr_db = {10 * math.log10(power[peak] / spur):.3f}")


def bandwidth(parameters):
    bound = model_bench.CLOCK_HZ / (2 * math.pi * model_bench.AMPLITUDE * 128) / 1e3
    print(f"bandwidth: slew bound at {model_bench.AMPLITUDE * 100:.0f} % of full scale, one LSB a cycle: "
          f"{bound:.1f} kHz")
    for frequency in FREQUENCIES_KHZ:
        periods = max(8, int(frequency / 100 * 8))
        value = model_bench.sndr_db(parameters, frequency=frequency * 1e3, periods=periods, seed=3)
        print(f"sndr_{frequency}khz_db = {value:.3f}")


RECORDS = {"linearity": linearity, "spectrum": spectrum, "bandwidth": bandwidth}


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in RECORDS:
        raise SystemExit(f"usage: records.py {'|'.join(RECORDS)} PARAMETERS_JSON")
    started = time.monotonic()
    try:
        parameters = loop.Parameters.load(sys.argv[2])
        print(f"{sys.argv[1]}: parameters of {parameters.corner}, seed {parameters.seed}, from {sys.argv[2]}")
        RECORDS[sys.argv[1]](parameters)
    except (loop.ParameterError, MeasureError) as error:
        raise SystemExit(f"records.py {sys.argv[1]}: {error}")
    print(f"{sys.argv[1]}: {time.monotonic() - started:.1f} s")


if __name__ == "__main__":
    main()
