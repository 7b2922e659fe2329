#!/usr/bin/env python3
# ------------------------------------------------------------------
# check_layout.py   guard rings, centroids, dummies and pitch of kiln_opamp
# ------------------------------------------------------------------

import math
import os
import re
import sys

TOP               = "kiln_opamp"
ID_PROPERTY       = 61
GDS_HEADER        = b"\x00\x06\x00\x02"

# one step of the magic grid, nm
GRID_NM           = 5.0
CENTROID_LIMIT_NM = GRID_NM
PITCH_LIMIT_NM    = GRID_NM

PORTS             = ("VDD", "VSS", "INP", "INN", "OUT", "IBIAS")
RAIL              = {"nfet": "VSS", "pfet": "VDD"}
RING_IMPLANT      = {"nfet": "p+", "pfet": "n+"}

# matched pair and its dummy, one row each
GROUPS = (("M1", "M2", "MDP"), ("M3", "M4", "MDL"))

# sky130 GDS numbers, from $PDK_ROOT/sky130A/libs.tech/klayout/lvs/sky130.lvs
LAYERS = {
    "nwell":    (64, 20),
    "diff":     (65, 20),
    "tap":      (65, 44),
    "poly":     (66, 20),
    "poly_res": (66, 13),
    "licon":    (66, 44),
    "li":       (67, 20),
    "mcon":     (67, 44),
    "met1":     (68, 20),
    "via1":     (68, 44),
    "met2":     (69, 20),
    "via2":     (69, 44),
    "met3":     (70, 20),
    "via3":     (70, 44),
    "met4":     (71, 20),
    "via4":     (71, 44),
    "met5":     (72, 20),
    "capm":     (89, 44),
    "capm2":    (97, 44),
    "nsdm":     (93, 44),
    "psdm":     (94, 20),
    "npc":      (95, 20),
}

# label text layers and the conductor each one names
LABELS = {
    (67, 5): "li",
    (68, 5): "met1",
    (69, 5): "met2",
    (70, 5): "met3_ncap",
    (71, 5): "met4_ncap",
    (72, 5): "met5",
}


class CheckError(Exception):
    pass


def natural_key(text):
    return [(0, int(part), "") if part.isdigit() else (1, 0, part)
            for part in re.split(r"(\d+)", text)]


def units_of(units, device):
    pattern = re.compile(rf"^{re.escape(device)}(_\d+)?$")
    return sorted((u for u in units.values() if pattern.match(u.ident)),
                  key=lambda u: natural_key(u.ident))


# ==================================================================
# Reading
# ==================================================================

def read_layout(db, path):
    if not os.path.exists(path):
        raise CheckError(f"{path}: no such file")
    if not os.path.isfile(path):
        raise CheckError(f"{path}: not a file")
    try:
        with open(path, "rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise CheckError(f"{path}: cannot read ({error.strerror})")
    if head != GDS_HEADER:
        raise CheckError(f"{path}: not a GDS stream file (no HEADER record)")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        message = str(error).splitlines()[0] if str(error) else "reader error"
        raise CheckError(f"{path}: cannot read GDS ({message})")

    top = layout.cell(TOP)
    if top is None:
        names = " ".join(sorted(c.name for c in layout.top_cells())) or "none"
        raise CheckError(f"{path}: no cell {TOP} (top cells: {names})")
    return layout, top


def layer_index(layout, name):
    layer, datatype = LAYERS[name]
    return layout.find_layer(layer, datatype)


def cell_region(db, layout, cell_index, name, trans):
    index = layer_index(layout, name)
    if index is None:
        return db.Region()
    return db.Region(layout.begin_shapes(cell_index, index)).transformed(trans)


def flat_region(db, layout, top, name):
    index = layer_index(layout, name)
    if index is None:
        return db.Region()
    return db.Region(layout.begin_shapes(top.cell_index(), index))


# ==================================================================
# Units
# ==================================================================

class Unit:
    def __init__(self, ident, inst):
        self.ident = ident
        self.inst = inst
        self.bbox = inst.bbox()
        self.kind = None


def collect_units(db, layout, top, failures):
    units = {}
    for inst in top.each_inst():
        origin = inst.dcplx_trans.disp
        place = f"{inst.cell.name} at ({origin.x:.3f}, {origin.y:.3f})"
        if inst.is_regular_array() and inst.na * inst.nb > 1:
            failures.append(f"{place} is an array instance, every unit needs its own")
        ident = inst.property(ID_PROPERTY)
        if ident is None or str(ident).strip() == "":
            failures.append(f"{place} carries no property {ID_PROPERTY}")
            ident = f"unnamed@{origin.x:.3f},{origin.y:.3f}"
        ident = str(ident).strip()
        if ident in units:
            failures.append(f"instance id {ident} is used twice")
            continue
        units[ident] = Unit(ident, inst)
    if not units:
        raise CheckError(f"{TOP} places no instances")

    for unit in units.values():
        trans = unit.inst.cplx_trans
        index = unit.inst.cell_index
        shapes = {name: cell_region(db, layout, index, name, trans)
                  for name in ("diff", "poly", "poly_res", "tap", "nwell")}
        channel = (shapes["poly"] - shapes["poly_res"]) & shapes["diff"]
        if channel.is_empty():
            continue
        unit.channel = channel
        unit.diff = shapes["diff"]
        unit.kind = "nfet" if (channel & shapes["nwell"]).is_empty() else "pfet"
    return units


# ==================================================================
# Connectivity
# ==================================================================

# Flat extraction on metal and contacts only. Substrate and n-well
# are left out on purpose so that a ring counts as tied only through
# its own metal, never through a neighbour's tap.
def extract(db, layout, top):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}
    for name in LAYERS:
        index = layer_index(layout, name)
        if index is None:
            layers[name] = l2n.make_layer(name)
        else:
            layers[name] = l2n.make_layer(index, name)

    # conductors as the kit's LVS deck derives them
    derived = {
        "sd":        layers["diff"] - layers["poly"],
        "poly_con":  layers["poly"] - layers["poly_res"],
        "licon_npc": layers["licon"] & layers["npc"],
        "met3_ncap": layers["met3"] - layers["capm"],
        "met4_ncap": layers["met4"] - layers["capm2"],
    }
    for name, region in derived.items():
        l2n.register(region, name)
        layers[name] = region

    stack = [
        ("tap", "licon"), ("sd", "licon"), ("poly_con", "licon_npc"),
        ("licon_npc", "licon"), ("licon", "li"), ("li", "mcon"),
        ("mcon", "met1"), ("met1", "via1"), ("via1", "met2"),
        ("met2", "via2"), ("via2", "met3_ncap"), ("met3_ncap", "via3"),
        ("capm", "via3"), ("via3", "met4_ncap"), ("met4_ncap", "via4"),
        ("capm2", "via4"), ("via4", "met5"),
    ]
    for name in {n for pair in stack for n in pair}:
        l2n.connect(layers[name])
    for lower, upper in stack:
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()
    return l2n, layers


def probe(db, layout, l2n, region, x, y):
    net = l2n.probe_net(region, db.DPoint(x * layout.dbu, y * layout.dbu))
    return None if net is None else net.cluster_id


def port_nets(db, layout, top, l2n, layers, failures):
    found = {}
    for (layer, datatype), conductor in LABELS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if not shape.is_text() or shape.text_string not in PORTS:
                continue
            position = shape.text_pos
            cluster = probe(db, layout, l2n, layers[conductor], position.x, position.y)
            name = shape.text_string
            if cluster is None:
                failures.append(f"port label {name} on {layer}/{datatype} is not on its metal")
                continue
            found.setdefault(name, set()).add(cluster)

    nets = {}
    for name in PORTS:
        clusters = found.get(name, set())
        if not clusters:
            failures.append(f"port {name} has no label on metal in {TOP}")
        elif len(clusters) > 1:
            failures.append(f"port {name} is labelled on {len(clusters)} separate nets")
        else:
            nets[name] = next(iter(clusters))
    for i, first in enumerate(PORTS):
        for second in PORTS[i + 1:]:
            if first in nets and second in nets and nets[first] == nets[second]:
                failures.append(f"ports {first} and {second} are one net")
    return nets


# ==================================================================
# Guard rings
# ==================================================================

# A ring is a merged tap polygon with a hole. A unit sits in the ring
# whose smallest hole holds all of its diffusion, so one ring may hold
# a whole row of units.
class Ring:
    def __init__(self, db, polygon):
        self.region = db.Region(polygon)
        self.holes = [db.Region(db.Polygon(list(polygon.each_point_hole(h))))
                      for h in range(polygon.holes())]
        self.units = []
        self.verdict = None


def find_rings(db, tap):
    return [Ring(db, polygon) for polygon in tap.each() if polygon.holes() > 0]


def enclosing_ring(unit, rings):
    box = unit.diff.bbox()
    best = None
    for ring in rings:
        for hole in ring.holes:
            if not box.inside(hole.bbox()) or not (unit.diff - hole).is_empty():
                continue
            area = hole.area()
            if best is None or area < best[0]:
                best = (area, ring)
    return None if best is None else best[1]


# Tap that spans the unit without closing round it, such as a ring
# with a gap
def open_ring(db, unit, tap):
    box = unit.diff.bbox()
    best = None
    for polygon in tap.each():
        if box.inside(polygon.bbox()):
            if best is None or polygon.bbox().area() < best.bbox().area():
                best = polygon
    return None if best is None else db.Region(best)


def ring_verdict(db, layout, region, flat, l2n, layers, nets):
    if (region - flat["nsdm"]).is_empty() and (region - flat["nwell"]).is_empty():
        implant = "n+"
    elif (region - flat["psdm"]).is_empty() and (region & flat["nwell"]).is_empty():
        implant = "p+"
    else:
        implant = "mixed"

    # every piece of the ring must reach the rail
    names = {}
    for name, cluster in nets.items():
        names[cluster] = f"{names[cluster]}+{name}" if cluster in names else name
    reached = []
    for polygon in region.each():
        point = interior_point(polygon)
        cluster = None if point is None else probe(db, layout, l2n, layers["tap"], *point)
        name = names.get(cluster, "none")
        if name not in reached:
            reached.append(name)
    tie = "/".join(reached) if reached else "none"
    return implant, tie


def interior_point(polygon):
    for piece in polygon.decompose_trapezoids():
        points = list(piece.each_point())
        if points and piece.area() > 0:
            return (sum(p.x for p in points) / len(points),
                    sum(p.y for p in points) / len(points))
    return None


def check_ring(db, layout, unit, rings, flat, l2n, layers, nets, failures):
    ring = enclosing_ring(unit, rings)
    closed = ring is not None
    if closed:
        ring.units.append(unit)
        if ring.verdict is None:
            ring.verdict = ring_verdict(db, layout, ring.region, flat, l2n, layers, nets)
        implant, tie = ring.verdict
    else:
        region = open_ring(db, unit, flat["tap"])
        if region is None:
            failures.append(f"{unit.ident} has no guard ring")
            unit.ring = None
            return "none", "none", False
        failures.append(f"{unit.ident} guard ring is open")
        implant, tie = ring_verdict(db, layout, region, flat, l2n, layers, nets)
    unit.ring = ring

    if implant != RING_IMPLANT[unit.kind]:
        failures.append(f"{unit.ident} is {unit.kind} with a {implant} guard ring")
    rail = RAIL[unit.kind]
    if tie != rail:
        failures.append(f"{unit.ident} guard ring reaches {tie}, not {rail}")
    return implant, tie, closed


# ==================================================================
# Centroids and dummies
# ==================================================================

# Area-weighted centroid of a region, dbu
def centroid(region):
    total = sum_x = sum_y = 0
    for polygon in region.each():
        contours = [list(polygon.each_point_hull())]
        contours += [list(polygon.each_point_hole(h)) for h in range(polygon.holes())]
        for number, points in enumerate(contours):
            area = moment_x = moment_y = 0
            for i, p in enumerate(points):
                q = points[(i + 1) % len(points)]
                cross = p.x * q.y - q.x * p.y
                area += cross
                moment_x += (p.x + q.x) * cross
                moment_y += (p.y + q.y) * cross
            sign = 1 if (area > 0) == (number == 0) else -1
            total += sign * area
            sum_x += sign * moment_x
            sum_y += sign * moment_y
    if total == 0:
        return None
    return sum_x / (3.0 * total), sum_y / (3.0 * total)


def group_centroid(db, members):
    region = db.Region()
    for unit in members:
        region += unit.channel
    return centroid(region.merged())


def check_pair(db, layout, units, first, second, failures):
    a = units_of(units, first)
    b = units_of(units, second)
    for device, members in ((first, a), (second, b)):
        if not members:
            failures.append(f"no unit of {device} in {TOP}")
        for unit in members:
            if unit.kind not in RAIL:
                failures.append(f"{unit.ident} is not a transistor unit")
    if not a or not b or any(u.kind not in RAIL for u in a + b):
        return None
    if len(a) != len(b):
        failures.append(f"{first} has {len(a)} units and {second} has {len(b)}")

    ca = group_centroid(db, a)
    cb = group_centroid(db, b)
    offset = math.hypot(ca[0] - cb[0], ca[1] - cb[1]) * layout.dbu * 1000.0
    if offset > CENTROID_LIMIT_NM + 1e-6:
        failures.append(f"centroids of {first} and {second} are {offset:.1f} nm apart, "
                        f"limit {CENTROID_LIMIT_NM:.0f} nm")
    return offset


# The row is every unit level with the pair, in order of x
def row_of(units, first, second):
    members = units_of(units, first) + units_of(units, second)
    if not members:
        return members, []
    bottom = min(u.bbox.bottom for u in members)
    top = max(u.bbox.top for u in members)
    row = [u for u in units.values() if u.bbox.bottom < top and u.bbox.top > bottom]
    row.sort(key=lambda u: (u.bbox.center().x, natural_key(u.ident)))
    return members, row


# The two ends of the row must be dummies and no dummy may stand
# between pair units.
def check_row(units, first, second, dummy, failures):
    members, row = row_of(units, first, second)
    dummies = units_of(units, dummy)
    if not dummies:
        failures.append(f"no dummy {dummy} in {TOP}")
    if not members:
        return "none", "missing"
    order = " ".join(u.ident for u in row)

    is_dummy = [u in dummies for u in row]
    problems = []
    if not is_dummy[0]:
        problems.append("left end")
    if not is_dummy[-1]:
        problems.append("right end")
    inner = [i for i, flag in enumerate(is_dummy) if not flag]
    if inner and any(is_dummy[inner[0]:inner[-1] + 1]):
        problems.append("inside")
    if any(u not in row for u in dummies):
        problems.append("off row")

    if problems:
        failures.append(f"dummy {dummy} does not end the {first}/{second} row "
                        f"({', '.join(problems)}): {order}")
    return order, ", ".join(problems) if problems else "both ends"


# The pair units and their dummies stand in one closed ring.
def check_row_ring(units, first, second, dummy, failures):
    group = [u for device in (first, second, dummy) for u in units_of(units, device)
             if u.kind in RAIL]
    rings = []
    for unit in group:
        ring = getattr(unit, "ring", None)
        if ring is not None and not any(ring is known for known in rings):
            rings.append(ring)
    loose = [u.ident for u in group if getattr(u, "ring", None) is None]
    if not group:
        return "none"
    if len(rings) != 1 or loose:
        outside = f" ({' '.join(loose)} in none)" if loose else ""
        failures.append(f"{first}/{second} units and dummies {dummy} stand in "
                        f"{len(rings)} closed rings, not one{outside}")
    return len(rings)


def gate_centres(unit):
    return sorted(p.bbox().center().x for p in unit.channel.each())


# Gate pitch across each gap of the row, from the centre of a unit's
# last gate to the centre of the next unit's first gate. Every pitch
# from a dummy to a pair unit must equal every pitch between two pair
# units within one grid step.
def check_pitch(layout, units, first, second, dummy, failures):
    members, row = row_of(units, first, second)
    dummies = units_of(units, dummy)
    scale = layout.dbu * 1000.0
    pair_pitches = []
    dummy_pitches = []
    for left, right in zip(row, row[1:]):
        if left.kind not in RAIL or right.kind not in RAIL:
            continue
        pitch = (gate_centres(right)[0] - gate_centres(left)[-1]) * scale
        if left in members and right in members:
            pair_pitches.append(pitch)
        elif left in dummies and right in members:
            dummy_pitches.append((left.ident, pitch))
        elif left in members and right in dummies:
            dummy_pitches.append((right.ident, pitch))
    if not pair_pitches or not dummy_pitches:
        failures.append(f"no pitch of {dummy} against the {first}/{second} units")
        return "none", "none"

    worst, ident = max((abs(pitch - pair), ident)
                       for ident, pitch in dummy_pitches for pair in pair_pitches)
    if worst > PITCH_LIMIT_NM + 1e-6:
        failures.append(f"dummy {ident} stands {worst:.1f} nm off the pitch of the "
                        f"{first}/{second} units, limit {PITCH_LIMIT_NM:.0f} nm")
    low, high = min(pair_pitches), max(pair_pitches)
    pitch = f"{low:.1f}" if high - low < 0.05 else f"{low:.1f} to {high:.1f}"
    return pitch, f"{worst:.1f}"


# ==================================================================
# Main
# ==================================================================

def run(path):
    try:
        import klayout.db as db
    except ImportError as error:
        raise CheckError(f"klayout module missing ({error})")

    layout, top = read_layout(db, path)
    failures = []
    figures = [("gds", os.path.basename(path)), ("top", TOP)]

    units = collect_units(db, layout, top, failures)
    transistors = sorted((u for u in units.values() if u.kind is not None),
                         key=lambda u: natural_key(u.ident))
    figures += [("units", len(units)), ("transistor_units", len(transistors))]
    if not transistors:
        raise CheckError(f"{TOP} holds no transistor unit")

    l2n, layers = extract(db, layout, top)
    flat = {name: flat_region(db, layout, top, name) for name in ("tap", "nsdm", "psdm", "nwell")}
    flat["tap"].merge()
    nets = port_nets(db, layout, top, l2n, layers, failures)

    rings = find_rings(db, flat["tap"])
    open_rings = untied = 0
    for unit in transistors:
        implant, tie, closed = check_ring(db, layout, unit, rings, flat, l2n, layers, nets,
                                          failures)
        open_rings += not closed
        untied += tie != RAIL[unit.kind]
        state = "closed" if closed else "open"
        figures.append((f"ring.{unit.ident}", f"{unit.kind} {implant} {state} {tie}"))
    figures += [("rings_open", open_rings), ("rings_untied", untied)]
    held = sorted((ring for ring in rings if ring.units),
                  key=lambda ring: natural_key(ring.units[0].ident))
    for ring in held:
        figures.append((f"guard.{ring.units[0].ident}", " ".join(u.ident for u in ring.units)))

    for first, second, dummy in GROUPS:
        offset = check_pair(db, layout, units, first, second, failures)
        value = "none" if offset is None else f"{offset:.1f}"
        figures.append((f"centroid_offset_nm.{first}_{second}", value))
    for first, second, dummy in GROUPS:
        order, state = check_row(units, first, second, dummy, failures)
        figures.append((f"row.{first}_{second}", order))
        figures.append((f"dummies.{dummy}", state))
        figures.append((f"row_rings.{first}_{second}",
                        check_row_ring(units, first, second, dummy, failures)))
        pitch, error = check_pitch(layout, units, first, second, dummy, failures)
        figures.append((f"pitch_nm.{first}_{second}", pitch))
        figures.append((f"dummy_pitch_error_nm.{dummy}", error))
    return figures, failures


def main(argv):
    if len(argv) != 2:
        print("usage: check_layout.py GDS", file=sys.stderr)
        return 2
    try:
        figures, failures = run(argv[1])
    except (CheckError, RuntimeError) as error:
        print(f"check_layout: {error}", file=sys.stderr)
        print("result = error")
        return 2

    width = max(len(name) for name, value in figures)
    for name, value in figures:
        print(f"{name:<{width}} = {value}")
    for failure in failures:
        print(f"check_layout: FAIL {failure}", file=sys.stderr)
    print(f"{'failures':<{width}} = {len(failures)}")
    print(f"{'result':<{width}} = {'fail' if failures else 'pass'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
