"""Tests of the loop model"""
import json
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))

import loop  # noqa: E402
import measure  # noqa: E402
import model_bench  # noqa: E402


def ideal_tracking_code(vin):
    """CODE/2 of an ideal tracking loop, written from its definition.

    The count steps one LSB a cycle towards the input, and the code is the
    sum of the last maximum and minimum at each reversal, one cycle later.
    """
    counts = [128]
    for value in vin[:-1]:
        counts.append(counts[-1] + (1 if value > counts[-1] else -1))
    codes = measure.reversal_codes(counts)
    held = np.full(len(vin), np.nan)
    for index, code in codes:
        held[index + 1:] = code / 2.0
    return held


def test_ideal_converter_gives_the_ideal_code_sndr():
    print("test: ideal converter against an ideal tracking code")
    lead = model_bench.LEAD_CYCLES
    length = 4000 * model_bench.PERIODS
    vin = model_bench.sine_input(model_bench.SINE_HZ, model_bench.AMPLITUDE, lead + length, phase_cycle=-lead)
    reference = ideal_tracking_code(vin)[lead:]
    assert not np.any(np.isnan(reference))
    expected = measure.sndr(reference)

    value = model_bench.sndr_db(loop.ideal_parameters())
    print(f"test: model {value:.2f} dB, ideal tracking code {expected:.2f} dB")
    assert abs(value - expected) <= 0.5
    # an 8-bit code of a 90 % sine, 49.0 dB, with the tracking code's half steps while it moves
    assert 48.0 < value < 51.5


def test_doubled_noise_lowers_sndr_by_its_equation():
    # Where the noise dominates, the count is a random walk pulled back by
    # 2 phi(0) / sigma a cycle, so its variance grows as sigma and a doubled
    # noise lowers SNDR by 10 log10(2) = 3.01 dB.
    print("test: comparator noise of 8 and 16 LSB, four seeds each")
    results = {}
    for sigma in (8.0, 16.0):
        parameters = loop.ideal_parameters(noise_front_lsb=sigma)
        results[sigma] = np.mean([model_bench.sndr_db(parameters, seed=seed) for seed in (1, 2, 3, 4)])
    drop = results[8.0] - results[16.0]
    print(f"test: {results[8.0]:.2f} dB and {results[16.0]:.2f} dB, a drop of {drop:.2f} dB")
    assert abs(drop - 10 * math.log10(2)) <= 0.35


def test_noise_is_off_in_agreement_runs():
    parameters = loop.ideal_parameters(noise_front_lsb=2.0)
    quiet = model_bench.sndr_db(parameters, noise=False)
    ideal = model_bench.sndr_db(loop.ideal_parameters())
    assert quiet == pytest.approx(ideal)


def steady_triangle(parameters, vin=100.3, cycles=300):
    result = loop.simulate(parameters, np.full(cycles, vin), noise=False)
    return measure.triangle_height(result["count"][150:])


def test_loop_delay_of_two_periods_widens_the_triangle():
    # A decision that acts d edges late lets the count run d - 1 steps
    # past the input each way, so the triangle is 2 d - 1 LSB high.
    print("test: steady triangle at loop delays of 1, 2 and 3 periods")
    heights = [steady_triangle(loop.ideal_parameters(loop_delay=delay)) for delay in (1, 2, 3)]
    print(f"test: triangles of {heights} LSB")
    assert heights == [1, 3, 5]


def test_offset_moves_the_code_down():
    result = loop.simulate(loop.ideal_parameters(offset_lsb=0.5), np.full(300, 100.3), noise=False)
    assert result["code"][-1] / 2 == 99.5
    result = loop.simulate(loop.ideal_parameters(offset_lsb=-0.5), np.full(300, 100.3), noise=False)
    assert result["code"][-1] / 2 == 100.5


def test_late_decision_keeps_the_last_cmp():
    # Every decision is late, so CMP stays low and the count walks to zero.
    parameters = loop.ideal_parameters(decision_ns=5.0, decision_floor_ns=5.0, deadline_ns=1.0)
    result = loop.simulate(parameters, np.full(400, 200.3), noise=False)
    assert result["count"][-1] == 0


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    parameters = loop.ideal_parameters(offset_lsb=0.25, memory=0.1)
    parameters.save(path)
    assert loop.Parameters.load(path) == parameters


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(loop.ParameterError):
        loop.Parameters.load(tmp_path / "parameters.json")


@pytest.mark.parametrize("text", [
    "",
    "{\"corner\": \"tt\", \"seed\": 0, \"levels_down\": [0.1",
    "[1, 2, 3]",
    "not json at all",
])
def test_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "parameters.json"
    path.write_text(text)
    with pytest.raises(loop.ParameterError):
        loop.Parameters.load(path)


@pytest.mark.parametrize("change", [
    {"levels_up": [0.1] * 256},
    {"offset_lsb": "high"},
    {"memory": None},
    {"loop_delay": 0},
])
def test_wrong_parameter_values_fail(tmp_path, change):
    data = json.loads(json.dumps(loop.ideal_parameters().__dict__))
    data.update(change)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(loop.ParameterError):
        loop.Parameters.load(path)


def test_parameter_file_missing_a_field_fails(tmp_path):
    data = json.loads(json.dumps(loop.ideal_parameters().__dict__))
    del data["memory"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(loop.ParameterError):
        loop.Parameters.load(path)
