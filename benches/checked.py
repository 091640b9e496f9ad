#!/usr/bin/env python3
"""Writes out each "*@checked ANALYSIS" line of a netlisted bench with its operating point held
to the working state: our cells' nets within the rails, and the deck's "*@state" conditions.

    checked.py DECK [NETLIST_FOLDER]
"""

import math
import re
import sys
from pathlib import Path

TEMPLATE = Path(__file__).resolve().parent / "checked_analysis.spice"
STATE = "*@state"
CHECK = "*@checked "
RAIL_MARGIN_V = 0.1
KINDS = ("op", "ac", "tran", "noise")
# nets a line of the generated check holds, to keep ngspice's lines short
PER_LINE = 8
# nodes of each kind of primitive element; subcircuit instances (x) are read from their cell
NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "d": 2, "f": 2, "h": 2, "e": 4, "g": 4,
         "m": 4, "q": 3, "s": 4, "w": 2}


class CheckError(Exception):
    pass


def logical_lines(text):
    """A netlist's lines with each '+' continuation joined to the line it continues; comment
    lines may stand between them."""
    lines, last = [], None
    for line in text.splitlines():
        if line.startswith("+"):
            if last is None:
                raise CheckError(f"'{line.strip()}': a continuation of nothing")
            lines[last] += " " + line[1:].strip()
            continue
        lines.append(line)
        if line.strip() and not line.lstrip().startswith("*"):
            last = len(lines) - 1
    return lines


def bare_words(line):
    """The words of a SPICE line without its parameter assignments, which may hold quoted
    expressions with spaces."""
    line = re.sub(r"\S+\s*=\s*('[^']*'|\{[^}]*\}|\S+)", " ", line)
    return line.split()


def subcircuits(text):
    """{name: (ports, [instance lines])} of the .subckt blocks of a netlist, names lower case."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = bare_words(line)
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise CheckError(f"'{line.strip()}': a .subckt line without a name")
            current = words[1].lower()
            found[current] = (words[2:], [])
        elif head == ".ends":
            current = None
        elif current is not None and (head[0] in NODES or head[0] == "x"):
            found[current][1].append(words)
    return found


def _instance(words, cells):
    """(name, cell, connections) of an instance line of one of cells, else None."""
    plain = words[1:]
    if not plain or plain[-1].lower() not in cells:
        return None
    return words[0].lower(), plain[-1].lower(), [w.lower() for w in plain[:-1]]


def nets_of(cell, cells, prefix):
    """Every net of an instance of cell, as ngspice names it (prefix.net), its sub-instances'
    included, but not its ports, which belong to the level above."""
    ports, instances = cells[cell]
    ports = {p.lower() for p in ports}
    found = []
    seen = set()
    for words in instances:
        inst = _instance(words, cells)
        if inst:
            connections = inst[2]
        elif words[0][0].lower() == "x":
            connections = [w.lower() for w in words[1:-1]]
        else:
            count = NODES[words[0][0].lower()]
            # a behavioural E or G source names two nodes and then its value
            if count == 4 and len(words) <= 4:
                count = 2
            connections = [w.lower() for w in words[1:1 + count]]
        for net in connections:
            if net not in ports and net not in seen and net not in ("0", "gnd"):
                seen.add(net)
                found.append(f"{prefix}.{net}")
        if inst:
            name, sub, _ = inst
            found += nets_of(sub, cells, f"{prefix}.{name}")
    return found


def dut_nets(deck, netlists):
    """(nets, vdd, vss): the nets of every instance of our cells in the deck, and the deck's
    nets on the first instance's VDD and VSS ports."""
    cells = {}
    for path in netlists:
        try:
            cells.update(subcircuits(Path(path).read_text()))
        except OSError as error:
            raise CheckError(f"{path}: {error.strerror.lower()}") from None
    if not cells:
        raise CheckError("no cell netlist to take the nets from")
    nets, rails = [], None
    for line in logical_lines(deck):
        words = bare_words(line)
        if not words or words[0][0].lower() != "x":
            continue
        inst = _instance(words, cells)
        if not inst:
            continue
        name, cell, connections = inst
        ports = [p.lower() for p in cells[cell][0]]
        if len(ports) != len(connections):
            raise CheckError(f"{name}: {len(connections)} connections for the {len(ports)} "
                             f"ports of {cell}")
        if rails is None and "vdd" in ports and "vss" in ports:
            rails = connections[ports.index("vdd")], connections[ports.index("vss")]
        nets += nets_of(cell, cells, name)
    if not nets:
        raise CheckError("the deck holds no instance of our cells")
    if rails is None:
        # cells without supply pins (ideal stand-ins) take the deck's own VDD and VSS nets
        deck_nets = {w.lower() for line in logical_lines(deck) for w in bare_words(line)[1:3]}
        if not {"vdd", "vss"} <= deck_nets:
            raise CheckError("no VDD and VSS to take the rails from")
        rails = "vdd", "vss"
    return nets, rails[0], rails[1]


def state_lines(nets, vdd, vss, extra):
    """Control lines that leave in bench_tmp the count of broken conditions of the working
    state in the current plot; over a transient, the extremes of each net count."""
    lines = [f"let bench_hi = mean(v({vdd})) + {RAIL_MARGIN_V}",
             f"let bench_lo = mean(v({vss})) - {RAIL_MARGIN_V}",
             f"let bench_tmp = {extra if extra else '0'}"]
    for start in range(0, len(nets), PER_LINE):
        terms = " + ".join(f"(vecmax(v({net})) gt bench_hi) + (vecmin(v({net})) lt bench_lo)"
                           for net in nets[start:start + PER_LINE])
        lines.append(f"let bench_tmp = bench_tmp + {terms}")
    return lines


def _noise_reference(analysis):
    """(output, source, index of a frequency of the sweep, its frequency) of a noise line:
    noise v(OUT) SOURCE dec N F1 F2, referred to its tenth point or the last."""
    words = analysis.split()
    if len(words) != 7 or not re.fullmatch(r"v\([^)]+\)", words[1]) or words[3] != "dec":
        raise CheckError(f"'{analysis}': a checked noise is 'noise v(OUT) SOURCE dec N F1 F2'")
    try:
        per_decade, low, high = int(words[4]), _number(words[5]), _number(words[6])
    except ValueError:
        raise CheckError(f"'{analysis}': the sweep is not numbers") from None
    if per_decade < 1 or not 0 < low < high:
        raise CheckError(f"'{analysis}': not a sweep")
    index = min(per_decade, int(per_decade * math.log10(high / low)))
    return words[1], words[2], index, low * 10 ** (index / per_decade)


def _number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise ValueError(text)
    return float(match[1]) * scale.get(match[2] or "", 1.0)


def checked(text, netlists, template=None):
    """The deck with each "*@checked ANALYSIS" line written out with the working-state check."""
    states = [line.strip() for line in text.splitlines() if line.strip().split()[:1] == [STATE]]
    if len(states) != 1:
        raise CheckError(f"the deck has {len(states)} '{STATE}' lines, not one")
    extra = states[0][len(STATE):].strip()
    first = next((k for k, line in enumerate(text.splitlines()) if line.strip().startswith(CHECK)),
                 None)
    head = "\n".join(text.splitlines()[:first]) if first is not None else text
    if first is not None and not re.search(r"(?m)^\s*set bench_gmin = [01]\s*$", head):
        raise CheckError("the deck does not set bench_gmin to 0 or 1 before its first checked "
                         "analysis")
    nets, vdd, vss = dut_nets(text, netlists)
    check = "\n".join(state_lines(nets, vdd, vss, extra))
    block = template if template is not None else TEMPLATE.read_text()
    out = []
    for line in text.splitlines():
        if not line.strip().startswith(CHECK):
            out.append(line)
            continue
        analysis = line.strip()[len(CHECK):].strip()
        kind = analysis.split()[0].lower() if analysis else ""
        if kind not in KINDS:
            raise CheckError(f"'{line.strip()}': only {', '.join(KINDS)} are checked")
        # an ac analysis leaves its operating point in the plot before its own; a noise
        # analysis leaves none, so its gain at one frequency is held to a checked sweep's
        view = {"op": "", "tran": "", "ac": "setplot previous"}.get(kind, "")
        if kind == "noise":
            output, source, index, freq = _noise_reference(analysis)
            body = _noise_block(block, analysis, output, source, index, freq, check)
        else:
            body = (_section(block, "analysis").replace("@ANALYSIS@", analysis)
                    .replace("@OP_PLOT@", view).replace("@STATE@", check))
        out.append(body.rstrip("\n"))
    return "\n".join(out) + "\n"


def _section(block, name):
    """The part of the template between '* @@ name' and the next '* @@' line or its end."""
    match = re.search(rf"(?ms)^\* @@ {name}\n(.*?)(?=^\* @@ |\Z)", block)
    if not match:
        raise CheckError(f"the template has no '{name}' section")
    return match[1]


def _noise_block(block, analysis, output, source, index, freq, check):
    reference = (_section(block, "analysis").replace("@ANALYSIS@", f"ac lin 1 {freq:.9g} "
                                                     f"{freq:.9g}")
                 .replace("@OP_PLOT@", "setplot previous").replace("@STATE@", check))
    return (_section(block, "noise_reference") + reference + _section(block, "noise")).replace("@ANALYSIS@", analysis).replace("@OUTPUT@", output) \
        .replace("@SOURCE@", source.lower()).replace("@INDEX@", str(index))


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    deck = Path(argv[1])
    folder = Path(argv[2]) if len(argv) == 3 else Path(__file__).resolve().parents[1] / "build" / "netlist"
    try:
        text = deck.read_text()
        includes = re.findall(r"(?im)^\.include\s+(\S+)", text)
        # the cells' netlists, and the deck itself for cells it defines
        netlists = [folder / Path(name).name for name in includes
                    if Path(name).parent.name == "netlist"] + [deck]
        deck.write_text(checked(text, netlists))
    except (OSError, CheckError) as error:
        print(f"checked: {deck}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
