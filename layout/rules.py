"""Guard ring and common-centroid rules for the conveyor layout, run with $PYTHON_EXE."""

import argparse
import json
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

import klayout.db as db

# sky130 GDS layers
TAP = (65, 44)
PSDM = (94, 20)
DIFF = (65, 20)
POLY = (66, 20)
POLY_RESISTOR = (66, 13)
CAPM = (89, 44)

GDS_HEADER = b"\x00\x06\x00\x02"


class RuleError(Exception):
    pass


def layer_name(layer):
    return f"{layer[0]}/{layer[1]}"


# input loading

def load_layout(gds_path, top_name):
    path = Path(gds_path)
    if not path.is_file():
        raise RuleError(f"GDS {gds_path} not found")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RuleError(f"{gds_path} is not a GDS file (no GDS header record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"GDS {gds_path} unreadable: {error}") from error
    top = layout.cell(top_name)
    if top is None:
        names = ", ".join(sorted(cell.name for cell in layout.top_cells())) or "none"
        raise RuleError(f"top cell {top_name} not in {gds_path} (top cells: {names})")
    return layout, top


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def load_pairs(devices_path):
    path = Path(devices_path)
    if not path.is_file():
        raise RuleError(f"device table {devices_path} not found")
    try:
        table = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise RuleError(f"device table {devices_path} is not JSON: {error}") from error
    devices = table.get("devices") if isinstance(table, dict) else None
    if not isinstance(devices, list) or not devices:
        raise RuleError(f"device table {devices_path} has no device list")

    names = {}
    groups = {}
    for number, device in enumerate(devices, 1):
        if not isinstance(device, dict) or not isinstance(device.get("name"), str):
            raise RuleError(f"device table {devices_path}: entry {number} has no name")
        names[device["name"]] = device
        if device.get("role") != "pair":
            continue
        group = device.get("group")
        if not isinstance(group, str) or not group:
            raise RuleError(f"device table {devices_path}: pair device {device['name']} has no group")
        groups.setdefault(group, []).append(device)

    if not groups:
        raise RuleError(f"device table {devices_path} lists no input pair (role pair)")
    for group, halves in groups.items():
        if len(halves) != 2:
            listed = " ".join(half["name"] for half in halves)
            raise RuleError(f"pair {group} has {len(halves)} halves ({listed}), expected 2")
    return names, groups


def to_dbu(text, dbu):
    try:
        value = Decimal(text)
    except InvalidOperation:
        return None
    if not value.is_finite():
        return None
    return int((value / Decimal(repr(dbu))).to_integral_value())


def load_fingers(fingers_path, dbu):
    path = Path(fingers_path)
    if not path.is_file():
        raise RuleError(f"fingers file {fingers_path} not found")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError as error:
        raise RuleError(f"fingers file {fingers_path} is not text: {error}") from error
    if not lines or not lines[0].startswith("#"):
        raise RuleError(f"fingers file {fingers_path} does not begin with a comment line")

    fingers = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        values = [to_dbu(field, dbu) for field in fields[1:]]
        if len(fields) != 5 or None in values:
            raise RuleError(f"fingers file {fingers_path} line {number} unparsable: {line.strip()}")
        x1, y1, x2, y2 = values
        fingers.append((fields[0], number, db.Box(x1, y1, x2, y2)))
    if not fingers:
        raise RuleError(f"fingers file {fingers_path} lists no finger")
    return fingers


# guard ring

def device_bodies(layout, top):
    gates = flat_region(layout, top, POLY) & flat_region(layout, top, DIFF)
    resistors = flat_region(layout, top, POLY_RESISTOR)
    capacitors = flat_region(layout, top, CAPM)
    return [("gate", gates), ("poly resistor", resistors), ("MiM", capacitors)]


def hole_region(polygon):
    holes = db.Region()
    for index in range(polygon.holes()):
        holes.insert(db.Polygon(list(polygon.each_point_hole(index))))
    holes.merge()
    return holes


def check_ring(layout, top):
    bodies = device_bodies(layout, top)
    total = sum(region.count() for _, region in bodies)
    counts = ", ".join(f"{kind} {region.count()}" for kind, region in bodies)
    if total == 0:
        return False, [f"ring: no device in {top.name} (gates, poly resistors, MiM): FAIL"]

    ring_layers = f"tap {layer_name(TAP)} with psdm {layer_name(PSDM)}"
    p_tap = flat_region(layout, top, TAP) & flat_region(layout, top, PSDM)
    rings = [polygon for polygon in p_tap.each_merged() if polygon.holes() > 0]
    if not rings:
        return False, [f"ring: no closed P+ ring ({ring_layers}) in {top.name}, "
                       f"devices enclosed 0 of {total}: FAIL"]

    # The ring whose holes hold the most device bodies is the guard ring.
    best = None
    for polygon in rings:
        holes = hole_region(polygon)
        enclosed = sum(region.inside(holes).count() for _, region in bodies)
        if best is None or enclosed > best[0]:
            best = (enclosed, polygon, holes)
    enclosed, polygon, holes = best

    box = polygon.bbox()
    where = (f"{box.left * layout.dbu:.3f} {box.bottom * layout.dbu:.3f} "
             f"{box.right * layout.dbu:.3f} {box.top * layout.dbu:.3f}")
    passed = enclosed == total
    lines = [f"ring: P+ ring ({ring_layers}) found at {where} um, {len(rings)} closed, "
             f"devices enclosed {enclosed} of {total} ({counts}): {'PASS' if passed else 'FAIL'}"]
    outside = [(kind, polygon) for kind, region in bodies
               for polygon in region.not_inside(holes).each()]
    for kind, polygon in outside[:10]:
        centre = polygon.bbox().center()
        lines.append(f"ring: {kind} at {centre.x * layout.dbu:.3f} {centre.y * layout.dbu:.3f} um "
                     f"not inside the ring")
    if len(outside) > 10:
        lines.append(f"ring: {len(outside) - 10} more devices not inside the ring")
    return passed, lines


# common centroid

def moments(polygon):
    """Twice the area and six times the first moments, exact in dbu."""
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(index)) for index in range(polygon.holes())]
    totals = [0, 0, 0]
    for number, points in enumerate(contours):
        area2 = moment_x6 = moment_y6 = 0
        for first, second in zip(points, points[1:] + points[:1]):
            cross = first.x * second.y - second.x * first.y
            area2 += cross
            moment_x6 += (first.x + second.x) * cross
            moment_y6 += (first.y + second.y) * cross
        sign = (1 if area2 > 0 else -1) * (1 if number == 0 else -1)
        totals[0] += sign * area2
        totals[1] += sign * moment_x6
        totals[2] += sign * moment_y6
    return totals


def gate_at(gates, centre):
    probe = db.Region(db.Box(centre.x - 1, centre.y - 1, centre.x + 1, centre.y + 1))
    found = [polygon for polygon in gates.interacting(probe).each() if polygon.inside(centre)]
    return found


def check_pairs(layout, top, names, groups, fingers):
    dbu = layout.dbu
    gates = flat_region(layout, top, POLY) & flat_region(layout, top, DIFF)
    passed = True
    lines = []

    # map every listed device finger to its gate
    gate_of = {}
    owner = {}
    dummies = 0
    for name, number, box in fingers:
        if name not in names:
            dummies += 1
            continue
        centre = box.center()
        found = gate_at(gates, centre)
        place = f"{centre.x * dbu:.3f} {centre.y * dbu:.3f} um"
        if len(found) != 1:
            passed = False
            what = "no gate" if not found else f"{len(found)} gates"
            lines.append(f"fingers: {name} line {number} has {what} under its centre {place}: FAIL")
            continue
        gate = found[0]
        key = str(gate)
        if key in owner:
            passed = False
            lines.append(f"fingers: {name} line {number} lands on the gate of line {owner[key]} "
                         f"at {place}: FAIL")
            continue
        owner[key] = number
        gate_of.setdefault(name, []).append(gate)
    lines.append(f"fingers: {len(fingers) - dummies} device fingers, {dummies} dummy fingers")

    for group in sorted(groups):
        halves = groups[group]
        sums = []
        words = []
        group_ok = True
        for device in halves:
            name = device["name"]
            found = gate_of.get(name, [])
            expected = device.get("nf")
            if not found:
                group_ok = False
                words.append(f"{name} no gates")
                sums.append(None)
                continue
            count = f"{len(found)} gates"
            if isinstance(expected, int) and len(found) != expected:
                group_ok = False
                count = f"{len(found)} gates of nf {expected}"
            total = [0, 0, 0]
            for gate in found:
                total = [a + b for a, b in zip(total, moments(gate))]
            sums.append(total)
            words.append(f"{name} {count} {total[0] / 2 * dbu * dbu:.6f} um2")

        if None in sums:
            passed = False
            lines.append(f"pair {group}: {', '.join(words)}: FAIL")
            continue

        (area_a, x_a, y_a), (area_b, x_b, y_b) = sums
        # centroids compared by cross-multiplying, so the test stays exact in integers
        equal_area = area_a == area_b
        equal_x = x_a * area_b == x_b * area_a
        equal_y = y_a * area_b == y_b * area_a
        dx = (x_a / (3 * area_a) - x_b / (3 * area_b)) * dbu * 1000
        dy = (y_a / (3 * area_a) - y_b / (3 * area_b)) * dbu * 1000
        if not equal_area:
            words.append(f"area difference {(area_a - area_b) / 2 * dbu * dbu * 1e6:.1f} nm2")
        ok = group_ok and equal_area and equal_x and equal_y
        passed &= ok
        lines.append(f"pair {group}: {', '.join(words)}, centroid dx {dx:.3f} dy {dy:.3f} nm: "
                     f"{'PASS' if ok else 'FAIL'}")
    return passed, lines


def run(arguments):
    passed = True
    layout = top = None
    try:
        layout, top = load_layout(arguments.gds, arguments.top)
    except RuleError as error:
        print(f"ERROR: {error}")
        passed = False

    if layout is not None:
        ring_ok, lines = check_ring(layout, top)
        print("\n".join(lines))
        passed &= ring_ok

    try:
        names, groups = load_pairs(arguments.devices)
        fingers = load_fingers(arguments.fingers, layout.dbu if layout is not None else 0.001)
    except RuleError as error:
        print(f"ERROR: {error}")
        passed = False
    else:
        if layout is None:
            print("pairs: no layout to check")
        else:
            pairs_ok, lines = check_pairs(layout, top, names, groups, fingers)
            print("\n".join(lines))
            passed &= pairs_ok
    return passed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Conveyor guard ring and common-centroid rules")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--fingers", required=True)
    parser.add_argument("--devices", required=True)
    try:
        arguments = parser.parse_args(argv)
    except SystemExit as stop:
        if stop.code:
            print("RULES FAIL")
            return 1
        raise

    try:
        passed = run(arguments)
    except Exception as error:
        # A crash is reported as a failure, never as a pass.
        print(f"ERROR: {type(error).__name__}: {error}")
        passed = False
    print("RULES PASS" if passed else "RULES FAIL")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
