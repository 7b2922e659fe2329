#!/usr/bin/env python3
# ------------------------------------------------------------------
# make_case.py   faulty copies of kiln_opamp.gds for layout tests
# ------------------------------------------------------------------

import random
import sys

import klayout.db as db

TOP          = "kiln_opamp"
ID_PROPERTY  = 61
DIFF         = (65, 20)
TAP          = (65, 44)
VIA1         = (68, 44)
MET3         = (70, 20)
IMPLANTS     = ((93, 44), (94, 20))
LABEL_LAYERS = ((67, 5), (68, 5), (69, 5), (70, 5), (71, 5), (72, 5))

class CaseError(Exception):
    pass


def microns(layout, value):
    return int(round(float(value) / layout.dbu))


def find(top, ident):
    for inst in top.each_inst():
        if inst.property(ID_PROPERTY) == ident:
            return inst
    raise CaseError(f"no instance {ident}")


def own_region(layout, inst, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(layout.begin_shapes(inst.cell_index, index)).transformed(inst.cplx_trans)


# ==================================================================
# Faults
# ==================================================================

# Units of one size share a cell, so a unit gets a copy of its own
# before its ring is spoilt.
def own_cell(top, ident):
    inst = find(top, ident)
    copy = inst.cell.dup()
    inst.cell_index = copy.cell_index()
    return copy


def has_own_ring(layout, top, ident):
    return not own_region(layout, find(top, ident), TAP).is_empty()


# The closed top-cell tap ring round a unit drawn without its own
def shared_ring(layout, top, ident):
    diff = own_region(layout, find(top, ident), DIFF)
    tap = db.Region(top.shapes(layout.find_layer(*TAP))).merged()
    for polygon in tap.each():
        for h in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(h))))
            if (diff - hole).is_empty():
                return db.Region(polygon)
    raise CaseError(f"no ring round {ident}")


# the ring in top-cell coordinates, whichever cell holds it
def ring_region(layout, top, ident):
    if has_own_ring(layout, top, ident):
        return own_region(layout, find(top, ident), TAP)
    return shared_ring(layout, top, ident)


def replace_tap(layout, cell, region):
    shapes = cell.shapes(layout.find_layer(*TAP))
    shapes.clear()
    shapes.insert(region)


def gap(layout, top, ident):
    if has_own_ring(layout, top, ident):
        cell = own_cell(top, ident)
        ring = db.Region(cell.shapes(layout.find_layer(*TAP)))
        box = ring.bbox()
    else:
        cell = top
        ring = db.Region(top.shapes(layout.find_layer(*TAP)))
        box = shared_ring(layout, top, ident).bbox()
    middle = box.center().x
    cut = db.Box(middle - microns(layout, 0.2), box.top - microns(layout, 0.4),
                 middle + microns(layout, 0.2), box.top + microns(layout, 0.1))
    replace_tap(layout, cell, ring - db.Region(cut))


def strip_ring(layout, top, ident):
    if has_own_ring(layout, top, ident):
        own_cell(top, ident).shapes(layout.find_layer(*TAP)).clear()
        return
    ring = shared_ring(layout, top, ident)
    tap = db.Region(top.shapes(layout.find_layer(*TAP)))
    replace_tap(layout, top, tap.not_interacting(ring))


# via1 that ties the ring's metal1 columns to the hook-up wiring
def untie(layout, top, ident):
    near = ring_region(layout, top, ident).sized(microns(layout, 0.1))
    vias = top.shapes(layout.find_layer(*VIA1))
    doomed = [s for s in vias.each() if not db.Region(s.polygon).inside(near).is_empty()]
    if not doomed:
        raise CaseError(f"no via1 ties the ring of {ident}")
    for shape in doomed:
        vias.erase(shape)


# Implant over the ring but clear of the device, so the device keeps
# its own
def implant(layout, top, ident):
    if has_own_ring(layout, top, ident):
        cell = own_cell(top, ident)
        tap = db.Region(cell.shapes(layout.find_layer(*TAP)))
    else:
        cell = top
        tap = shared_ring(layout, top, ident)
    device = db.Region(cell.shapes(layout.find_layer(*DIFF)))
    removed = 0
    for layer in IMPLANTS:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        shapes = cell.shapes(index)
        for shape in list(shapes.each()):
            region = db.Region(shape.polygon)
            if region.interacting(tap).is_empty() or not region.interacting(device).is_empty():
                continue
            shapes.erase(shape)
            removed += 1
    if not removed:
        raise CaseError(f"no implant on the ring of {ident}")


# a closed tap ring of its own round one unit of a shared ring
def split_ring(layout, top, ident):
    if has_own_ring(layout, top, ident):
        raise CaseError(f"{ident} has a ring of its own")
    box = own_region(layout, find(top, ident), DIFF).bbox()
    inner = db.Region(box.enlarged(microns(layout, 0.05), microns(layout, 0.05)))
    ring = inner.sized(microns(layout, 0.1)) - inner
    top.shapes(layout.layer(*TAP)).insert(ring)


def shift(layout, top, dx, dy, *idents):
    move = db.Trans(db.Vector(microns(layout, dx), microns(layout, dy)))
    for ident in idents:
        find(top, ident).transform(move)


# the second element lands clear of the layout, above it
def array(layout, top, ident):
    inst = find(top, ident)
    pitch = db.Vector(0, top.bbox().height() * 2)
    inst.cell_inst = db.CellInstArray(inst.cell_index, inst.trans, pitch, db.Vector(0, 0), 2, 1)


def rename(layout, top, ident, name):
    find(top, ident).set_property(ID_PROPERTY, name)


def drop(layout, top, ident):
    find(top, ident).delete()


def swap(layout, top, first, second):
    a = find(top, first)
    b = find(top, second)
    a_trans, b_trans = a.trans, b.trans
    a.trans = b_trans
    b.trans = a_trans


def strip(layout, top, *idents):
    for inst in top.each_inst():
        if not idents or inst.property(ID_PROPERTY) in idents:
            inst.delete_property(ID_PROPERTY)


def rename_top(layout, top, name):
    top.name = name


def swap_labels(layout, top, first, second):
    swapped = 0
    for layer in LABEL_LAYERS:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text_string in (first, second):
                shape.text_string = second if shape.text_string == first else first
                swapped += 1
    if swapped < 2:
        raise CaseError(f"labels {first} and {second} not found")


# ==================================================================
# Port labels
# ==================================================================

def labels(layout, top, name):
    found = []
    for layer in LABEL_LAYERS:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        found += [s for s in top.shapes(index).each() if s.is_text() and s.text_string == name]
    if not found:
        raise CaseError(f"no label {name}")
    return found


def drop_label(layout, top, name):
    for shape in labels(layout, top, name):
        shape.delete()


def move_label(layout, top, name, dx, dy):
    move = db.Trans(db.Vector(microns(layout, dx), microns(layout, dy)))
    for shape in labels(layout, top, name):
        shape.transform(move)


# a second label of name where the label of onto sits
def copy_label(layout, top, name, onto):
    for shape in labels(layout, top, onto):
        text = shape.text.dup()
        text.string = name
        shape.shapes().insert(text)


# metal3 from the label of first to the label of second
def bridge(layout, top, first, second):
    a = labels(layout, top, first)[0].text_pos
    b = labels(layout, top, second)[0].text_pos
    half = microns(layout, 0.1)
    box = db.Box(min(a.x, b.x) - half, min(a.y, b.y) - half,
                 max(a.x, b.x) + half, max(a.y, b.y) + half)
    top.shapes(layout.layer(*MET3)).insert(box)


EDITS = {
    "copy": lambda layout, top: None,
    "gap": gap,
    "strip-ring": strip_ring,
    "split-ring": split_ring,
    "untie": untie,
    "shift": shift,
    "implant": implant,
    "array": array,
    "rename": rename,
    "drop": drop,
    "swap": swap,
    "strip": strip,
    "rename-top": rename_top,
    "swap-labels": swap_labels,
    "drop-label": drop_label,
    "move-label": move_label,
    "copy-label": copy_label,
    "bridge": bridge,
}


# ==================================================================
# Main
# ==================================================================

def main(argv):
    if len(argv) < 4:
        print("usage: make_case.py SOURCE OUTPUT CASE [ARG ...]", file=sys.stderr)
        return 2
    source, output, case, args = argv[1], argv[2], argv[3], argv[4:]
    try:
        if case == "garble":
            size, seed = int(args[0]), int(args[1])
            with open(output, "wb") as stream:
                stream.write(random.Random(seed).randbytes(size))
            return 0
        if case == "truncate":
            with open(source, "rb") as stream:
                data = stream.read()
            with open(output, "wb") as stream:
                stream.write(data[:len(data) // 2])
            return 0
        if case not in EDITS:
            raise CaseError(f"unknown case {case}")

        layout = db.Layout()
        layout.read(source)
        top = layout.cell(TOP)
        if top is None:
            raise CaseError(f"{source} has no cell {TOP}")
        EDITS[case](layout, top, *args)
        layout.write(output)
    except (CaseError, RuntimeError, TypeError, IndexError, ValueError) as error:
        print(f"make_case: {case}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
