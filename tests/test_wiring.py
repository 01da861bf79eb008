"""Comparator wiring report tests"""
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "wiring.py")
CASE = os.path.join(ROOT, "tests", "cases", "wiring_labelled.spice")


def run_report(path):
    return subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True)


def rows(output):
    table = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) >= 5 and words[0] == "wiring:" and words[4] in ("within", "OVER"):
            table[words[1]] = (float(words[2]), words[4])
    return table


def test_known_answer():
    result = run_report(CASE)
    assert result.returncode == 0, result.stderr
    table = rows(result.stdout)
    assert len(table) == 20
    assert table["DN"] == (1.0, "within")
    # a coupling capacitor counts on both of its nets
    assert table["OUTA"] == (3.5, "within")
    assert table["OUTB"] == (3.5, "within")
    # either label of a net that two cells share finds it
    assert table["OUTP"] == (1.0, "within")
    assert table["LCLK"] == (1.0, "within")
    assert table["LCLKB"] == (12.0, "OVER")
    assert "19 of 20 comparator nets within their budget" in result.stdout


def test_missing_label_fails(tmp_path):
    text = open(CASE).read().replace("xtadc_latch.SETB", "a_5_5#")
    path = tmp_path / "missing.spice"
    path.write_text(text)
    result = run_report(path)
    assert result.returncode != 0
    assert "SETB" in result.stderr


def test_label_found_twice_fails(tmp_path):
    text = open(CASE).read().replace(".ends", "C90 xtadc_latch.INN 0 1f\n.ends")
    path = tmp_path / "twice.spice"
    path.write_text(text)
    result = run_report(path)
    assert result.returncode != 0
    assert "OUTN" in result.stderr


def test_garbled_value_fails(tmp_path):
    text = open(CASE).read().replace("C0 xtadc_latch.DN 0 1f", "C0 xtadc_latch.DN 0 onef")
    path = tmp_path / "garbled.spice"
    path.write_text(text)
    result = run_report(path)
    assert result.returncode != 0
    assert "not a capacitance" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run_report(tmp_path / "none.spice")
    assert result.returncode != 0
