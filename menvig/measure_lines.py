"""Lines of the drawn array core, measured for the array netlists.

Run as ``python3 -m menvig.measure_lines LAYOUT_DIR OUT.json``. The output is
committed as spice/array_lines.json, the input of spice/array_netlists.py.
"""

import json
import os
import re
import subprocess
import sys
import tempfile
from collections import defaultdict
from pathlib import Path

import klayout.db as db

from menvig.layout_rules import ACTIV, METALS, LayoutError, load

GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = METALS["Metal1"]
VIA1 = (19, 0)
METAL2 = METALS["Metal2"]
VIA2 = (29, 0)
METAL3 = METALS["Metal3"]
LAYERS = {"activ": ACTIV, "gatpoly": GATPOLY, "cont": CONT, "metal1": METAL1,
          "via1": VIA1, "metal2": METAL2, "via2": VIA2, "metal3": METAL3}
LABEL_LAYERS = {(8, 25): "metal1", (10, 25): "metal2", (30, 25): "metal3"}

ROWS = 16
COLUMNS = 16

# Magic's extraction styles for the kit's typical, high and low corners
STYLES = {"typical": "ngspice", "high": "ngspice(hrhc)", "low": "ngspice(lrlc)"}
VARIANTS = {"typical": "", "high": "hrhc", "low": "lrlc"}
EXTRACT_TECH = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"
MAGICRC = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
CONDUCTORS = {"metal1": "(allm1)/metal1", "metal2": "(allm2)/metal2", "metal3": "(allm3)/metal3"}
CUTS = {"cont": "alldiffcont", "pc": "pc", "via1": "via1", "via2": "via2"}


class MeasureError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set")
    return Path(root)


# Sheet and cut resistance

def read_resistance(path):
    """Ohms a square and a cut for each style, from Magic's extraction rules (milliohms there)."""
    if not Path(path).is_file():
        raise MeasureError(f"{path}: no such file")
    text = Path(path).read_text()
    values = {style: {} for style in VARIANTS}
    active = []
    for line in text.splitlines():
        fields = line.split("#")[0].split()
        if not fields:
            continue
        if fields[0] == "variants":
            spec = " ".join(fields[1:])
            if spec == "*":
                active = list(VARIANTS)
            else:
                names = [name.strip("()") for name in spec.split(",")]
                active = [style for style, variant in VARIANTS.items() if variant in names]
        elif fields[0] == "style" or fields[0] == "end":
            active = []
        elif fields[0] in ("resist", "contact") and len(fields) == 3:
            names = CONDUCTORS if fields[0] == "resist" else CUTS
            for key, name in names.items():
                if fields[1] == name:
                    for style in active:
                        values[style][key] = float(fields[2]) / 1000
    for style, found in values.items():
        missing = sorted((set(CONDUCTORS) | set(CUTS)) - set(found))
        if missing:
            raise MeasureError(f"{path}: no {', '.join(missing)} resistance in the {style} style")
    return values


# Geometry

class Layer:
    """A layer's shapes in array coordinates, whole and split by top-level instance."""

    def __init__(self, whole, by_instance):
        self.whole = whole
        self.by_instance = by_instance


class Core:
    def __init__(self, path):
        self.layout, self.top = load(str(path), "sram_array")
        self.dbu = self.layout.dbu
        self.instances = []
        for inst in self.top.each_inst():
            self.instances.append((inst.cell.name, inst.cplx_trans, inst.bbox()))

        cached = {}
        self.layers = {}
        for name, number in LAYERS.items():
            index = self.layout.find_layer(*number)
            if index is None:
                raise MeasureError(f"{path}: no {name} layer")
            by_instance = []
            for cell_name, trans, _ in self.instances:
                key = (cell_name, name)
                if key not in cached:
                    cell = self.layout.cell(cell_name)
                    cached[key] = db.Region(cell.begin_shapes_rec(index))
                by_instance.append(cached[key].transformed(trans))
            own = db.Region(self.top.shapes(index))
            whole = db.Region(self.top.begin_shapes_rec(index))
            self.layers[name] = Layer(whole, by_instance + [own])
        self.merged = {name: layer.whole.merged() for name, layer in self.layers.items()}

        # labels of the top cell and of each instance's own cell
        self.labels = {}
        self.instance_labels = []
        for number, layer in LABEL_LAYERS.items():
            index = self.layout.find_layer(*number)
            if index is None:
                continue
            for shape in self.top.shapes(index).each():
                if shape.is_text():
                    self.labels[shape.text_string] = (layer, db.Point() + shape.text.trans.disp)
        for cell_name, trans, _ in self.instances:
            found = {}
            for number, layer in LABEL_LAYERS.items():
                index = self.layout.find_layer(*number)
                if index is None:
                    continue
                for shape in self.layout.cell(cell_name).shapes(index).each():
                    if shape.is_text():
                        found[shape.text_string] = (layer, trans * (db.Point() + shape.text.trans.disp))
            self.instance_labels.append(found)

        self.cells = self.placed("sram_cell")
        self.footers = self.placed("row_footer")
        if len(self.footers) != ROWS:
            raise MeasureError(f"{path}: {len(self.footers)} footers, not {ROWS}")

    def placed(self, cell_name):
        """Instances of a cell by row and column, rows counted from the port end."""
        chosen = [k for k, (name, _, _) in enumerate(self.instances) if name == cell_name]
        if not chosen:
            raise MeasureError(f"no {cell_name} in the array")
        ys = sorted({self.instances[k][2].center().y for k in chosen})
        xs = sorted({self.instances[k][2].center().x for k in chosen})
        if cell_name == "row_footer":
            return {ys.index(self.instances[k][2].center().y): k for k in chosen}
        if len(ys) != ROWS or len(xs) != COLUMNS:
            raise MeasureError(f"{len(ys)} rows and {len(xs)} columns of {cell_name}, not {ROWS} by {COLUMNS}")
        return {(ys.index(self.instances[k][2].center().y), xs.index(self.instances[k][2].center().x)): k
                for k in chosen}

    def um(self, value):
        return value * self.dbu

    def polygon_at(self, layer, point):
        probe = db.Region(db.Box(point, point).enlarged(1, 1))
        found = self.merged[layer].interacting(probe)
        if found.count() != 1:
            raise MeasureError(f"{found.count()} {layer} shapes at {self.um(point.x):.3f}, {self.um(point.y):.3f} um")
        return found

    def label(self, name):
        if name not in self.labels:
            raise MeasureError(f"no label {name} in the array")
        layer, point = self.labels[name]
        return layer, point, self.polygon_at(layer, point)

    def instance_label(self, instance, name):
        if name not in self.instance_labels[instance]:
            raise MeasureError(f"no label {name} in {self.instances[instance][0]}")
        layer, point = self.instance_labels[instance][name]
        return layer, point, self.polygon_at(layer, point)

    def cuts(self, layer, metal, instance=None):
        """Cuts on a metal shape, of one instance or of all; the cuts never merge."""
        source = self.layers[layer].whole if instance is None else self.layers[layer].by_instance[instance]
        return source.interacting(metal)

    def diffusion_contacts(self, metal, instance, gated=None):
        """Contacts from a metal1 shape down to diffusion: any, on devices, or on the largest device."""
        activ = self.layers["activ"].by_instance[instance].merged()
        if gated is not None:
            devices = activ.interacting(self.layers["gatpoly"].by_instance[instance])
            if gated == "largest":
                devices = db.Region(max(devices.each(), key=lambda p: p.area()))
            activ = devices if gated else activ - devices
        return self.cuts("cont", metal, instance) & activ


def centre(region, axis):
    """Mean centre of the shapes of a region along an axis."""
    polygons = list(region.each())
    if not polygons:
        raise MeasureError("no cut to take a centre of")
    values = [(p.bbox().center().x if axis == "x" else p.bbox().center().y) for p in polygons]
    return sum(values) / len(values)


def squares(metal, axis, start, end):
    """Squares of a Manhattan line between two points along an axis.

    The line's cross-section is constant between vertex coordinates, so the
    integral of length over width is exact in those pieces.
    """
    low, high = sorted((start, end))
    if high - low < 1:
        return 0.0
    box = metal.bbox()
    cuts = {low, high}
    for polygon in metal.each():
        for point in polygon.each_point_hull():
            value = point.x if axis == "x" else point.y
            if low < value < high:
                cuts.add(value)
    edges = sorted(cuts)
    total = 0.0
    for a, b in zip(edges, edges[1:]):
        middle = (a + b) / 2
        if axis == "x":
            probe = db.Box(round(middle), box.bottom - 1, round(middle) + 1, box.top + 1)
        else:
            probe = db.Box(box.left - 1, round(middle), box.right + 1, round(middle) + 1)
        width = (metal & db.Region(probe)).area()
        if width == 0:
            raise MeasureError(f"the line breaks between {a} and {b} along {axis}")
        total += (b - a) / width
    return total


def measure_bitlines(core):
    columns = []
    for c in range(COLUMNS):
        column = {}
        for line in ("BL", "BLB"):
            _, label, metal = core.label(f"{line}{c}")
            taps = []
            for r in range(ROWS):
                instance = core.cells[(r, c)]
                via2 = core.cuts("via2", metal, instance)
                if via2.is_empty():
                    raise MeasureError(f"{line}{c} has no tap in row {r}")
                jog = core.merged["metal2"].interacting(via2)
                via1 = core.cuts("via1", jog, instance)
                pad = core.merged["metal1"].interacting(via1)
                contacts = core.diffusion_contacts(pad, instance)
                if via1.is_empty() or contacts.is_empty():
                    raise MeasureError(f"{line}{c} row {r}: the tap reaches no diffusion")
                taps.append({"y": centre(via2, "y"),
                             "via2": via2.count(), "via1": via1.count(), "cont": contacts.count(),
                             "metal2": squares(jog, "x", centre(via1, "x"), centre(via2, "x"))})
            nodes = [label.y] + [tap["y"] for tap in taps]
            column[line] = {"segments": [squares(metal, "y", a, b) for a, b in zip(nodes, nodes[1:])],
                            "taps": taps}
        columns.append(column)
    return columns


def measure_word_line(core, r):
    _, label, entry = core.label(f"WL{r}")
    via2 = core.cuts("via2", entry)
    pad = core.merged["metal2"].interacting(via2)
    via1 = core.cuts("via1", pad)
    line = core.merged["metal1"].interacting(via1)
    if via2.is_empty() or via1.is_empty() or line.count() != 1:
        raise MeasureError(f"WL{r}: no via stack from the entry to the word line")
    nodes = [centre(via1, "x")]
    for c in range(COLUMNS):
        contacts = core.cuts("cont", line, core.cells[(r, c)]) & core.layers["gatpoly"].by_instance[core.cells[(r, c)]]
        if contacts.is_empty():
            raise MeasureError(f"WL{r} reaches no gate in column {c}")
        nodes.append(centre(contacts, "x"))
    return {"entry": {"metal3": squares(entry, "x", label.x, centre(via2, "x")),
                      "via2": via2.count(),
                      "metal2": squares(pad, "x", centre(via2, "x"), centre(via1, "x")),
                      "via1": via1.count()},
            "cells": [squares(line, "x", a, b) for a, b in zip(nodes, nodes[1:])]}


def measure_select_line(core, r):
    _, label, entry = core.label(f"SL{r}")
    footer = core.footers[r]
    via2 = core.cuts("via2", entry, footer)
    pad = core.merged["metal2"].interacting(via2)
    via1 = core.cuts("via1", pad, footer)
    strap = core.merged["metal1"].interacting(via1)
    contacts = core.cuts("cont", strap, footer) & core.layers["gatpoly"].by_instance[footer]
    if via2.is_empty() or via1.is_empty() or contacts.is_empty():
        raise MeasureError(f"SL{r}: no path from the label to the footer gate")
    return {"metal3": squares(entry, "x", label.x, centre(via2, "x")),
            "via2": via2.count(), "via1": via1.count(),
            "metal1": squares(strap, "x", centre(via1, "x"), centre(contacts, "x")),
            "pc": contacts.count()}


def measure_source_line(core, r):
    footer = core.footers[r]
    _, _, line = core.instance_label(footer, "SRC")

    # footer drains: each metal1 column carries its contacts and vias
    drains = []
    drain_vias = core.cuts("via1", line, footer)
    for column in core.merged["metal1"].interacting(drain_vias).each():
        column = db.Region(column)
        vias = drain_vias.interacting(column)
        contacts = core.diffusion_contacts(column, footer, gated="largest")
        if contacts.is_empty():
            continue
        drains.append({"cont": contacts.count(), "via1": vias.count()})
    if not drains:
        raise MeasureError(f"row {r}: the footer has no drain under the source line")

    nodes = [centre(drain_vias, "x")]
    taps = []
    for c in range(COLUMNS):
        instance = core.cells[(r, c)]
        vias = core.cuts("via1", line, instance)
        bar = core.merged["metal1"].interacting(vias)
        contacts = core.diffusion_contacts(bar, instance, gated=True)
        if vias.is_empty() or contacts.is_empty():
            raise MeasureError(f"row {r} column {c}: the source line reaches no pull-down")
        middle = core.instances[instance][2].center().x
        left = sum(1 for p in contacts.each() if p.bbox().center().x < middle)
        right = contacts.count() - left
        if min(left, right) == 0:
            raise MeasureError(f"row {r} column {c}: a pull-down source has no contact")
        taps.append({"cont": min(left, right), "via1": vias.count()})
        nodes.append(centre(vias, "x"))
    return {"footer": drains,
            "cells": [squares(line, "x", a, b) for a, b in zip(nodes, nodes[1:])],
            "taps": taps}


def rail_groups(cuts, pitch):
    """Cuts grouped by their height, one group a rail."""
    groups = []
    for polygon in sorted(cuts.each(), key=lambda p: p.bbox().center().y):
        y = polygon.bbox().center().y
        if groups and y - groups[-1][-1] < pitch / 2:
            groups[-1].append(y)
        else:
            groups.append([y])
    return [(sum(g) / len(g), len(g)) for g in groups]


def measure_ground(core, pitch):
    _, _, spine = core.label("VSS")
    if spine.count() != 1:
        raise MeasureError("the VSS label is not on one spine")
    rails = rail_groups(core.cuts("via1", spine), pitch)
    if not rails:
        raise MeasureError("no via from the VSS spine to a rail")
    spine_x = centre(core.cuts("via1", spine), "x")

    rows = []
    for r in range(ROWS):
        footer = core.footers[r]
        _, point, rail = core.instance_label(footer, "VSS")
        nearest = min(range(len(rails)), key=lambda k: abs(rails[k][0] - point.y))
        sources = core.diffusion_contacts(rail, footer, gated="largest")
        if sources.is_empty():
            raise MeasureError(f"row {r}: the footer's source has no contact")
        cell_nodes = []
        for c in range(COLUMNS):
            box = core.instances[core.cells[(r, c)]][2]
            if rail.interacting(db.Region(box)).is_empty():
                raise MeasureError(f"row {r} column {c}: no VSS rail")
            cell_nodes.append(box.center().x)
        nodes = [spine_x] + cell_nodes
        rows.append({"rail": nearest, "spine_via1": rails[nearest][1], "cont": sources.count(),
                     "footer_metal1": squares(rail, "x", spine_x, centre(sources, "x")),
                     "cells": [squares(rail, "x", a, b) for a, b in zip(nodes, nodes[1:])]})

    used = sorted({row["rail"] for row in rows})
    points = [spine.bbox().bottom] + [rails[k][0] for k in used]
    return rows, {"rails": used, "segments": [squares(spine, "y", a, b) for a, b in zip(points, points[1:])]}


def worst(values):
    """The largest of per-row figures, key by key, for a netlist that has one row."""
    first = values[0]
    if isinstance(first, dict):
        return {key: worst([v[key] for v in values]) for key in first}
    if isinstance(first, list):
        if any(len(v) != len(first) for v in values):
            raise MeasureError("rows differ in their number of pieces")
        return [worst([v[k] for v in values]) for k in range(len(first))]
    if isinstance(first, int):
        # fewer cuts are the worse
        return min(values)
    return max(values)


def measure_geometry(path):
    core = Core(path)
    ys = sorted({core.instances[k][2].center().y for k in core.cells.values()})
    xs = sorted({core.instances[k][2].center().x for k in core.cells.values()})
    # a flipped row moves its cells' centres, so rows two apart give the pitch
    pairs = (len(ys) - 1) // 2 * 2
    pitch_y = (ys[pairs] - ys[0]) / pairs
    pitch_x = (xs[-1] - xs[0]) / (len(xs) - 1)

    bitlines = measure_bitlines(core)
    ground_rows, spine = measure_ground(core, pitch_y)
    rows = [{"word_line": measure_word_line(core, r),
             "select_line": measure_select_line(core, r),
             "source_line": measure_source_line(core, r),
             "ground": {key: value for key, value in ground_rows[r].items() if key != "rail"}}
            for r in range(ROWS)]
    row = worst(rows)
    row["source_line"]["tap"] = worst(row["source_line"].pop("taps"))

    tap = worst([t for column in bitlines for line in column.values() for t in line["taps"]])
    tap.pop("y")
    segments = worst([line["segments"] for column in bitlines for line in column.values()])
    return {"pitch_um": {"row": round(core.um(pitch_x), 4), "column": round(core.um(pitch_y), 4)},
            "row": row,
            "bitline": {"segments": segments, "tap": tap},
            "spine": {"rows": [spine["rails"].index(g["rail"]) for g in ground_rows],
                      "segments": spine["segments"]}}


# Capacitance

MAGIC_SCRIPT = """\
if {[catch {
%s
} message]} {
    puts stderr "measure_lines: $message"
    exit 1
}
exit 0
"""

MAGIC_STEP = """\
gds read {gds}
load {cell}
select top cell
flatten {flat}
load {flat}
select top cell
extract style {style}
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {flat}.spice
"""


def extract(layout_dir, work):
    """Flat capacitance of the cell and footer (typical) and of the array in every style."""
    runs = [("sram_cell", "typical"), ("row_footer", "typical")]
    runs += [("sram_array", style) for style in STYLES]
    steps = []
    for cell, style in runs:
        gds = Path(layout_dir).resolve() / f"{cell}.gds"
        if not gds.is_file():
            raise MeasureError(f"{gds}: no such file")
        steps.append(MAGIC_STEP.format(gds=gds, cell=cell, flat=f"{cell}_{style}", style=STYLES[style]))
    script = Path(work) / "extract.tcl"
    script.write_text(MAGIC_SCRIPT % "".join(steps))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(pdk_root() / MAGICRC), str(script)]
    try:
        result = subprocess.run(command, cwd=work, stdin=subprocess.DEVNULL, capture_output=True,
                                text=True, timeout=300)
    except FileNotFoundError:
        raise MeasureError("magic is not on PATH") from None
    if result.returncode != 0:
        raise MeasureError(f"magic failed: {result.stderr.strip()[-400:]}")
    netlists = {}
    for cell, style in runs:
        path = Path(work) / f"{cell}_{style}.spice"
        if not path.is_file():
            raise MeasureError(f"magic wrote no {path.name}")
        netlists[(cell, style)] = parse_netlist(path.read_text(), path.name)
    return netlists


UNITS = {"": 1e15, "a": 1e-3, "f": 1.0, "p": 1e3}


def parse_netlist(text, name):
    """Capacitance between net pairs (fF) and devices (terminals) of a flat netlist."""
    pairs = defaultdict(float)
    devices = []
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((number, line))
    for number, line in joined:
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        if fields[0][0] in "Cc":
            match = re.fullmatch(r"(-?[0-9.]+(?:[eE][-+]?[0-9]+)?)([apf]?)", fields[3]) if len(fields) == 4 else None
            if match is None:
                raise MeasureError(f"{name}:{number}: cannot read {line!r}")
            value = float(match.group(1)) * UNITS[match.group(2)]
            pairs[tuple(sorted(fields[1:3]))] += value
        elif fields[0][0] in "Xx":
            devices.append(fields[1:5])
        else:
            raise MeasureError(f"{name}:{number}: cannot read {line!r}")
    return {"pairs": dict(pairs), "devices": devices}


def total(netlist, net):
    value = sum(v for pair, v in netlist["pairs"].items() if net in pair and pair[0] != pair[1])
    if value == 0:
        raise MeasureError(f"no capacitance on {net}")
    return value


def pair(netlist, a, b):
    return netlist["pairs"].get(tuple(sorted((a, b))), 0.0)


def source_net(netlist, r):
    """The row's source line: the drain of the footer that SL gates."""
    nets = {terminal for d, g, s, _ in netlist["devices"] if g == f"SL{r}"
            for terminal in (d, s) if terminal != "VSS"}
    if len(nets) != 1:
        raise MeasureError(f"SL{r} gates {len(nets)} nets, not one source line")
    return nets.pop()


def measure_capacitance(netlists):
    cell = netlists[("sram_cell", "typical")]
    footer = netlists[("row_footer", "typical")]
    result = {}
    for style in STYLES:
        array = netlists[("sram_array", style)]
        inner = [pair(array, f"BL{c}", f"BLB{c}") - ROWS * pair(cell, "BL", "BLB") for c in range(COLUMNS)]
        neighbour = [pair(array, f"BLB{c}", f"BL{c + 1}") for c in range(COLUMNS - 1)]
        ground = {"BL": [], "BLB": []}
        for c in range(COLUMNS):
            left = neighbour[c - 1] if c > 0 else 0.0
            right = neighbour[c] if c < COLUMNS - 1 else 0.0
            ground["BL"].append(total(array, f"BL{c}") - ROWS * total(cell, "BL") - inner[c] - left)
            ground["BLB"].append(total(array, f"BLB{c}") - ROWS * total(cell, "BLB") - inner[c] - right)
        word = [total(array, f"WL{r}") - COLUMNS * total(cell, "WL") for r in range(ROWS)]
        select = [total(array, f"SL{r}") - total(footer, "SL") for r in range(ROWS)]
        source = [total(array, source_net(array, r)) - COLUMNS * total(cell, "SRC") - total(footer, "SRC")
                  for r in range(ROWS)]
        result[style] = {"word_line": max(word), "select_line": max(select), "source_line": max(source),
                         "bitline_ground": ground["BL"], "bitline_bar_ground": ground["BLB"],
                         "bitline_pair": inner, "neighbour": neighbour}
    return result


def rounded(value, digits):
    if isinstance(value, dict):
        return {key: rounded(v, digits) for key, v in value.items()}
    if isinstance(value, list):
        return [rounded(v, digits) for v in value]
    if isinstance(value, float):
        return round(value, digits) + 0.0
    return value


def measure(layout_dir):
    geometry = measure_geometry(Path(layout_dir) / "sram_array.gds")
    with tempfile.TemporaryDirectory(prefix="measure_lines.") as work:
        capacitance = measure_capacitance(extract(layout_dir, work))
    return {
        "about": "Generated by menvig/measure_lines.py from the drawn core; edit the drawing, not this file",
        "resistance_ohm": read_resistance(pdk_root() / EXTRACT_TECH),
        **rounded(geometry, 4),
        "capacitance_ff": rounded(capacitance, 5),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m menvig.measure_lines LAYOUT_DIR OUT.json", file=sys.stderr)
        return 2
    try:
        lines = measure(argv[0])
    except (MeasureError, LayoutError) as error:
        print(f"measure_lines: {error}", file=sys.stderr)
        return 1
    Path(argv[1]).write_text(json.dumps(lines, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
