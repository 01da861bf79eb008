"""Logic bench tests"""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import digital  # noqa: E402
import logic_bench  # noqa: E402
from digital import SimulationError  # noqa: E402
from logic import Logic  # noqa: E402

LINE = "0 10000000 0 0100000000 0 000 0000000000000 0"


# Traces

def test_trace_is_read_cycle_by_cycle():
    rows = digital.read_trace(LINE + "\n" + LINE.replace("0 1", "1 1", 1) + "\nend 2\n", 2)
    assert [row["d"] for row in rows] == ["10000000", "10000000"]
    assert rows[1]["code"] == "0100000000"


def test_unfinished_trace_fails():
    with pytest.raises(SimulationError):
        digital.read_trace(LINE + "\n", 1)


def test_short_trace_fails():
    with pytest.raises(SimulationError):
        digital.read_trace(LINE + "\nend 2\n", 2)


def test_garbled_trace_fails():
    with pytest.raises(SimulationError):
        digital.read_trace(LINE.replace("0100000000", "01000000") + "\nend 1\n", 1)
    with pytest.raises(SimulationError):
        digital.read_trace(LINE.replace("10000000", "1000q000") + "\nend 1\n", 1)


def test_unknown_bits_are_found():
    assert digital.unknown("01x0") and digital.unknown("z") and not digital.unknown("0101")


def test_negative_correction_prints_in_twos_complement():
    assert digital.bits("corr", -1) == "1" * 13
    assert logic_bench.signed(digital.bits("corr", -4096), 13) == -4096
    assert logic_bench.signed(digital.bits("corr", 200), 13) == 200


# Inputs and comparator

def test_input_is_piecewise_linear():
    points = [[0, 10.0], [10, 10.0], [20, 30.0]]
    assert [logic_bench.input_at(points, c) for c in (0, 10, 15, 20, 99)] == [10.0, 10.0, 20.0, 30.0, 30.0]


def test_level_holds_from_its_point():
    points = [[0, 1], [4, 0], [9, 1]]
    assert [logic_bench.level_at(points, c) for c in (0, 3, 4, 8, 9)] == [1, 1, 0, 0, 1]


def test_ideal_comparator_decides_by_sign_and_ties_down():
    comparator = logic_bench.Comparator()
    assert comparator.decide(16.5, 16) == 1
    assert comparator.decide(16.5, 17) == 0
    assert comparator.decide(16.0, 16) == 0


def test_hysteresis_holds_the_last_direction():
    comparator = logic_bench.Comparator(hysteresis_up=1.2)
    assert comparator.decide(16.5, 16) == 1
    assert comparator.decide(16.5, 17) == 1
    assert comparator.decide(16.5, 18) == 0
    assert comparator.decide(16.5, 17) == 0


# The model's loop

def test_model_wakes_to_the_input():
    case = {"name": "wake", "cycles": 240, "input": [[0, 192.5]], "pd": [[0, 1], [3, 0]]}
    _, expected, _, _ = logic_bench.expected_run(case)
    assert expected[-1]["valid"] and expected[-1]["code"] == 385


def test_model_counts_one_step_a_cycle():
    logic = Logic()
    logic.clock(0, 1)
    counts = []
    for _ in range(60):
        logic.clock(1, 0)
        counts.append(logic.count)
    steps = {b - a for a, b in zip(counts, counts[1:])}
    # two synchroniser edges and sixteen of hold, then a step an edge
    assert steps == {0, 1} and counts[-1] == 128 + 60 - 18


def test_case_must_start_in_power_down():
    with pytest.raises(logic_bench.CaseError):
        logic_bench.expected_run({"name": "x", "cycles": 5, "input": [[0, 1.0]], "pd": [[0, 0]]})


def test_committed_cases_load():
    names = [case["name"] for case in logic_bench.load_cases()]
    assert "step_beyond_both_ends" in names and len(names) == len(set(names))


# Steps seen in a trace

def rows(*counts):
    return [{"d": format(n, "08b"), "t": str(t)} for n, t in counts]


def test_a_jump_of_two_steps_is_caught_either_way():
    clear = [{"reset": False}] * 3
    assert len(logic_bench.check_steps("up", clear, rows((5, 0), (6, 1), (6, 1)))) == 1
    assert len(logic_bench.check_steps("down", clear, rows((6, 1), (5, 0), (5, 0)))) == 1


def test_single_steps_and_resets_pass():
    assert logic_bench.check_steps("one", [{"reset": False}] * 3, rows((5, 0), (5, 1), (6, 1))) == []
    assert logic_bench.check_steps("pd", [{"reset": False}, {"reset": True}], rows((20, 0), (128, 0))) == []
