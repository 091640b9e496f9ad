"""Helpers for the bench tests: wrdata tables, and bench decks run on the ideal stand-in cell."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
BENCHES = ROOT / "benches"
STAND_IN = Path(__file__).resolve().parent / "fdccii_ideal.spice"

# k T at 27 C, as ngspice takes it
BOLTZMANN = 1.38064852e-23
KT = BOLTZMANN * 300.15


def write_table(path, columns):
    """A wrdata file with a header of names; a complex column takes two columns, as ngspice writes it."""
    names, data = [], []
    for name, values in columns.items():
        values = np.atleast_1d(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values.astype(float))
    rows = np.column_stack(data)
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def run_post(script, folder, env=None):
    """(exit code, stdout, stderr) of a post script run as signoff runs it, from the project root."""
    done = subprocess.run([sys.executable, str(BENCHES / script)], cwd=ROOT, capture_output=True, text=True,
                          env=os.environ | {"SIGNOFF_DIR": str(folder), "OPENBLAS_NUM_THREADS": "1"} | (env or {}),
                          timeout=60)
    return done.returncode, done.stdout, done.stderr


def printed(stdout):
    """{name: value} of the 'name = number' lines."""
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", stdout)}


def netlist_benches(folder, cells=None):
    """The bench decks netlisted into folder, their checked analyses over the nets of the cells
    in build/netlist, or in the folder cells."""
    command = ["sh", str(BENCHES / "netlist.sh"), str(folder)] + ([str(cells)] if cells else [])
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    return folder


def stand_in_cells(folder):
    """A netlist folder with the stand-in as fdccii and the built biquad and bias cell, for decks
    whose state checks must name the stand-in's nets."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(STAND_IN, folder / "fdccii.spice")
    for cell in ("biquad", "bias"):
        shutil.copy(ROOT / "build" / "netlist" / f"{cell}.spice", folder / f"{cell}.spice")
    return folder


def run_on_stand_in(deck, folder, **params):
    """Run a netlisted bench deck in folder with the stand-in in place of the cell and its models."""
    folder.mkdir(parents=True, exist_ok=True)
    text = deck.read_text()
    assert re.search(r"(?m)^\.lib .*sky130\.lib\.spice", text), "the deck loads no kit models"
    assert re.search(r"(?m)^\.include \.\./netlist/fdccii\.spice$", text), "the deck includes no cell netlist"
    text = re.sub(r"(?m)^\.lib .*\n", "", text)
    overrides = "".join(f".param {name}={value}\n" for name, value in params.items())
    text = re.sub(r"(?m)^\.include \.\./netlist/fdccii\.spice\n", lambda _: f".include {STAND_IN}\n{overrides}", text)
    (folder / deck.name).write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    done = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    # sign-off leaves ngspice's output in run.log, where the post scripts read the state checks
    (folder / "run.log").write_text(log)
    assert done.returncode == 0 and not re.search(r"(?im)^\s*error", log), log[-3000:]
    return folder


def write_bias_sizing(folder, design=None):
    """A bias sizing file with the design values of the outputs."""
    path = folder / "bias.json"
    design = {"ib_ua": 5.0, "isb_ua": 10.0} if design is None else design
    path.write_text(json.dumps({"cell": "bias", "design": design}))
    return path


def bias_post(script, folder, sizing=None):
    """A bias cell's post script on folder, with the sizing file given or the design values."""
    sizing = sizing if sizing is not None else write_bias_sizing(folder)
    return run_post(script, folder, env={"BIAS_SIZING": str(sizing)})


def bias_figures(script, folder, sizing=None):
    code, out, err = bias_post(script, folder, sizing)
    assert code == 0, err
    return printed(out), out


def bias_fails(script, folder, phrase, sizing=None):
    code, out, err = bias_post(script, folder, sizing)
    assert code != 0
    assert " = " not in out, out
    assert phrase in err, err


def run_bias_deck(text, bench, run, bias_netlist, spiceinit="set num_threads=1\n", timeout=300):
    """Run a netlisted bias bench deck in its own folder on the bias netlist given, with the
    kit from PDK_ROOT, and leave ngspice's output in run.log as sign-off does."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    run.mkdir(parents=True)
    text = text.replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    text, count = re.subn(r"(?m)^\.include \.\./netlist/bias\.spice$", f".include {bias_netlist}", text)
    assert count == 1, f"the {bench} deck includes no bias netlist"
    (run / f"{bench}.spice").write_text(text)
    (run / ".spiceinit").write_text(spiceinit)
    done = subprocess.run([ngspice, "-b", f"{bench}.spice"], cwd=run, capture_output=True, text=True,
                          timeout=timeout, env=os.environ | {"SPICE_USERINIT_DIR": str(run)})
    (run / "run.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, (done.stdout + done.stderr)[-3000:]
    return run


def trim_post(script, folder, temp="27"):
    """(exit code, figures, stderr) of a biquad bench's post script run at the corner's
    temperature."""
    code, out, err = run_post(script, folder, {"SIGNOFF_TEMP": temp})
    return code, printed(out), err


def trim_figures(script, folder):
    code, got, err = trim_post(script, folder)
    assert code == 0, err
    return got


def trim_fails(script, folder, phrase, temp="27"):
    code, got, err = trim_post(script, folder, temp)
    assert code == 1 and got == {}, err
    assert phrase in err, err
