"""Tests of the conveyor bench: its post script on made-up tables, and the whole bench on the ideal stand-in."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "benches"))
from support import (BENCHES, KT, netlist_benches, printed, run_on_stand_in, run_post,  # noqa: E402
                     stand_in_cells, write_table)

sys.path.insert(0, str(BENCHES))
import conveyor_post  # noqa: E402
from spicedata import read_table  # noqa: E402

POST = "conveyor_post.py"
FREQ = np.logspace(2, 8, 301)
NOISE_FREQ = np.logspace(3, 6, 61)
LOAD_OHM = 22.5e3
LOAD_F = 2e-12
PORTS = "Y1 Y2 Y3 Y4 XA XB ZAP1 ZAP2 ZAN ZBP ZBN IB ISB VDD VSS".split()
# X pin of each Z output, and +1 where i(V) of its 0 V source has the sense of the X current
SENSES = {"zap1": ("xa", 1), "zap2": ("xa", 1), "zan": ("xa", -1), "zbp": ("xb", 1), "zbn": ("xb", -1)}
FIGURES = ["zx_10k_ohm", "zx_250k_ohm", "z_err_pct", "yx_peak_db", "idd_ua", "noise_na"]


def second_order(freq, f0, q):
    s = 1j * freq / f0
    return 1 / (1 + s / q + s * s)


def peak_db(q):
    return 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))


def write_case(folder, zx=None, q=None, gains=None, supplies=(200e-6, 215e-6), density=3e-12,
               freq=FREQ, noise_freq=NOISE_FREQ):
    """Tables as the deck writes them. zx: {pin: (Ohm, Ohm/Hz)} for Z = R + j f slope."""
    zx = zx or {"xa": (30.0, 1e-3), "xb": (20.0, 0.8e-3)}
    q = q or {"xa": 1.2, "xb": 0.9}
    gains = gains or {"zap1": 1.01, "zap2": 0.995, "zan": 1.004, "zbp": 0.998, "zbn": 1.003}
    for pin, (resistance, slope) in zx.items():
        write_table(folder / f"conveyor_z{pin}.txt", {
            "frequency": freq, f"v({pin})": resistance + 1j * freq * slope, f"i(v{pin})": -np.ones(len(freq), complex)})

    volts = {"xa": second_order(freq, 3e6, q["xa"]), "xb": -second_order(freq, 3e6, q["xb"])}
    current = {pin: volts[pin] / LOAD_OHM for pin in volts}
    columns = {"frequency": freq, "v(y1)": np.ones(len(freq), complex), "v(xa)": volts["xa"], "v(xb)": volts["xb"],
               "i(vxa)": current["xa"], "i(vxb)": current["xb"]}
    for output, (pin, sign) in SENSES.items():
        columns[f"i(v{output})"] = sign * gains[output] * current[pin]
    write_table(folder / "conveyor_y.txt", columns)

    write_table(folder / "conveyor_op.txt", {"vdd": 0.9, "i(vdd)": -supplies[0], "i(vss)": supplies[1]})
    write_table(folder / "conveyor_noise.txt", {"frequency": noise_freq, "onoise_spectrum": np.full(len(noise_freq), density)})
    (folder / "run.log").write_text("Circuit: * conveyor testbench\nNo. of Data Rows : 1\n")
    return folder


def figures_of(folder):
    code, out, err = run_post(POST, folder)
    assert code == 0, err
    return printed(out), out


def fails(folder, phrase):
    code, out, err = run_post(POST, folder)
    assert code != 0
    assert " = " not in out, out
    assert phrase in err, err


# hand calculation on made-up tables

def test_figures_match_hand_calculation(tmp_path):
    values, _ = figures_of(write_case(tmp_path))
    assert list(values) == FIGURES
    assert values["zx_10k_ohm"] == pytest.approx(abs(30 + 10j), rel=1e-4)
    assert values["zx_250k_ohm"] == pytest.approx(abs(30 + 250j), rel=1e-3)
    assert values["z_err_pct"] == pytest.approx(1.0, rel=1e-4)
    assert values["yx_peak_db"] == pytest.approx(peak_db(1.2), abs=0.02)
    assert values["idd_ua"] == pytest.approx(215, rel=1e-6)
    assert values["noise_na"] == pytest.approx(3e-12 * math.sqrt(1e6 - 1e3) * 1e9, rel=1e-6)


def test_noise_integral_is_exact_for_flicker(tmp_path):
    write_case(tmp_path)
    write_table(tmp_path / "conveyor_noise.txt", {"frequency": NOISE_FREQ, "onoise_spectrum": np.sqrt(1e-20 / NOISE_FREQ)})
    values, _ = figures_of(tmp_path)
    assert values["noise_na"] == pytest.approx(math.sqrt(1e-20 * math.log(1000)) * 1e9, rel=1e-6)


def test_noise_band_is_cut_from_a_wider_sweep(tmp_path):
    wide = np.logspace(2, 7, 101)
    write_case(tmp_path, noise_freq=wide)
    values, _ = figures_of(tmp_path)
    assert values["noise_na"] == pytest.approx(3e-12 * math.sqrt(1e6 - 1e3) * 1e9, rel=1e-6)


# worst of two sides, five outputs and two supplies

@pytest.mark.parametrize("worse", ["xa", "xb"])
def test_worse_x_impedance(tmp_path, worse):
    zx = {"xa": (30.0, 1e-3), "xb": (30.0, 1e-3)}
    zx[worse] = (30.3, 1.01e-3)
    values, out = figures_of(write_case(tmp_path, zx=zx))
    assert values["zx_10k_ohm"] == pytest.approx(abs(30.3 + 10.1j), rel=1e-4)
    assert values["zx_250k_ohm"] == pytest.approx(abs(30.3 + 252.5j), rel=1e-3)
    assert f"zx_10k_ohm {worse.upper()}" in out


@pytest.mark.parametrize("worst", list(SENSES))
@pytest.mark.parametrize("direction", [1, -1])
def test_worst_copy(tmp_path, worst, direction):
    gains = dict.fromkeys(SENSES, 1.01)
    gains["zap2"] = gains["zbn"] = 0.99
    gains[worst] = 1 + direction * 0.0105
    values, out = figures_of(write_case(tmp_path, gains=gains))
    assert values["z_err_pct"] == pytest.approx(1.05, rel=1e-4)
    assert f"z_err_pct {worst.upper()}" in out


@pytest.mark.parametrize("worse", ["xa", "xb"])
def test_worse_peaking(tmp_path, worse):
    q = {"xa": 1.0, "xb": 1.0}
    q[worse] = 1.05
    values, out = figures_of(write_case(tmp_path, q=q))
    assert values["yx_peak_db"] == pytest.approx(peak_db(1.05), abs=0.02)
    assert values["yx_peak_db"] > peak_db(1.0) + 0.1
    assert f"yx_peak_db {worse.upper()}" in out


@pytest.mark.parametrize("supplies, larger", [((201e-6, 200e-6), "VDD"), ((200e-6, 201e-6), "VSS")])
def test_larger_supply(tmp_path, supplies, larger):
    values, out = figures_of(write_case(tmp_path, supplies=supplies))
    assert values["idd_ua"] == pytest.approx(201, rel=1e-6)
    assert f"idd_ua {larger}" in out


def test_flat_response_reads_zero_peaking(tmp_path):
    write_case(tmp_path, q={"xa": 0.5, "xb": 0.5})
    values, _ = figures_of(tmp_path)
    assert values["yx_peak_db"] == 0


# inputs that must fail

@pytest.mark.parametrize("name", ["conveyor_op.txt", "conveyor_y.txt", "conveyor_zxa.txt", "conveyor_zxb.txt",
                                  "conveyor_noise.txt"])
def test_missing_file_fails(tmp_path, name):
    (write_case(tmp_path) / name).unlink()
    fails(tmp_path, "no such file")


@pytest.mark.parametrize("name, column", [("conveyor_y.txt", "i(vzbn)"), ("conveyor_y.txt", "v(y1)"),
                                          ("conveyor_zxb.txt", "i(vxb)"), ("conveyor_op.txt", "i(vss)"),
                                          ("conveyor_noise.txt", "onoise_spectrum")])
def test_missing_column_fails(tmp_path, name, column):
    path = write_case(tmp_path) / name
    table = read_table(path)
    del table[column]
    write_table(path, table)
    fails(tmp_path, f"no column {column}")


def test_nan_fails(tmp_path):
    path = write_case(tmp_path) / "conveyor_zxa.txt"
    lines = path.read_text().splitlines()
    words = lines[50].split()
    words[1] = "nan"
    lines[50] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    fails(tmp_path, "v(xa) is nan")


@pytest.mark.parametrize("row, phrase", [("0.1 0.2 garbage 0.4 0.5", "unparsed line"), ("0.1 0.2", "2 fields")])
def test_garbled_row_fails(tmp_path, row, phrase):
    path = write_case(tmp_path) / "conveyor_zxa.txt"
    lines = path.read_text().splitlines()
    lines.insert(10, row)
    path.write_text("\n".join(lines) + "\n")
    fails(tmp_path, phrase)


def test_header_alone_fails(tmp_path):
    path = write_case(tmp_path) / "conveyor_zxa.txt"
    path.write_text(path.read_text().splitlines()[0] + "\n")
    fails(tmp_path, "no data rows")


def test_table_without_header_fails(tmp_path):
    path = write_case(tmp_path) / "conveyor_noise.txt"
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    fails(tmp_path, "no header line")


def test_empty_table_fails(tmp_path):
    (write_case(tmp_path) / "conveyor_op.txt").write_text("")
    fails(tmp_path, "empty")


@pytest.mark.parametrize("freq, phrase", [(np.logspace(4.31, 8, 200), "must reach 10000 Hz"),
                                          (np.logspace(2, 5.3, 200), "must reach 250000 Hz")])
def test_impedance_sweep_short_of_a_point_fails(tmp_path, freq, phrase):
    write_case(tmp_path)
    table = {"frequency": freq, "v(xb)": 20 + 1j * freq * 1e-3, "i(vxb)": -np.ones(len(freq), complex)}
    write_table(tmp_path / "conveyor_zxb.txt", table)
    fails(tmp_path, phrase)


@pytest.mark.parametrize("noise_freq", [np.logspace(3, 5.95, 60), np.logspace(3.3, 6, 60)])
def test_noise_sweep_short_of_the_band_fails(tmp_path, noise_freq):
    write_case(tmp_path, noise_freq=noise_freq)
    fails(tmp_path, "must cover 1000 to 1e+06")


def test_gain_sweep_short_of_100_mhz_fails(tmp_path):
    write_case(tmp_path, freq=np.logspace(2, 7.7, 286))
    fails(tmp_path, "must cover 1000 to 1e+08")


def test_peak_beyond_the_sweep_fails(tmp_path):
    write_case(tmp_path)
    table = read_table(tmp_path / "conveyor_y.txt")
    table["v(xa)"] = second_order(FREQ, 200e6, 2.0)
    write_table(tmp_path / "conveyor_y.txt", table)
    fails(tmp_path, "still rises")


def test_supply_in_the_wrong_sense_fails(tmp_path):
    write_case(tmp_path)
    write_table(tmp_path / "conveyor_op.txt", {"vdd": 0.9, "i(vdd)": 200e-6, "i(vss)": 215e-6})
    fails(tmp_path, "against the sense of a supply")


def test_zero_x_current_fails(tmp_path):
    write_case(tmp_path)
    table = read_table(tmp_path / "conveyor_y.txt")
    table["i(vxb)"][40] = 0
    write_table(tmp_path / "conveyor_y.txt", table)
    fails(tmp_path, "zero denominator")


def test_no_run_folder_fails():
    done = subprocess.run([sys.executable, str(BENCHES / POST)], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"}, timeout=60)
    assert done.returncode != 0 and " = " not in done.stdout


# the whole bench on the ideal stand-in

@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    return netlist_benches(tmp_path_factory.mktemp("decks"), stand_in_cells(tmp_path_factory.mktemp("cells")))


def test_deck_connects_every_pin(decks):
    for name in ("conveyor.spice", "conveyor_thd.spice"):
        lines = (decks / name).read_text().splitlines()
        assert lines[0].startswith("* "), "a deck starts with its title line"
        instances = [line.split() for line in lines if line.startswith("X1 ")]
        assert instances == [["X1", *PORTS, "fdccii"]]


def test_conveyor_deck_puts_no_shunt_on_the_miller_nodes(decks):
    # a shunt to ground gives the Miller resistor's far end a second DC state (finding W2)
    text = (decks / "conveyor.spice").read_text().lower()
    assert not re.search(r"(?m)^\s*\.?options?\b.*\brshunt", text)


def test_netlisting_without_the_symbol_fails(tmp_path):
    shutil.copytree(BENCHES, tmp_path / "benches")
    done = subprocess.run(["sh", str(tmp_path / "benches" / "netlist.sh"), str(tmp_path / "out")],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "did not netlist" in done.stderr


def zx_ideal(freq, r1, r2, inductance):
    branch = 1j * 2 * math.pi * freq * inductance
    return r1 + r2 * branch / (r2 + branch)


def load_impedance(freq):
    return 1 / (1 / LOAD_OHM + 1j * 2 * math.pi * freq * LOAD_F)


A_WORSE = {"qa": 1.5, "qb": 1.0, "r1a": 40, "r2a": 300, "la": 191e-6, "r1b": 25, "r2b": 200, "lb": 100e-6,
           "kap1": 1.03, "kap2": 0.98, "kan": 1.0, "kbp": 0.995, "kbn": 1.012, "rpole": 1e3, "cpole": 159.155e-12,
           "rnoise": 2e3, "iq": 123e-6, "ileak": 0}
B_WORSE = A_WORSE | {"qa": 1.0, "qb": 1.5, "r1a": 25, "r2a": 200, "la": 100e-6, "r1b": 40, "r2b": 300, "lb": 191e-6,
                     "kbn": 0.96, "ileak": 50e-6}


def expected(case, freq):
    """Closed-form figures of the stand-in, and the side or output that should give each."""
    zx = {pin: {hz: abs(zx_ideal(hz, case[f"r1{side}"], case[f"r2{side}"], case[f"l{side}"])) for hz in (10e3, 250e3)}
          for pin, side in (("xa", "a"), ("xb", "b"))}
    pole = 1 / (1 + 1j * 2 * math.pi * 10e3 * case["rpole"] * case["cpole"])
    errors = {"zap1": case["kap1"] - 1, "zap2": case["kap2"] - 1, "zan": case["kan"] * pole - 1,
              "zbp": case["kbp"] - 1, "zbn": case["kbn"] - 1}
    errors = {output: abs(error) * 100 for output, error in errors.items()}

    peaks = {}
    for pin, side in (("xa", "a"), ("xb", "b")):
        zout = zx_ideal(freq, case[f"r1{side}"], case[f"r2{side}"], case[f"l{side}"])
        gain = np.abs(second_order(freq, 3e6, case[f"q{side}"]) * load_impedance(freq) / (load_impedance(freq) + zout))
        peaks[pin] = 20 * math.log10(gain.max() / gain[0])

    supplies = {"vdd": (case["iq"] + case["ileak"]) * 1e6, "vss": (case["iq"] + 15e-6) * 1e6}

    # ZAP1 noise: its own resistor, and the load resistor's noise current that X takes and ZAP1 copies
    band = np.logspace(3, 6, 20001)
    share = load_impedance(band) / (load_impedance(band) + zx_ideal(band, case["r1a"], case["r2a"], case["la"]))
    power = 4 * KT / case["rnoise"] + case["kap1"] ** 2 * 4 * KT / LOAD_OHM * np.abs(share) ** 2
    noise = math.sqrt(np.trapezoid(power, band)) * 1e9

    def worst(values):
        return max(values, key=values.get)

    return ({"zx_10k_ohm": max(zx[pin][10e3] for pin in zx), "zx_250k_ohm": max(zx[pin][250e3] for pin in zx),
             "z_err_pct": max(errors.values()), "yx_peak_db": max(peaks.values()), "idd_ua": max(supplies.values()),
             "noise_na": noise},
            {"zx_10k_ohm": worst({pin: zx[pin][10e3] for pin in zx}), "zx_250k_ohm": worst({pin: zx[pin][250e3] for pin in zx}),
             "z_err_pct": worst(errors), "yx_peak_db": worst(peaks), "idd_ua": worst(supplies)},
            errors)


@pytest.mark.parametrize("case", [A_WORSE, B_WORSE], ids=["a_worse", "b_worse"])
def test_stand_in_figures_match_closed_form(decks, tmp_path, case):
    folder = run_on_stand_in(decks / "conveyor.spice", tmp_path, **case)
    values, out = figures_of(folder)
    freq = read_table(folder / "conveyor_y.txt")["frequency"].real
    want, sources, errors = expected(case, freq)

    assert values["zx_10k_ohm"] == pytest.approx(want["zx_10k_ohm"], rel=1e-3)
    assert values["zx_250k_ohm"] == pytest.approx(want["zx_250k_ohm"], rel=2e-3)
    assert values["z_err_pct"] == pytest.approx(want["z_err_pct"], rel=1e-3)
    assert values["yx_peak_db"] == pytest.approx(want["yx_peak_db"], abs=1e-3)
    assert values["idd_ua"] == pytest.approx(want["idd_ua"], rel=1e-4)
    assert values["noise_na"] == pytest.approx(want["noise_na"], rel=5e-3)
    for figure, source in sources.items():
        assert f"{figure} {source.upper()}" in out

    # every output in its own sense, the complex one included
    measured = conveyor_post.copy_errors(read_table(folder / "conveyor_y.txt"), folder / "conveyor_y.txt")
    for output, error in errors.items():
        assert measured[output] == pytest.approx(error, rel=1e-3, abs=1e-4), output


# the starting guesses of the conveyor bench name nets of the cell; ngspice only warns about a
# nodeset on a net that is not there, so a renamed net would drop the guess unseen

ROOT = Path(__file__).resolve().parents[1]


def nodeset_nets(deck):
    text = deck.read_text().replace("\n+", " ")
    lines = [line for line in text.splitlines() if line.lower().startswith(".nodeset")]
    assert lines, f"{deck} has no .nodeset"
    return {name.lower() for name in re.findall(r"v\(x1\.(\w+)\)", " ".join(lines), re.I)}


def cell_nets(netlist):
    text = netlist.read_text().replace("\n+", " ")
    nets = set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "XxMmRrCc" and not line.startswith("*"):
            nets.update(w.lower() for w in words[1:] if "=" not in w)
    return nets


def missing_nets(deck, netlist):
    return sorted(nodeset_nets(deck) - cell_nets(netlist))


def test_every_nodeset_names_a_net_of_the_cell(decks):
    netlist = ROOT / "build" / "netlist" / "fdccii.spice"
    assert netlist.is_file(), "run make first"
    assert len(nodeset_nets(decks / "conveyor.spice")) == 30
    assert missing_nets(decks / "conveyor.spice", netlist) == []


def test_a_nodeset_on_a_net_the_cell_lacks_is_found(decks, tmp_path):
    netlist = tmp_path / "fdccii.spice"
    text = (ROOT / "build" / "netlist" / "fdccii.spice").read_text()
    netlist.write_text(re.sub(r"\bQB2\b", "QB9", text))
    assert missing_nets(decks / "conveyor.spice", netlist) == ["qb2"]
