"""Tests of the layout rule script on synthetic layouts from tests/cases/rules."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RULES = ROOT / "layout" / "rules.py"
GENERATOR = ROOT / "tests" / "cases" / "rules" / "make_case.py"


@pytest.fixture(scope="session")
def python_exe():
    # A missing KLayout interpreter fails the tests, because skipping would hide the check.
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE is not set; the rule script needs a Python with the klayout module")
    probe = subprocess.run([python, "-c", "import klayout.db"], capture_output=True, text=True)
    if probe.returncode != 0:
        pytest.fail(f"{python} cannot import klayout.db: {probe.stderr.strip()}")
    return python


@pytest.fixture(scope="session")
def cases(python_exe, tmp_path_factory):
    root = tmp_path_factory.mktemp("rules")
    made = subprocess.run([python_exe, str(GENERATOR), str(root)], capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    return root


def run_rules(python_exe, folder, **paths):
    files = {
        "gds": folder / "fdccii.gds",
        "top": "fdccii",
        "fingers": folder / "fdccii.fingers",
        "devices": folder / "fdccii.json",
    }
    files.update(paths)
    command = [python_exe, str(RULES)]
    for flag, value in files.items():
        command += [f"--{flag}", str(value)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    lines = result.stdout.strip().splitlines()
    assert lines, result.stderr
    return result.returncode, lines


def assert_fail(code, lines, *phrases):
    text = "\n".join(lines)
    assert code == 1, text
    assert lines[-1] == "RULES FAIL", text
    for phrase in phrases:
        assert phrase in text, text


def copy_case(cases, tmp_path, name="good"):
    folder = tmp_path / name
    shutil.copytree(cases / name, folder)
    return folder


# guard ring

@pytest.mark.parametrize("case, rings", [("good", 1), ("ring_bar", 1), ("ring_inside", 2),
                                         ("ring_below", 2), ("ring_above", 2)])
def test_closed_ring_passes(python_exe, cases, case, rings):
    code, lines = run_rules(python_exe, cases / case)
    text = "\n".join(lines)
    assert code == 0, text
    assert lines[-1] == "RULES PASS"
    assert f"{rings} closed, devices enclosed 18 of 18 (gate 16, poly resistor 1, MiM 1): PASS" in lines[0]
    assert "pair pairA1: MA1P 2 gates 2.000000 um2, MA1N 2 gates 2.000000 um2, " \
           "centroid dx 0.000 dy 0.000 nm: PASS" in lines


@pytest.mark.parametrize("case", ["ring_gap", "psdm_gap", "no_ring"])
def test_open_ring_fails(python_exe, cases, case):
    code, lines = run_rules(python_exe, cases / case)
    assert_fail(code, lines, "ring: no closed P+ ring (tap 65/44 with psdm 94/20)")


@pytest.mark.parametrize("case, outside", [
    ("short_left", "gate at 0.500 6.200 um"),
    ("short_bottom", "gate at 20.250 1.000 um"),
    ("short_right", "MiM at 57.000 33.000 um"),
    ("short_top", "poly resistor at 30.345 36.000 um"),
])
def test_ring_short_by_one_step_fails(python_exe, cases, case, outside):
    code, lines = run_rules(python_exe, cases / case)
    assert_fail(code, lines, "devices enclosed 17 of 18", f"ring: {outside} not inside the ring")


# common centroid

@pytest.mark.parametrize("case, shift", [
    ("pair_x_p", "dx 2.500 dy 0.000"),
    ("pair_x_n", "dx -2.500 dy 0.000"),
    ("pair_y_p", "dx 0.000 dy 2.500"),
    ("pair_y_n", "dx 0.000 dy -2.500"),
])
def test_pair_off_centroid_fails(python_exe, cases, case, shift):
    code, lines = run_rules(python_exe, cases / case)
    assert_fail(code, lines, f"pair pairA1: MA1P 2 gates 2.000000 um2, MA1N 2 gates 2.000000 um2, "
                             f"centroid {shift} nm: FAIL")
    assert "pair pairB1: MB1P 2 gates 2.000000 um2, MB1N 2 gates 2.000000 um2, " \
           "centroid dx 0.000 dy 0.000 nm: PASS" in lines


@pytest.mark.parametrize("case, areas", [
    ("area_p", "MA1P 2 gates 2.020000 um2, MA1N 2 gates 2.000000 um2, area difference 20000.0 nm2"),
    ("area_n", "MA1P 2 gates 2.000000 um2, MA1N 2 gates 2.020000 um2, area difference -20000.0 nm2"),
])
def test_unequal_halves_fail(python_exe, cases, case, areas):
    code, lines = run_rules(python_exe, cases / case)
    assert_fail(code, lines, f"pair pairA1: {areas}")


def test_finger_without_gate_fails(python_exe, cases):
    code, lines = run_rules(python_exe, cases / "no_gate")
    assert_fail(code, lines, "fingers: MA1N line 4 has no gate under its centre 17.250 11.000 um: FAIL")


def test_unlisted_finger_fails(python_exe, cases):
    code, lines = run_rules(python_exe, cases / "finger_missing")
    assert_fail(code, lines, "MA1P 1 gates of nf 2")


def test_pair_with_three_halves_fails(python_exe, cases):
    code, lines = run_rules(python_exe, cases / "three_halves")
    assert_fail(code, lines, "ERROR: pair pairA1 has 3 halves (MA1P MKA1P MA1N), expected 2")


# missing and garbled inputs

def test_missing_gds_fails(python_exe, cases, tmp_path):
    code, lines = run_rules(python_exe, cases / "good", gds=tmp_path / "none.gds")
    assert_fail(code, lines, "ERROR: GDS", "not found")


def test_text_gds_fails(python_exe, cases, tmp_path):
    fake = tmp_path / "fdccii.gds"
    fake.write_text("fdccii layout\n")
    code, lines = run_rules(python_exe, cases / "good", gds=fake)
    assert_fail(code, lines, "is not a GDS file")


def test_truncated_gds_fails(python_exe, cases, tmp_path):
    data = (cases / "good" / "fdccii.gds").read_bytes()
    cut = tmp_path / "fdccii.gds"
    cut.write_bytes(data[: len(data) // 2])
    code, lines = run_rules(python_exe, cases / "good", gds=cut)
    assert_fail(code, lines, "unreadable", "Unexpected end-of-file")


def test_missing_top_cell_fails(python_exe, cases):
    code, lines = run_rules(python_exe, cases / "good", top="conveyor")
    assert_fail(code, lines, "ERROR: top cell conveyor not in")


def test_missing_fingers_fails(python_exe, cases, tmp_path):
    code, lines = run_rules(python_exe, cases / "good", fingers=tmp_path / "none.fingers")
    assert_fail(code, lines, "ERROR: fingers file", "not found")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("MA1N 14.000 10.000 14.500 12.000", "MA1N 14.000 10.000 14.500"),
     "line 4 unparsable"),
    (lambda text: text.replace("MA1N 14.000 10.000", "MA1N 14.000 ten"), "line 4 unparsable"),
    (lambda text: text.split("\n", 1)[1], "does not begin with a comment line"),
    (lambda text: text.split("\n", 1)[0] + "\n", "lists no finger"),
])
def test_garbled_fingers_fails(python_exe, cases, tmp_path, edit, message):
    folder = copy_case(cases, tmp_path)
    fingers = folder / "fdccii.fingers"
    fingers.write_text(edit(fingers.read_text()))
    code, lines = run_rules(python_exe, folder)
    assert_fail(code, lines, message)


def test_missing_devices_fails(python_exe, cases, tmp_path):
    code, lines = run_rules(python_exe, cases / "good", devices=tmp_path / "none.json")
    assert_fail(code, lines, "ERROR: device table", "not found")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text[: len(text) // 2], "is not JSON"),
    (lambda text: text.replace('"role": "pair"', '"role": "input"'), "lists no input pair"),
    (lambda text: text.replace('"devices"', '"parts"'), "has no device list"),
])
def test_garbled_devices_fails(python_exe, cases, tmp_path, edit, message):
    folder = copy_case(cases, tmp_path)
    table = folder / "fdccii.json"
    table.write_text(edit(table.read_text()))
    code, lines = run_rules(python_exe, folder)
    assert_fail(code, lines, message)
