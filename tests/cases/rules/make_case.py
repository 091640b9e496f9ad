"""Writes the synthetic conveyor layouts for the rule script tests, run with $PYTHON_EXE."""

import json
import sys
from pathlib import Path

import klayout.db as db

TAP = (65, 44)
PSDM = (94, 20)
DIFF = (65, 20)
POLY = (66, 20)
POLY_RESISTOR = (66, 13)
RPM = (86, 20)
DNWELL = (64, 18)
CAPM = (89, 44)
MET3 = (70, 20)

# all geometry in nm, dbu 1 nm
STEP = 5
HOLE = (0, 0, 60000, 40000)
RING_WIDTH = 500
PSDM_ENCLOSURE = 125
LENGTH = 500
WIDTH = 2000
PITCH = 1500
PAIR_A_ORIGIN = (10000, 10000)
PAIR_B_ORIGIN = (10000, 25000)

CASES = {
    "good": {},
    "ring_gap": {"ring_gap": True},
    "psdm_gap": {"psdm_gap": True},
    "no_ring": {"no_ring": True},
    "short_left": {"short": "left"},
    "short_right": {"short": "right"},
    "short_top": {"short": "top"},
    "short_bottom": {"short": "bottom"},
    "pair_x_p": {"move": ("MA1P", STEP, 0)},
    "pair_x_n": {"move": ("MA1N", STEP, 0)},
    "pair_y_p": {"move": ("MA1P", 0, STEP)},
    "pair_y_n": {"move": ("MA1N", 0, STEP)},
    "area_p": {"widen": "MA1P"},
    "area_n": {"widen": "MA1N"},
    "no_gate": {"list_off": "MA1N"},
    "finger_missing": {"unlisted": "MA1P"},
    "three_halves": {"third_half": True},
    "ring_inside": {"extra_ring": (6000, 21000, 24000, 30000)},
    "ring_below": {"extra_ring": (0, -12000, 8000, -4000)},
    "ring_above": {"extra_ring": (0, 44000, 8000, 52000)},
    "ring_bar": {"bar": True},
}

# pair A in two rows (D A B D over D B A D), pair B in one row (D A B B A D)
PAIR_A_ROWS = [["DUMMY", "MA1P", "MA1N", "DUMMY"], ["DUMMY", "MA1N", "MA1P", "DUMMY"]]
PAIR_B_ROW = ["DUMMY", "MB1P", "MB1N", "MB1N", "MB1P", "DUMMY"]


def device(name, model, role, group, nf, width, length, well="sub"):
    return {"name": name, "model": model, "pins": {}, "role": role, "group": group,
            "well": well, "l": length, "nf": nf, "w": width, "finger_w": width / nf}


def device_table(options):
    nfet = "sky130_fd_pr__nfet_01v8_lvt"
    cascode_role = "pair" if options.get("third_half") else "pair_cascode"
    devices = [
        device("MA1P", nfet, "pair", "pairA1", 2, 4.0, 0.5, "dnwA1"),
        device("MKA1P", nfet, cascode_role, "pairA1", 1, 2.0, 0.5, "dnwA1"),
        device("MA1N", nfet, "pair", "pairA1", 2, 4.0, 0.5, "dnwA1"),
        device("MB1P", nfet, "pair", "pairB1", 2, 4.0, 0.5, "dnwB1"),
        device("MB1N", nfet, "pair", "pairB1", 2, 4.0, 0.5, "dnwB1"),
        device("MTA1P", nfet, "tail", "tailA", 1, 2.0, 1.0),
        device("RA1P", "sky130_fd_pr__res_xhigh_po_0p69", "degeneration", "resA", 1, 0.69, 8.0),
        device("CCA", "sky130_fd_pr__cap_mim_m3_1", "miller", "capA", 1, 6.0, 6.0),
    ]
    return {"generated_by": "tests/cases/rules/make_case.py", "cell": "fdccii",
            "ports": ["VDD", "VSS"], "devices": devices}


class Builder:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("fdccii")
        self.fingers = []

    def box(self, cell, layer, left, bottom, right, top):
        cell.shapes(self.layout.layer(*layer)).insert(db.Box(left, bottom, right, top))

    def finger(self, cell, origin, name, x, y, options, diff=True):
        grow = STEP if options.get("widen") == name and name not in self.widened else 0
        if grow:
            self.widened.add(name)
        dx = dy = 0
        move = options.get("move")
        if move and move[0] == name and name not in self.moved:
            self.moved.add(name)
            dx, dy = move[1], move[2]
        self.box(cell, POLY, x + dx - grow, y + dy - 200, x + dx + LENGTH + grow, y + dy + WIDTH + 200)
        if diff:
            self.box(cell, DIFF, x + dx - 300, y + dy, x + dx + LENGTH + 300, y + dy + WIDTH)

        # listed at the nominal place whatever the drawing does
        listed_x = origin[0] + x
        listed_y = origin[1] + y
        if options.get("list_off") == name and name not in self.listed_off:
            self.listed_off.add(name)
            listed_x += 3000
        if options.get("unlisted") == name and name not in self.unlisted:
            self.unlisted.add(name)
            return
        self.fingers.append((name, listed_x, listed_y, listed_x + LENGTH, listed_y + WIDTH))

    def pair_a(self, options):
        cell = self.layout.create_cell("pair_a")
        for row, names in enumerate(PAIR_A_ROWS):
            for column, name in enumerate(names):
                self.finger(cell, PAIR_A_ORIGIN, name, 1000 + column * PITCH, row * 4000, options)
        self.box(cell, DNWELL, -2000, -2000, 8000, 8000)
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(*PAIR_A_ORIGIN)))

    def pair_b(self, options):
        cell = self.layout.create_cell("pair_b")
        for column, name in enumerate(PAIR_B_ROW):
            self.finger(cell, PAIR_B_ORIGIN, name, 1000 + column * PITCH, 0, options, diff=False)
        self.box(cell, DIFF, 700, 0, 1000 + (len(PAIR_B_ROW) - 1) * PITCH + LENGTH + 300, WIDTH)
        self.box(cell, DNWELL, -2000, -2000, 12000, 4000)
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(*PAIR_B_ORIGIN)))

    def edge_devices(self):
        left, bottom, right, top = HOLE

        # tail gate on the left edge of the hole
        self.box(self.top, POLY, left, 5000, left + 1000, 7200)
        self.box(self.top, DIFF, left, 5200, left + 1600, 7200)
        self.fingers.append(("MTA1P", left, 5200, left + 1000, 7200))

        # cascode gate on the bottom edge, inside deep n-well
        self.box(self.top, POLY, 20000, bottom, 20500, bottom + 2200)
        self.box(self.top, DIFF, 19700, bottom, 20800, bottom + 2000)
        self.box(self.top, DNWELL, 18000, bottom, 23000, bottom + 4000)
        self.fingers.append(("MKA1P", 20000, bottom, 20500, bottom + 2000))

        # MiM on the right edge
        self.box(self.top, CAPM, right - 6000, 30000, right, 36000)
        self.box(self.top, MET3, right - 6500, 29500, right, 36500)

        # resistor body on the top edge
        self.box(self.top, POLY, 30000, 30000, 30690, top)
        self.box(self.top, POLY_RESISTOR, 30000, 32000, 30690, top)
        self.box(self.top, RPM, 29800, 31800, 30890, top)

    def ring(self, options):
        if options.get("no_ring"):
            return
        left, bottom, right, top = HOLE
        for layer, grow in ((TAP, 0), (PSDM, PSDM_ENCLOSURE)):
            inner = (left + grow, bottom + grow, right - grow, top - grow)
            outer = (left - RING_WIDTH - grow, bottom - RING_WIDTH - grow,
                     right + RING_WIDTH + grow, top + RING_WIDTH + grow)
            gap = options.get("ring_gap") or (layer == PSDM and options.get("psdm_gap"))
            if gap:
                self.box(self.top, layer, outer[0], outer[1], 30000, inner[1])
                self.box(self.top, layer, 30000 + STEP, outer[1], outer[2], inner[1])
            else:
                self.box(self.top, layer, outer[0], outer[1], outer[2], inner[1])
            self.box(self.top, layer, outer[0], inner[3], outer[2], outer[3])
            self.box(self.top, layer, outer[0], outer[1], inner[0], outer[3])
            self.box(self.top, layer, inner[2], outer[1], outer[2], outer[3])

        # one grid step of extra ring on one side of the hole
        strips = {
            "left": (left, bottom, left + STEP, top),
            "right": (right - STEP, bottom, right, top),
            "bottom": (left, bottom, right, bottom + STEP),
            "top": (left, top - STEP, right, top),
        }
        side = options.get("short")
        if side:
            self.box(self.top, TAP, *strips[side])
            self.box(self.top, PSDM, *strips[side])

        # a bar across the hole, splitting it in two
        if options.get("bar"):
            self.box(self.top, TAP, 40000, bottom, 40500, top)
            self.box(self.top, PSDM, 39875, bottom, 40625, top)

        # a second, smaller ring, either around pair B or empty outside the main one
        extra = options.get("extra_ring")
        if extra:
            left, bottom, right, top = extra
            for layer in (TAP, PSDM):
                self.box(self.top, layer, left, bottom, right, bottom + RING_WIDTH)
                self.box(self.top, layer, left, top - RING_WIDTH, right, top)
                self.box(self.top, layer, left, bottom, left + RING_WIDTH, top)
                self.box(self.top, layer, right - RING_WIDTH, bottom, right, top)

    def build(self, options):
        self.widened, self.moved, self.listed_off, self.unlisted = set(), set(), set(), set()
        self.pair_a(options)
        self.pair_b(options)
        self.edge_devices()
        self.ring(options)


def um(value):
    return f"{value / 1000:.3f}"


def write_case(folder, options):
    folder.mkdir(parents=True, exist_ok=True)
    builder = Builder()
    builder.build(options)
    builder.layout.write(str(folder / "fdccii.gds"))

    lines = ["# generated by tests/cases/rules/make_case.py"]
    lines += [" ".join([name] + [um(value) for value in box]) for name, *box in builder.fingers]
    (folder / "fdccii.fingers").write_text("\n".join(lines) + "\n")
    (folder / "fdccii.json").write_text(json.dumps(device_table(options), indent=1) + "\n")


def main():
    root = Path(sys.argv[1])
    for name, options in CASES.items():
        write_case(root / name, options)


if __name__ == "__main__":
    main()
