"""Measurement tests"""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import measure  # noqa: E402
import post  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def numbers(name):
    return np.loadtxt(case(name), comments="#")


# Spectrum

def test_sndr_of_tone_with_known_spur():
    # The spur is 40 dB below the tone.
    assert measure.sndr(numbers("spectrum_full.txt")) == pytest.approx(40.0, abs=0.05)


def test_sndr_at_half_amplitude_drops_six_db():
    assert measure.sndr(numbers("spectrum_half.txt")) == pytest.approx(40.0 - 6.0206, abs=0.05)


def test_sndr_refuses_a_short_record():
    with pytest.raises(MeasureError):
        measure.sndr(numbers("spectrum_full.txt")[:32])


# Reversal codes

def test_reversal_codes_of_a_steady_triangle():
    codes = [code for _, code in measure.reversal_codes(numbers("counts_steady.txt").astype(int))]
    assert codes == [201] * 12


def test_reversal_codes_with_one_swapped_edge():
    # One decision goes up at 101 where the steady triangle turns down.
    codes = [code for _, code in measure.reversal_codes(numbers("counts_swapped.txt").astype(int))]
    assert codes == [201, 201, 201, 201, 202, 202, 201, 201, 201, 201]


def test_blocked_steps_load_both_extremes():
    counts = [128, 128] + list(range(129, 257)) + [256, 256, 256]
    codes = [code for _, code in measure.reversal_codes(counts)]
    assert codes == [512, 512]


def test_blocked_steps_at_zero():
    counts = [128, 128] + list(range(127, -1, -1)) + [0, 0, 1, 0]
    codes = [code for _, code in measure.reversal_codes(counts)]
    assert codes == [0, 0, 1]


def test_count_that_jumps_fails():
    with pytest.raises(MeasureError):
        measure.reversal_codes([10, 11, 13, 12])


def test_triangle_height():
    assert measure.triangle_height(numbers("counts_steady.txt").astype(int)) == 1
    assert measure.triangle_height(numbers("counts_swapped.txt").astype(int)) == 2


def test_four_lsb_triangle_fills_the_dc_tail():
    # The dc run's 100 ns tail is 40 cycles; VALID rises at the second reversal.
    approach = list(range(128, 147))
    triangle = [145, 144, 143, 142, 143, 144, 145, 146] * 5
    counts = (approach + triangle)[:len(approach) + 40]
    reversals = measure.reversal_codes(counts)
    codes = [code for index, code in reversals[1:]]
    assert len(codes) >= 8 and set(codes) == {288}
    assert measure.mean_code_error(codes, 144.3) == pytest.approx(0.3)
    assert measure.triangle_height(counts[len(approach):]) == 4


# Conversion time and mean code

def test_conversion_time_is_the_last_entry_into_the_band():
    times = np.arange(8) * 1e-9
    codes = np.array([256, 300, 384, 386, 380, 383, 384, 385])
    valid = np.array([0, 0, 1, 1, 1, 1, 1, 1])
    assert measure.conversion_time(times, codes, valid, 192.0) == pytest.approx(5e-9)


def test_conversion_time_needs_valid():
    times = np.arange(4) * 1e-9
    assert measure.conversion_time(times, [384] * 4, [1, 0, 1, 1], 192.0) == pytest.approx(2e-9)
    assert measure.conversion_time(times, [384] * 4, [1, 1, 1, 0], 192.0) is None


def test_mean_code_error_has_a_sign_free_size():
    assert measure.mean_code_error([201, 203] * 16, 100.0) == pytest.approx(1.0)
    assert measure.mean_code_error([197, 199] * 16, 100.0) == pytest.approx(1.0)


def test_mean_code_error_needs_enough_reversals():
    with pytest.raises(MeasureError, match="only 7 reversal codes"):
        measure.mean_code_error([201] * 7, 100.5)
    assert measure.mean_code_error([201] * 8, 100.5) == pytest.approx(0.0)


# Ladder

def expected_dnl(wide, narrow, code):
    lsb = (256 + wide + narrow) / 256
    return (1 + wide) / lsb - 1 if code == "wide" else (1 + narrow) / lsb - 1


@pytest.mark.parametrize("name, wide_code, narrow_code", [
    ("ladder_low.txt", 10, 200),
    ("ladder_high.txt", 240, 10),
])
def test_dnl_error_found_at_its_code(name, wide_code, narrow_code):
    record = measure.load_record(case(name), ["up"])
    dnl, inl = measure.linearity(record["up"])
    value, code = measure.worst(dnl)
    assert code == wide_code
    assert value == pytest.approx(expected_dnl(0.40, -0.25, "wide"), abs=1e-6)
    assert dnl[narrow_code] == pytest.approx(expected_dnl(0.40, -0.25, "narrow"), abs=1e-6)
    assert np.max(np.abs(np.delete(dnl, [wide_code, narrow_code]))) < 0.001


def test_inl_of_a_wide_step():
    record = measure.load_record(case("ladder_low.txt"), ["up"])
    _, inl = measure.linearity(record["up"])
    lsb = (256 + 0.15) / 256
    # Code 11 sits 0.40 ideal LSB high against a line 0.15 LSB steeper overall.
    assert inl[11] == pytest.approx((11 + 0.40) / lsb - 11, abs=1e-6)
    assert inl[0] == pytest.approx(0.0) and inl[-1] == pytest.approx(0.0)


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert measure.worst([0.1, -0.3, 0.2]) == (pytest.approx(-0.3), 1)
    assert measure.worst([0.2, -0.3, 0.1][::-1]) == (pytest.approx(-0.3), 1)
    assert measure.worst([0.3, -0.2]) == (pytest.approx(0.3), 0)
    assert measure.worst([-0.2, 0.3]) == (pytest.approx(0.3), 1)


def test_falling_ladder_fails():
    with pytest.raises(MeasureError):
        measure.linearity(np.linspace(0.4, 0.1, 257))


def test_ladder_bench_refuses_a_short_record(tmp_path):
    rows = open(case("ladder_low.txt")).read().splitlines()[:100]
    (tmp_path / "levels.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="257 expected"):
        post.ladder(str(tmp_path))


def test_gray_paths_take_each_path_in_code_order():
    # each step of the sweep holds its state's number, n + 256 t
    values = [index ^ (index >> 1) for index in range(512)]
    down, up = measure.gray_paths(values)
    assert list(down) == list(range(256)) + [511]
    assert list(up) == [0] + list(range(256, 512))


def test_gray_paths_refuse_a_short_sweep():
    with pytest.raises(MeasureError, match="512 expected"):
        measure.gray_paths(np.zeros(500))


def test_ladder_bench_reads_the_gray_sweep(tmp_path, capsys):
    # an ideal ladder whose level (n, t) is n + t LSB above VREFN
    lsb = 0.30 / 256
    rows = ["v-sweep v(vdac) v(vrefp) v(vrefn) irefp irefn"]
    for index in range(512):
        state = index ^ (index >> 1)
        level = 0.10 + ((state & 255) + (state >> 8)) * lsb
        rows.append(f"{index} {level:.9f} 0.4 0.1 2.5e-4 2.5e-4")
    (tmp_path / "states.txt").write_text("\n".join(rows) + "\n")
    post.ladder(str(tmp_path))
    printed = capsys.readouterr().out
    assert "dnl_max_lsb = 0.0000" in printed
    assert "ref_current_ua = 250.00" in printed


# Wake

def write_wake_stream(folder, cycles, code):
    """A loop record released at 20 ns whose CODE/2 holds at code with VALID high, for an input at 192."""
    period, step = 2.5e-9, 0.125e-9
    times = np.arange(0, cycles * period, step)
    clock = np.where((times % period) < period / 2, 0.0, 1.2)
    pd = np.where(times < 20e-9, 1.2, 0.0)
    rows = ["time clk pd count code valid ideal level"]
    for index, time in enumerate(times):
        rows.append(f"{time:.6e} {clock[index]:.3f} {pd[index]:.3f} {1.2 * code:.4f} "
                    f"{1.2 * 2 * code:.4f} 1.2 192 1.2")
    (folder / "stream.txt").write_text("\n".join(rows) + "\n")


def test_short_wake_run_without_a_valid_code_fails(tmp_path):
    write_wake_stream(tmp_path, cycles=120, code=128)
    with pytest.raises(MeasureError, match="too short"):
        post.wake(str(tmp_path))


def test_full_wake_run_without_a_valid_code_reads_its_length(tmp_path, capsys):
    write_wake_stream(tmp_path, cycles=170, code=128)
    post.wake(str(tmp_path))
    figure = float(capsys.readouterr().out.split("t_conv_ns = ")[1].split()[0])
    assert figure > 400


def test_short_wake_run_that_converged_reads_its_time(tmp_path, capsys):
    write_wake_stream(tmp_path, cycles=120, code=192)
    post.wake(str(tmp_path))
    figure = float(capsys.readouterr().out.split("t_conv_ns = ")[1].split()[0])
    assert figure < 5


# Records

def test_whole_record_reads():
    record = measure.load_record(case("record_whole.txt"), post.STREAM_COLUMNS)
    assert len(record["time"]) == 40
    assert record["code"][0] == pytest.approx(241.2)


def test_truncated_record_fails():
    with pytest.raises(MeasureError, match="truncated"):
        measure.load_record(case("record_truncated.txt"), post.STREAM_COLUMNS)


def test_garbled_record_fails():
    with pytest.raises(MeasureError, match="not a number"):
        measure.load_record(case("record_garbled.txt"), post.STREAM_COLUMNS)


def test_record_without_a_column_fails():
    with pytest.raises(MeasureError, match="no column"):
        measure.load_record(case("record_whole.txt"), ["count", "vdac"])


def test_period_ignores_jitter_on_single_edges(tmp_path):
    # A 2.5 ns clock whose edges drift 0.5 ps later each cycle and fall
    # back every eighth, so most single periods read 0.02 % long.
    period, level = 2.5e-9, 1.2
    time = np.arange(0, 200e-9, 50e-12)
    shift = -0.5e-12 * (np.floor(time / period) % 8)
    phase = (time + shift) % period
    edge = 100e-12
    clk = level * np.where(phase < period / 2, np.minimum(1, phase / edge),
                           np.maximum(0, 1 - (phase - period / 2) / edge))
    pd = level * (time < 10e-9)
    rows = ["time clk pd count code valid ideal level"]
    rows += [f"{t:.6e} {c:.3f} {p:.3f} {level * 100:.3f} {level * 200:.3f} {level:.3f} 100 {level:.3f}"
             for t, c, p in zip(time, clk, pd)]
    (tmp_path / "stream.txt").write_text("\n".join(rows) + "\n")
    assert post.cycle_stream(str(tmp_path))["period"] == pytest.approx(period, rel=5e-5, abs=0)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.load_record(str(tmp_path / "stream.txt"), post.STREAM_COLUMNS)


def test_value_between_codes_fails():
    with pytest.raises(MeasureError):
        measure.to_integers(np.array([10.0, 10.5, 11.0]), "the count")


# References' load

def test_reference_load_top_current():
    top = np.full(257, 100e-6)
    bottom = np.zeros(257)
    current, error = measure.reference_load(top, bottom, 0.10, 0.40)
    assert current == pytest.approx(100e-6)
    # the top level moves by 100 uV per ohm, 0.0853 LSB
    assert error == pytest.approx(100e-6 / (0.30 / 256), rel=1e-6)


def test_reference_load_bottom_current_and_order():
    top = np.zeros(257)
    bottom = np.full(257, 50e-6)
    bottom[10] = 80e-6
    current, error = measure.reference_load(top, bottom, 0.10, 0.40)
    assert current == pytest.approx(80e-6)
    assert error == pytest.approx(80e-6 * (1 - 10 / 256) / (0.30 / 256), rel=1e-6)
    swapped_current, _ = measure.reference_load(bottom, top, 0.10, 0.40)
    assert swapped_current == pytest.approx(80e-6)


def test_reference_load_refuses_a_short_record():
    with pytest.raises(MeasureError):
        measure.reference_load(np.zeros(100), np.zeros(100), 0.10, 0.40)


# Slew ramp

def write_ramp_stream(folder, residue):
    """A loop record whose input holds for 60 cycles and then ramps by 0.5 LSB a cycle."""
    period, step = 2.5e-9, 0.125e-9
    cycles = 200
    times = np.arange(0, cycles * period, step)
    clock = np.where((times % period) < period / 2, 0.0, 1.2)
    pd = np.where(times < 20e-9, 1.2, 0.0)
    cycle = np.floor((times - period / 2) / period)
    ideal = 96.0 + np.where(cycle > 60, 0.5 * (cycle - 60), 0.0)
    count = np.floor(ideal + 0.25)
    ideal = ideal + residue * np.sin(times * 1e9)
    rows = ["time clk pd count code valid ideal level"]
    for index, time in enumerate(times):
        rows.append(f"{time:.6e} {clock[index]:.3f} {pd[index]:.3f} {1.2 * count[index]:.4f} "
                    f"{1.2 * 2 * count[index]:.4f} 1.2 {ideal[index]:.12f} 1.2")
    (folder / "stream.txt").write_text("\n".join(rows) + "\n")


def test_slew_finds_the_ramp_through_solver_residue(tmp_path, capsys):
    write_ramp_stream(tmp_path, residue=1e-10)
    post.slew(str(tmp_path))
    printed = capsys.readouterr().out
    slope = float(printed.split("slope_lsb_per_cycle = ")[1].split()[0])
    assert slope == pytest.approx(0.5, abs=0.01)
