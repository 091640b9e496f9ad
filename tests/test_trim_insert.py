"""The shared trim search put into a bench deck: its mark, its code sources and its bits."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import trim_insert  # noqa: E402


def deck(bits=6, marks=1, sources=None):
    sources = range(bits) if sources is None else sources
    lines = ["* bench"] + [f"VTRIM{k} TRIM{k} GND {{-vdd/2}}" for k in sources]
    lines += [".control", "*@state (abs(v(in1)) gt 0.05)", "op"] + ["*@trim_search"] * marks
    lines += ["*@checked ac dec 50 100 5meg", ".endc"]
    return "\n".join(lines) + "\n"


def test_search_goes_in_place_of_the_mark():
    text = trim_insert.insert(deck(), 6, 250e3)
    assert "*@trim_search" not in text.splitlines() and "@TRIM_" not in text
    assert "foreach trim_bit 0 1 2 3 4 5" in text
    assert "set trim_top = 63" in text and "set trim_high = 64" in text
    assert "set trim_target = 250000" in text
    # what came before and after the mark stays in order
    assert text.index("\nop\n") < text.index("option temp=27") < text.index("ac dec 50 100 5meg")


@pytest.mark.parametrize("marks", [0, 2])
def test_a_deck_without_exactly_one_mark_fails(marks):
    with pytest.raises(trim_insert.InsertError, match="lines, not one"):
        trim_insert.insert(deck(marks=marks), 6, 250e3)


@pytest.mark.parametrize("sources", [range(5), range(7), [0, 1, 2, 3, 5, 6]])
def test_code_sources_that_are_not_the_bits_fail(sources):
    with pytest.raises(trim_insert.InsertError, match="code sources"):
        trim_insert.insert(deck(sources=sources), 6, 250e3)


def test_bits_from_the_sizing_or_a_number(tmp_path):
    sized = tmp_path / "trim.json"
    sized.write_text(json.dumps({"banks": {"C1": {"bits": 5}}}))
    assert trim_insert.bits_of(str(sized)) == 5
    assert trim_insert.bits_of("6") == 6
    for bad in ("0", "x", "6.5", str(tmp_path / "missing.json")):
        with pytest.raises(trim_insert.InsertError):
            trim_insert.bits_of(bad)
    sized.write_text("{garbled")
    with pytest.raises(trim_insert.InsertError):
        trim_insert.bits_of(str(sized))


def test_target_from_the_sizing_or_a_number(tmp_path):
    sized = tmp_path / "trim.json"
    sized.write_text(json.dumps({"banks": {"C1": {"bits": 6}}, "target_hz": 100000}))
    assert trim_insert.target_of(str(sized)) == 100e3
    assert trim_insert.target_of("250e3") == 250e3
    # a bench for another filter searches that filter's f0
    text = trim_insert.insert(deck(), 6, trim_insert.target_of(str(sized)))
    assert "set trim_target = 100000" in text and "250000" not in text
    for bad in ("0", "-250e3", "nan", "inf", "250k", str(tmp_path / "missing.json")):
        with pytest.raises(trim_insert.InsertError, match="target f0|trim sizing"):
            trim_insert.target_of(bad)
    for bad in (0, -1.0, float("nan"), True, "250e3"):
        with pytest.raises(trim_insert.InsertError, match="target f0"):
            trim_insert.insert(deck(), 6, bad)
    sized.write_text(json.dumps({"banks": {"C1": {"bits": 6}}}))
    with pytest.raises(trim_insert.InsertError, match="no target f0"):
        trim_insert.target_of(str(sized))


def test_command_line_rewrites_the_deck_or_fails(tmp_path):
    path = tmp_path / "ac.spice"
    path.write_text(deck())
    script = str(ROOT / "benches" / "trim_insert.py")
    # bits alone would leave the target to a default, so the command refuses them
    done = subprocess.run([sys.executable, script, str(path), "6"], capture_output=True, text=True)
    assert done.returncode == 1 and "needs a target f0" in done.stderr
    assert "*@trim_search" in path.read_text()
    done = subprocess.run([sys.executable, script, str(path), "6", "250e3"], capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
    assert "option temp=27" in path.read_text()
    # a second pass finds no mark left, and says so
    done = subprocess.run([sys.executable, script, str(path), "6", "250e3"], capture_output=True,
                          text=True)
    assert done.returncode == 1 and "not one" in done.stderr


def test_command_line_takes_bits_and_target_from_the_sizing(tmp_path):
    path = tmp_path / "ac.spice"
    path.write_text(deck(bits=5))
    sized = tmp_path / "trim.json"
    sized.write_text(json.dumps({"banks": {"C1": {"bits": 5}}, "target_hz": 100000.0}))
    script = str(ROOT / "benches" / "trim_insert.py")
    done = subprocess.run([sys.executable, script, str(path), str(sized)], capture_output=True,
                          text=True)
    assert done.returncode == 0, done.stderr
    text = path.read_text()
    assert "set trim_target = 100000" in text and "set trim_top = 31" in text
