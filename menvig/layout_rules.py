"""Latch-up tie reach (LU.b) and wide-line spacing, measured on a drawn GDS."""

import argparse
import math
import os
import sys

import klayout.db as db

# GDS layers of the PDK
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
INDUCTOR = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

GDS_HEADER = b"\x00\x06\x00\x02"
TIE_REACH_UM = 20.0
STEP_UM = 0.01
DISK_POINTS = 128

METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Rule, layer, width above, parallel run above, least space (um)
WIDE_RULES = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60),
]
for number in range(2, 6):
    WIDE_RULES += [
        (f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
        (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.60),
    ]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))


class LayoutError(Exception):
    pass


def load(path, top_name=None):
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")

    # KLayout reads several formats, so check for the GDS header record first
    with open(path, "rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise LayoutError(f"{path}: not a GDS file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read: {error}") from None

    if top_name is not None:
        cell = layout.cell(top_name)
        if cell is None:
            raise LayoutError(f"{path}: no cell named {top_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise LayoutError(f"{path}: no cells")
        if len(tops) > 1:
            names = ", ".join(sorted(top.name for top in tops))
            raise LayoutError(f"{path}: several top cells ({names}), name one")
        cell = tops[0]

    if cell.bbox().empty():
        raise LayoutError(f"{path}: cell {cell.name} holds no shapes")
    return layout, cell


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disk(radius):
    """Polygon with its corners on the circle, so it lies inside it.

    With 128 corners its flats fall short of the radius by 0.03 %, which is
    under 0.01 um up to 30 um.
    """
    points = []
    for k in range(DISK_POINTS):
        angle = 2 * math.pi * k / DISK_POINTS
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def within(nplus, ties, radius):
    return (nplus - ties.minkowski_sum(disk(radius))).is_empty()


def tie_reach(layout, cell):
    """Count N+ areas that reach beyond LU.b's distance, and find the farthest N+ point."""
    dbu = layout.dbu

    def layer(number):
        return flat(layout, cell, number)

    # LU.b derivations
    digisub = layer(DIGISUB)
    pwell = db.Region(cell.bbox()) - layer(PWELL_BLOCK) - layer(NWELL) - (digisub - digisub.sized(-1))
    activ = layer(ACTIV)
    psd = layer(PSD)
    nplus = ((activ - (psd + layer(NSD_BLOCK))) & pwell).merged()
    ties = (activ & psd & pwell).merged()

    if nplus.is_empty():
        return {"lub_violations": 0}, ["no N+ area outside a well"]
    if ties.is_empty():
        return {"lub_violations": nplus.count()}, ["no substrate tie"]

    # Every point of an area must lie within reach, not merely some point of it
    reach = round(TIE_REACH_UM / dbu)
    beyond = nplus - ties.minkowski_sum(disk(reach))
    figures = {"lub_violations": nplus.overlapping(beyond).count()}

    # The farthest point is found by bisection on the tie region grown by a
    # disk, in steps of 0.01 um. Every N+ point lies within the diagonal of the
    # joint bounding box, and the margin covers the disk's flats.
    step = round(STEP_UM / dbu)
    box = nplus.bbox() + ties.bbox()
    low = 0
    high = math.ceil((math.hypot(box.width(), box.height()) + 1 / dbu) / step)
    if beyond.is_empty():
        high = math.ceil(reach / step)
    while high - low > 1:
        middle = (low + high) // 2
        if within(nplus, ties, middle * step):
            high = middle
        else:
            low = middle
    figures["lub_worst_um"] = f"{high * step * dbu:.2f}"
    return figures, []


def wide_spacing(layout, cell):
    """Count spaces beside wide lines that break their rule, and find the tightest."""
    dbu = layout.dbu
    inductor = flat(layout, cell, INDUCTOR)
    markers = {}
    worst = None
    tightest = None
    wide_found = False

    for rule, name, width, run, space in WIDE_RULES:
        metal = flat(layout, cell, METALS[name])
        if metal.is_empty():
            continue

        # Wide parts survive shrinking by half the width and growing back.
        # TM2.bR exempts inductor turns from being the wide line.
        lines = metal - inductor if rule == "TM2.bR" else metal
        half = round(width / 2 / dbu)
        wide = lines.sized(-half).sized(half)
        if wide.is_empty():
            continue
        wide_found = True

        # Search twice the largest rule of the layer so that a clean space is still seen.
        # Shielding is off because a wide line's own edge on the metal layer would
        # otherwise hide it, and two wide lines facing each other would never be checked.
        reach = 2 * max(limit for _, other, _, _, limit in WIDE_RULES if other == name)
        pairs = metal.separation_check(
            wide, round(reach / dbu), False, db.Metrics.Euclidian, None, round(run / dbu) + 1, None, False
        )
        failing = pairs.with_distance(0, round(space / dbu), False)
        markers.setdefault(name, db.Region()).insert(failing.polygons())

        for pair in pairs.each():
            distance = pair.distance() * dbu
            margin = distance - space
            if worst is None or distance < worst:
                worst = distance
            if tightest is None or margin < tightest[0]:
                tightest = (margin, rule, pair.bbox().center().to_dtype(dbu))

    figures = {"wide_space_violations": sum(region.merged().count() for region in markers.values())}
    if not wide_found:
        return figures, ["no wide metal"]
    if worst is None:
        return figures, ["no space beside a wide line within twice its rule"]

    margin, rule, point = tightest
    figures["wide_space_worst_um"] = f"{worst:.3f}"
    figures["wide_space_margin_um"] = f"{margin:.3f}"
    return figures, [f"least margin under {rule} at ({point.x:.3f}, {point.y:.3f})"]


def subcircuit_ports(path, name):
    """Ports of .subckt NAME in a SPICE file, continuation lines included."""
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such netlist")
    lines = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line.strip())
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            return [field for field in fields[2:] if "=" not in field]
    raise LayoutError(f"{path}: no .subckt {name}")


def labels(layout, cell):
    texts = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                texts.add(shape.text_string)
    return texts


# The GDS measured must be the layout of the circuit that the benches
# simulate, so every port of its extracted subcircuit must be a label in the
# top cell.
def check_ports(layout, cell, netlist):
    ports = subcircuit_ports(netlist, cell.name)
    missing = sorted(set(ports) - labels(layout, cell))
    if missing:
        raise LayoutError(f"ports of {cell.name} in {netlist} with no label in the GDS: {' '.join(missing)}")
    return len(ports)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m menvig.layout_rules", description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?")
    parser.add_argument("--netlist", help="SPICE file whose subcircuit of the top cell must match the labels")
    options = parser.parse_args(argv)

    try:
        layout, cell = load(options.gds, options.top)
        if options.netlist:
            print(f"ports_labelled = {check_ports(layout, cell, options.netlist)}")
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    for measure in (tie_reach, wide_spacing):
        figures, notes = measure(layout, cell)
        for name, value in figures.items():
            print(f"{name} = {value}")
        for note in notes:
            print(f"note: {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
