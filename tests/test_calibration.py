"""Calibration model tests"""
import os
import sys
from types import SimpleNamespace

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import calibration  # noqa: E402
from calibration import (Calibration, CalibrationError, MISSING, correct,  # noqa: E402
                         pilot_level, stored_error, window_error)


# Pilots

def test_pilots_lie_half_way_between_levels():
    assert [pilot_level(k) for k in (0, 1, 7)] == [16.5, 48.5, 240.5]


def test_pilot_out_of_range_is_refused():
    with pytest.raises(CalibrationError):
        pilot_level(8)


# Stored error, in sixteenths of an LSB

def test_centred_triangle_stores_zero():
    assert window_error([17] * 384, [16] * 384, 0) == 0


def test_offset_of_two_lsb_stores_thirty_two():
    assert window_error([19] * 300, [18] * 300, 0) == 32


def test_error_is_against_its_own_pilot():
    # mean 100.5 against pilot 3 at 112.5
    assert window_error([101] * 10, [100] * 10, 3) == -192


def test_skewed_triangle_stores_its_centre():
    # maxima 1.5 above the pilot, minima 0.5 below: centre 0.5 high
    assert window_error([18] * 40, [16] * 40, 0) == 8
    # maxima 2.5 above, minima 0.5 below: centre 1.0 high
    assert window_error([19] * 40, [16] * 40, 0) == 16


def test_maxima_and_minima_are_averaged_separately():
    # two maxima and six minima: a pooled mean would give 16.25
    assert window_error([17, 18], [16] * 6, 0) == 4


def test_mean_rounds_to_a_sixteenth():
    # maxima of mean 17 + 1/33 round to 17, and the centre to the pilot
    assert window_error([18] + [17] * 32, [16] * 10, 0) == 0
    # maxima of mean 17 + 1/16 put the centre 1/32 high, which rounds up
    assert window_error([18] + [17] * 15, [16] * 10, 0) == 1
    # maxima of mean 17 + 1/8 put it a sixteenth high
    assert window_error([18] + [17] * 7, [16] * 10, 0) == 1
    # maxima of mean 17 + 3/16 put it 3/32 high, which rounds to 2/16
    assert window_error([18] * 3 + [17] * 13, [16] * 10, 0) == 2


def test_empty_window_stores_missing():
    assert window_error([], [16] * 5, 0) == MISSING
    assert window_error([17] * 5, [], 0) == MISSING


def test_stored_error_uses_sums_and_numbers():
    assert stored_error(17 * 10, 10, 16 * 10, 10, 0) == 0
    assert stored_error(17 * 10, 10, 16 * 20, 10, 0) != 0


# Correction between the pilots

CORRECTIONS = [16, 48, 0, 0, 0, 0, -32, -64]


def test_correction_at_a_pilot_removes_its_error():
    assert correct(33, CORRECTIONS) == pytest.approx(16.5 - 1.0)
    assert correct(481, CORRECTIONS) == pytest.approx(240.5 + 4.0)


def test_correction_between_pilots_is_linear():
    # a quarter of the way from pilot 0 (1 LSB) to pilot 1 (3 LSB)
    assert correct(2 * 24.5, CORRECTIONS) == pytest.approx(24.5 - 1.5)
    # half way from pilot 6 (-2 LSB) to pilot 7 (-4 LSB)
    assert correct(2 * 224.5, CORRECTIONS) == pytest.approx(224.5 + 3.0)


def test_correction_holds_beyond_the_end_pilots():
    assert correct(0, CORRECTIONS) == pytest.approx(-1.0)
    assert correct(512, CORRECTIONS) == pytest.approx(256 + 4.0)


def test_correction_refuses_a_short_or_missing_table():
    with pytest.raises(CalibrationError):
        correct(100, CORRECTIONS[:7])
    with pytest.raises(CalibrationError):
        correct(100, CORRECTIONS[:7] + [MISSING])


# The machine, cycle by cycle

def run_machine(cycles, cal_at, maximum, minimum, drop=None):
    machine = Calibration()
    pilots, done = [], None
    for cycle in range(cycles):
        cal = cycle >= cal_at and (drop is None or not drop[0] <= cycle < drop[1])
        # a triangle that turns every cycle, one LSB above the pilot
        level = 16 + 32 * machine.pilot
        taken = SimpleNamespace(max_taken=cycle % 2 == 0, min_taken=cycle % 2 == 1,
                                count_max=level + maximum, count_min=level + minimum)
        machine.clock(cal, taken, 0)
        pilots.append(machine.pilot)
        if machine.cal_done and done is None:
            done = cycle
    return machine, pilots, done


def test_machine_steps_pilots_every_window():
    machine, pilots, done = run_machine(8400, 0, 2, 1)
    start = pilots.index(1)
    assert pilots.index(2) - start == calibration.WINDOW_CYCLES
    assert pilots.index(7) - start == 6 * calibration.WINDOW_CYCLES
    # two synchroniser edges, eight windows from the third edge, then the
    # start, three carry flushes, two edges a quotient bit, fifteen serial
    # bits and the store
    assert calibration.STORE_STEP == 3 + 2 * 14 + 15 + 1
    assert done == 2 + 8 * calibration.WINDOW_CYCLES + 1 + calibration.STORE_STEP


def test_machine_stores_each_pilot():
    machine, _, _ = run_machine(8400, 0, 2, 1)
    assert [machine.correction(k) for k in range(8)] == [16] * 8


def test_machine_is_idle_without_cal():
    machine, pilots, done = run_machine(3000, 10 ** 6, 2, 1)
    assert done is None and set(pilots) == {0}
    assert [machine.correction(k) for k in range(8)] == [0] * 8


def test_dropping_cal_restarts_the_windows():
    machine, pilots, done = run_machine(11000, 0, 2, 1, drop=(2000, 2010))
    assert pilots[2020] == 0 and done is not None and done > 2010 + 8 * 1024


def test_corr_shows_the_register_selected_before_the_edge():
    machine, _, _ = run_machine(8400, 0, 2, 1)
    idle = SimpleNamespace(max_taken=False, min_taken=False, count_max=0, count_min=0)
    machine.corrections[5] = 7
    machine.clock(0, idle, 5)
    assert machine.corr == 7
    machine.clock(0, idle, 2)
    assert machine.corr == 16
