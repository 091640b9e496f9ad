"""A start-up branch too weak to start, planted in a copy of the project, must fail the start-up
bench; the same steps on the unchanged copy must pass it."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases" / "benches"))
from support import run_bias_deck  # noqa: E402

PATCH = ROOT / "tests" / "faults" / "bias_weak_startup.patch"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"


def copy_project(folder):
    for part in ("himsi", "benches", "design"):
        shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    cells = folder / "build" / "netlist"
    cells.mkdir(parents=True)
    for cell in ("fdccii", "biquad"):
        shutil.copy(ROOT / "build" / "netlist" / f"{cell}.spice", cells / f"{cell}.spice")
    # the biquad decks take the trim's code bits from the last sizing
    (folder / "build" / "size").mkdir()
    shutil.copy(ROOT / "build" / "size" / "trim.json", folder / "build" / "size" / "trim.json")
    return folder


def start_up(folder, patched):
    """The start-up bench's post script on the bias cell that the copy's tool builds, at tt:
    (exit code, stdout and stderr)."""
    project = copy_project(folder / "project")
    if patched:
        done = subprocess.run(["git", "apply", str(PATCH)], cwd=project, capture_output=True,
                              text=True)
        assert done.returncode == 0, done.stderr
    size = project / "build" / "size"
    done = subprocess.run([sys.executable, "-m", "himsi.cli", "bias", "design/worked_case.toml",
                           "--tables", str(ROOT / "build" / "tables"), "--out", str(size)],
                          cwd=project, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    done = subprocess.run(["sh", "benches/netlist.sh", "build/benches", "build/netlist"],
                          cwd=project, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr

    run = run_bias_deck((project / "build" / "benches" / "startup.spice").read_text(), "startup",
                        folder / "run", project / "build" / "netlist" / "bias.spice", SPICEINIT, 600)
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "startup_post.py")], cwd=ROOT,
                          capture_output=True, text=True, timeout=120,
                          env=os.environ | {"SIGNOFF_DIR": str(run), "OPENBLAS_NUM_THREADS": "1",
                                            "BIAS_SIZING": str(size / "bias.json")})
    return post.returncode, post.stdout + post.stderr


@pytest.fixture(autouse=True)
def tools():
    for tool in ("ngspice", "xschem", "git"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    if not (ROOT / "build" / "netlist" / "fdccii.spice").is_file():
        pytest.fail("build/netlist is missing; run make")


def test_the_patch_is_marked_as_a_test_bug():
    assert PATCH.read_text().startswith("Deliberate test bug")


def test_the_unchanged_generator_starts(tmp_path):
    code, said = start_up(tmp_path, patched=False)
    assert code == 0, said
    settle = re.search(r"(?m)^settle_us = (\S+)$", said)
    assert settle and float(settle[1]) <= 20, said


def test_a_start_up_branch_too_weak_to_start_fails_the_bench(tmp_path):
    code, said = start_up(tmp_path, patched=True)
    assert code != 0, said
    assert not re.search(r"(?m)^settle_us = ", said), said
