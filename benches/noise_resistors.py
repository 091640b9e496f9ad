#!/usr/bin/env python3
"""Command bench noise_resistors: the noise bench on sign-off's netlist with each res_xhigh_po
as a linear resistor of its own value, whose thermal noise ngspice counts.

    noise_resistors.py [--breakdown]
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from ac_post import SEARCH_TEMP, corner_temperature, trim_state  # noqa: E402
from checked import CheckError, bare_words, logical_lines  # noqa: E402
from spicedata import DataError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "build" / "benches" / "noise.spice"
KIT_RESISTOR = re.compile(r"sky130_fd_pr__res_xhigh_po(_\w+)?", re.IGNORECASE)
PROBE_V = 0.01
LINEAR = "rlin_"
PROBE = "vprobe_"
PROBE_SUB = "vprobesub_"
MARK = "noise_resistors_at"
TIMEOUT_S = 1800


class RewriteError(CheckError):
    pass


def _resistor(line):
    """(name, [r0, r1, sub], model, parameters) of a res_xhigh_po instance line."""
    match = re.fullmatch(r"\s*(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(\s.*)?", line, re.IGNORECASE)
    if (not match or any("=" in word for word in match.groups()[:5])
            or not KIT_RESISTOR.fullmatch(match[5])):
        raise RewriteError(f"'{line.strip()}': not read as an X instance of res_xhigh_po on "
                           f"three nodes")
    return match[1], list(match.groups()[1:4]), match[5], (match[6] or "").strip()


def _cell_of(line):
    """(name, cell) of an X instance line: the last word before its parameters."""
    words = bare_words(line)
    return words[0].lower(), words[-1].lower() if len(words) > 1 else ""


def rewrite(text, sub_volts):
    """The netlist with each res_xhigh_po instance replaced by a linear resistor on its nodes
    (rlin_NAME, 1 Ohm until altered), and the kit's instance kept in its place, so that every
    mismatch draw of the netlist stays with its device, on a probe of its own: 10 mV from r0 to
    ground and its substrate at sub_volts. Also returns the cells, {name: {"resistors": [...],
    "instances": [(name, cell)]}}, with the netlist's top level under None."""
    cells = {None: {"resistors": [], "instances": []}}
    current = None
    out = []
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            out.append(line)
            continue
        head = words[0].lower()
        if head in (".include", ".lib", ".inc"):
            raise RewriteError(f"'{line.strip()}': a netlist that loads another file cannot be "
                               f"rewritten whole")
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise RewriteError(f"'{line.strip()}': a .subckt inside another, or unnamed")
            current = words[1].lower()
            if current in cells or KIT_RESISTOR.fullmatch(current):
                raise RewriteError(f"'{line.strip()}': {words[1]} is defined twice or is the "
                                   f"kit's")
            cells[current] = {"resistors": [], "instances": []}
            out.append(line)
            continue
        if head == ".ends":
            if current is None:
                raise RewriteError(f"'{line.strip()}': .ends outside a .subckt")
            current = None
            out.append(line)
            continue
        if not KIT_RESISTOR.search(line):
            if head.startswith("x"):
                cells[current]["instances"].append(_cell_of(line))
            out.append(line)
            continue

        name, (r0, r1, sub), model, params = _resistor(line)
        key = name.lower()
        probe = f"probe_{key}"
        out += [f"{LINEAR}{key} {r0} {r1} 1",
                f"{name} {probe} 0 {probe}_sub {model} {params}".rstrip(),
                f"{PROBE}{key} {probe} 0 {PROBE_V}",
                f"{PROBE_SUB}{key} {probe}_sub 0 {sub_volts}"]
        cells[current]["resistors"].append(key)
    if current is not None:
        raise RewriteError(f".subckt {current} has no .ends")
    return "\n".join(out) + "\n", cells


def resistor_paths(cells, top_instances):
    """Every res_xhigh_po instance as ngspice names it after flattening (x1.xu1.xra1p), through
    the deck's own instances of the cells and the netlist's top level."""
    paths = []

    def walk(cell, prefix, depth):
        if depth > 20:
            raise RewriteError(f"{cell} instantiates itself")
        paths.extend(prefix + name for name in cells[cell]["resistors"])
        for name, sub in cells[cell]["instances"]:
            if sub in cells:
                walk(sub, f"{prefix}{name}.", depth + 1)

    walk(None, "", 0)
    for name, cell in top_instances:
        if cell in cells:
            walk(cell, f"{name}.", 1)
    if len(set(paths)) != len(paths):
        raise RewriteError("two resistors flatten to the same name")
    return paths


def element(path, prefix, kind):
    """ngspice's name of the element prefix+NAME beside the instance at path."""
    parent, _, leaf = path.rpartition(".")
    return f"{kind}.{parent}.{prefix}{leaf}" if parent else f"{prefix}{leaf}"


def top_instances(deck):
    """(name, cell) of the deck's X lines."""
    return [_cell_of(line) for line in logical_lines(deck)
            if line.split() and line.split()[0].lower().startswith("x")]


def values_deck(header, netlist, deck, paths):
    """A deck that solves the cells with every pin on ground, which leaves only the probes
    conducting, and prints each probe's current at the corner's temperature and at the trim
    search's 27 C."""
    lines = ["* res_xhigh_po values at the corner, 10 mV across each",
             f".include {header}", f".include {netlist}"]
    for line in logical_lines(deck):
        words = line.split()
        if words and words[0].lower().startswith("x"):
            plain = bare_words(line)
            lines.append(" ".join([plain[0]] + ["0"] * (len(plain) - 2) + [plain[-1]]))
    lines += [".control", "set numdgt=10"]
    for label, setting in (("corner", None), ("search", f"option temp={SEARCH_TEMP:g}")):
        lines += ([setting] if setting else []) + ["op", f"echo {MARK} {label}"]
        lines += [f"print {element(path, PROBE, 'v')}#branch" for path in paths]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def _blocks(log):
    """{label: text} of a log cut at its marker lines."""
    parts = re.split(rf"(?m)^{MARK} (\S+)\s*$", log)
    return {label: text for label, text in zip(parts[1::2], parts[2::2])}


def read_values(log, paths):
    """{"corner": {path: Ohm}, "search": {...}} from the probes' currents printed in log."""
    blocks = _blocks(log)
    values = {}
    for label in ("corner", "search"):
        if label not in blocks:
            raise DataError(f"ngspice printed no probe currents at the {label} temperature")
        printed = {}
        for match in re.finditer(r"(?m)^(\S+)#branch\s*=\s*(\S+)\s*$", blocks[label]):
            printed[match[1].lower()] = match[2]
        values[label] = {}
        for path in paths:
            name = element(path, PROBE, "v")
            if name not in printed:
                raise DataError(f"ngspice printed no current for the probe of {path}")
            try:
                current = float(printed[name])
            except ValueError:
                raise DataError(f"the probe of {path} reads {printed[name]!r}") from None
            value = -PROBE_V / current if current else math.inf
            if not math.isfinite(value) or value <= 0:
                raise DataError(f"{path} reads {value:g} Ohm from {current:g} A at "
                                f"{PROBE_V:g} V")
            values[label][path] = value
    return values


def _settings(label, values):
    """Control lines that alter every linear resistor to its value and print it back."""
    lines = [f"alter @{element(path, LINEAR, 'r')}[resistance] = {value:.10g}"
             for path, value in values.items()]
    lines.append(f"echo {MARK} {label}")
    return lines + [f"print @{element(path, LINEAR, 'r')}[resistance]" for path in values]


def noise_deck(header, netlist, deck, values, breakdown=False):
    """The noise bench's deck on the rewritten netlist, each linear resistor altered to its
    value before the first analysis, to its 27 C value for the trim search and back, and
    printed back each time."""
    text = deck
    text, libs = re.subn(r"(?m)^\.lib .*\n", "", text)
    text, cells = re.subn(r"(?m)^\.include \S*netlist/\S+\n", "", text)
    text = re.sub(r"(?m)^\.param vdd=\S+\n", "", text)
    text = re.sub(r"(?m)^\.end\s*\Z", "", text)
    if libs != 1 or cells < 1 or text.count("\n.control\n") != 1:
        raise RewriteError(f"{DECK}: not the noise bench's deck (one .lib, the cells' "
                           f"netlists, one .control)")

    # the kit's heads drift a little with temperature, so the search at 27 C takes the
    # resistors' 27 C values, as it would take the kit's own
    for setting, label in ((f"option temp={SEARCH_TEMP:g}", "search"),
                           ("option temp=$trim_corner_temp", "measure")):
        found = re.findall(rf"(?m)^{re.escape(setting)}$", text)
        if len(found) != 1:
            raise RewriteError(f"{DECK}: {len(found)} lines '{setting}', not one")
        chosen = values["search"] if label == "search" else values["corner"]
        text = re.sub(rf"(?m)^{re.escape(setting)}$",
                      lambda _: "\n".join([setting] + _settings(label, chosen)), text)
    text = text.replace("\n.control\n", "\n.control\n" +
                        "\n".join(_settings("corner", values["corner"])) + "\n", 1)

    if breakdown:
        # one summary point a sweep leaves each device's integrated noise in the plot
        text, count = re.subn(r"(?m)^(\s*noise v\(nsense\) iin3 dec \d+ \S+ \S+)$", r"\1 1",
                              text)
        if count != 1:
            raise RewriteError(f"{DECK}: {count} noise analyses, not one")
        text = text.replace("\n.endc\n", "\nprint all > noise_devices.txt\n.endc\n")
    body = text.split("\n", 1)[1]
    return (f"* noise bench with each res_xhigh_po as a linear resistor\n.include {header}\n"
            f".include {netlist}\n" + body + ".end\n")


def check_applied(log, values):
    """Each linear resistor read back at its value, at the corner's temperature before the
    search and after it, and at 27 C during it."""
    blocks = _blocks(log)
    for label, chosen in (("corner", values["corner"]), ("search", values["search"]),
                          ("measure", values["corner"])):
        if label not in blocks:
            raise DataError(f"the resistors were not set for the {label}")
        for path, value in chosen.items():
            name = f"@{element(path, LINEAR, 'r')}[resistance]"
            found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", blocks[label])
            try:
                applied = float(found[0]) if len(found) == 1 else math.nan
            except ValueError:
                applied = math.nan
            if not abs(applied / value - 1) < 1e-6:
                raise DataError(f"{name} was not set to {value:.6g} Ohm for the {label}")


def device_noise(text):
    """{device: integrated output noise power} from ngspice's print of the noise plot, each
    device named as the tool names it (U1.MBPN, U2.RA1P, R3)."""
    printed = {}
    for match in re.finditer(r"(?m)^onoise_total[._](\S+)\s*=\s*(\S+)\s*$", text):
        printed[match[1].lower()] = float(match[2])
    # a device's total stands beside its parts (NAME.id, NAME_thermal)
    stems = {name[:k] for name in printed for k, c in enumerate(name) if c in "._"}
    parts = {}
    for name in printed.keys() & stems:
        path = name.split(".")[1:]
        if len(path) < 2:
            continue
        inner = path[2:] if path[1] in ("xu1", "xu2") else path[1:]
        device = re.sub(rf"^({LINEAR})?x", "", inner[0]).upper()
        label = f"U{path[1][-1]}.{device}" if path[1] in ("xu1", "xu2") else device
        parts[label] = parts.get(label, 0.0) + printed[name] ** 2
    if not parts:
        raise DataError("ngspice printed no noise by device")
    return parts


def ngspice(deck, folder, log):
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                          timeout=TIMEOUT_S)
    text = done.stdout + done.stderr
    (Path(folder) / log).write_text(text)
    errors = re.findall(r"(?im)^\s*error\b.*$", text)
    if done.returncode != 0 or errors:
        raise DataError(f"ngspice {deck} failed (exit {done.returncode}"
                        f"{', ' + errors[0].strip() if errors else ''}); see {log}")
    return text


def environment():
    found = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise DataError(f"{name} is not set")
        found[name] = os.environ[name]
    try:
        found["SIGNOFF_VDD"] = float(found["SIGNOFF_VDD"])
    except ValueError:
        raise DataError(f"SIGNOFF_VDD is {found['SIGNOFF_VDD']!r}") from None
    return found


def run(breakdown=False):
    env = environment()
    folder = Path(env["SIGNOFF_DIR"])
    deck = DECK.read_text()
    netlist, cells = rewrite(Path(env["SIGNOFF_NETLIST"]).read_text(), -env["SIGNOFF_VDD"] / 2)
    paths = resistor_paths(cells, top_instances(deck))
    if not paths:
        raise RewriteError(f"{env['SIGNOFF_NETLIST']}: no res_xhigh_po to rewrite")
    (folder / "linear.spice").write_text(netlist)

    (folder / "values.spice").write_text(values_deck(env["SIGNOFF_HEADER"], "linear.spice",
                                                     deck, paths))
    values = read_values(ngspice("values.spice", folder, "values.log"), paths)
    (folder / "values.txt").write_text("".join(
        f"{path} {values['corner'][path]:.6f} {values['search'][path]:.6f}\n" for path in paths))

    (folder / "noise.spice").write_text(noise_deck(env["SIGNOFF_HEADER"], "linear.spice", deck,
                                                   values, breakdown))
    log = ngspice("noise.spice", folder, "run.log")
    check_applied(log, values)
    trim_state(folder, corner_temperature())
    found = re.findall(r"(?m)^out_noise_na = (\S+)\s*$", log)
    if len(found) != 1:
        raise DataError(f"{folder / 'run.log'}: {len(found)} lines of out_noise_na, not one")
    try:
        noise = float(found[0])
    except ValueError:
        raise DataError(f"{folder / 'run.log'}: out_noise_na reads {found[0]!r}") from None
    if not math.isfinite(noise) or noise <= 0:
        raise DataError(f"{folder / 'run.log'}: out_noise_na reads {noise:g}")
    if breakdown:
        parts = device_noise((folder / "noise_devices.txt").read_text())
        (folder / "noise_by_device.csv").write_text("device,nA\n" + "".join(
            f"{label},{math.sqrt(power) * 1e9:.5f}\n"
            for label, power in sorted(parts.items(), key=lambda item: -item[1])))
    return noise


def main(argv):
    args = argv[1:]
    if args not in ([], ["--breakdown"]):
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        noise = run(breakdown=bool(args))
    except (OSError, CheckError, DataError, subprocess.TimeoutExpired) as error:
        print(f"noise_resistors: {error}", file=sys.stderr)
        return 1
    print(f"out_noise_with_resistors_na = {noise:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
