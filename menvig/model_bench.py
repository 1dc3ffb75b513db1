"""Model bench: block runs at one corner, the real-number model built from them, and its figures against the whole macro's."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from menvig.butterfly import CurveError, cell_margin

ROOT = Path(__file__).resolve().parent.parent
SUPPLIES = (1.08, 1.20, 1.32)
TEMPS = (-40, 0, 25, 55, 85, 125)
ROWS = 16
COLUMNS = 16
GRID_FIGURES = ("row_na", "footer_na", "decoder_na", "column_na", "buffer_na", "src_mv")
HOLD_CELLS = 16

# The sequencer's outputs leave it one clock-to-output after the edge, the
# slow fall of the kit's sg13g2_dfrbp_1 (sg13g2_stdcell_slow_1p08V_125C.lib),
# and model_read starts its ramps at 1 ns.
CLOCK_TO_Q_NS = 0.398282
RAMP_START_NS = 1.0
PHASE_NS = 1.25
EDGE_NAMES = ("sel_pin", "sel_inner", "wl_pin", "wl_inner", "wl_near", "wl_far", "src_low",
              "split", "sae_pin", "sae_inner", "sae_far", "latch", "data", "q_end", "supply")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    """A run that failed or an output that can't be read."""


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{what}: not finite: {text!r}")
    return value


# parsing

def parse_grid(log):
    """The 'grid S T SUPPLY TEMP name value ...' lines of model_blocks, as {(s, t): {name: value}}."""
    grid = {}
    for line in log.splitlines():
        if not line.startswith("grid ") or line.strip() == "grid done":
            continue
        fields = line.split()
        if len(fields) != 5 + 2 * len(GRID_FIGURES):
            raise BenchError(f"model_blocks: garbled line: {line!r}")
        s, t = int(fields[1]), int(fields[2])
        if not (0 <= s < len(SUPPLIES) and 0 <= t < len(TEMPS)) or (s, t) in grid:
            raise BenchError(f"model_blocks: unexpected grid point in {line!r}")
        if abs(number(fields[3], "supply") - SUPPLIES[s]) > 1e-6 or number(fields[4], "temp") != TEMPS[t]:
            raise BenchError(f"model_blocks: grid point {s} {t} is not at its supply and temperature")
        values = dict(zip(fields[5::2], fields[6::2]))
        if set(values) != set(GRID_FIGURES):
            raise BenchError(f"model_blocks: wrong figures in {line!r}")
        grid[(s, t)] = {name: number(text, name) for name, text in values.items()}
    if len(grid) != len(SUPPLIES) * len(TEMPS):
        raise BenchError(f"model_blocks: {len(grid)} grid points, {len(SUPPLIES) * len(TEMPS)} expected")
    if "grid done" not in log:
        raise BenchError("model_blocks: no end of the grid")
    for (s, t), values in grid.items():
        for name in ("row_na", "decoder_na", "column_na", "buffer_na", "src_mv"):
            if values[name] <= 0:
                raise BenchError(f"model_blocks: {name} at {SUPPLIES[s]} V, {TEMPS[t]} C is {values[name]}")
    return grid


def parse_edges(log):
    """The 'edges name value ...' line of model_read, times in seconds."""
    lines = [line for line in log.splitlines() if line.startswith("edges ")]
    if len(lines) != 1:
        raise BenchError(f"model_read: {len(lines)} edge lines, 1 expected")
    fields = lines[0].split()[1:]
    if len(fields) != 2 * len(EDGE_NAMES) or tuple(fields[0::2]) != EDGE_NAMES:
        raise BenchError(f"model_read: garbled edges: {lines[0]!r}")
    return {name: number(text, name) for name, text in zip(fields[0::2], fields[1::2])}


def read_delays(edges):
    """Block delays of the read path in ns, each from the block's input edge to its output."""
    ns = {name: value * 1e9 for name, value in edges.items() if name not in ("q_end", "supply")}
    sel_start = RAMP_START_NS
    wl_start = RAMP_START_NS + PHASE_NS
    sae_start = RAMP_START_NS + 2 * PHASE_NS
    order = [("sel_pin", sel_start), ("wl_pin", wl_start), ("sae_pin", sae_start),
             ("sel_inner", ns["sel_pin"]), ("wl_inner", ns["wl_pin"]), ("wl_near", ns["wl_inner"]),
             ("wl_far", ns["wl_near"]), ("split", ns["wl_far"]), ("sae_inner", ns["sae_pin"]),
             ("sae_far", ns["sae_inner"]), ("latch", ns["sae_far"]), ("data", ns["latch"]),
             ("src_low", sel_start)]
    for name, after in order:
        if not ns[name] > after:
            raise BenchError(f"model_read: {name} at {ns[name]:.4f} ns is not after {after:.4f} ns")
    if edges["q_end"] > 0.1 * edges["supply"]:
        raise BenchError(f"model_read: q ends at {edges['q_end']:.3f} V, the far cell's 0 was not read")
    return {
        "wl_ns": ns["wl_far"] - wl_start,
        "src_ns": ns["src_low"] - sel_start,
        "split_ns": ns["split"] - ns["wl_far"],
        "sae_ns": ns["sae_far"] - sae_start,
        "sense_ns": ns["data"] - ns["sae_far"],
        "driver_wl_ns": ns["wl_pin"] - wl_start,
        "buffer_wl_ns": ns["wl_inner"] - ns["wl_pin"],
        "decoder_wl_ns": ns["wl_near"] - ns["wl_inner"],
        "wire_wl_ns": ns["wl_far"] - ns["wl_near"],
        "driver_sae_ns": ns["sae_pin"] - sae_start,
        "buffer_sae_ns": ns["sae_inner"] - ns["sae_pin"],
        "ladder_sae_ns": ns["sae_far"] - ns["sae_inner"],
        "sense_latch_ns": ns["latch"] - ns["sae_far"],
        "output_wire_ns": ns["data"] - ns["latch"],
        "split_before_sae_ns": ns["sae_far"] - ns["split"],
        "slice_access_ns": ns["data"] - (RAMP_START_NS - CLOCK_TO_Q_NS),
    }


def parse_print(log, name):
    """One 'name = value' line as ngspice's print writes it."""
    values = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", log, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines of {name}, 1 expected")
    return number(values[0], name)


def parse_model(log):
    """The corner bench's lines: read word, access, idle, hold and the idle curve."""
    single = {}
    curve = []
    for line in log.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] in ("read_word", "expected_word") and len(fields) == 2:
            single[fields[0]] = fields[1]
        elif fields[0] in ("model_access_ns", "model_idle_ua", "model_hold_mv") and len(fields) == 2:
            single[fields[0]] = number(fields[1], fields[0])
        elif fields[0] == "idle_curve" and len(fields) == 3:
            curve.append((number(fields[1], "temperature"), number(fields[2], "idle current")))
    missing = {"read_word", "expected_word", "model_access_ns", "model_idle_ua", "model_hold_mv"} - set(single)
    if missing:
        raise BenchError(f"model: no {', '.join(sorted(missing))}")
    single["model_read_errors"] = word_errors(single["read_word"], single["expected_word"])
    if len(curve) != 34:
        raise BenchError(f"model: {len(curve)} points of the idle curve, 34 expected")
    return single, curve


def macro_read(log):
    """Wrong outputs of the whole macro's read, and its access time in ns where there are none."""
    errors = parse_print(log, "q_errors")
    if errors < 0 or errors != round(errors):
        raise BenchError(f"macro_read: q_errors = {errors:g} is not a count")
    if errors > 0:
        return int(errors), None
    return 0, parse_print(log, "access_ns")


def macro_read_run(folder, text):
    """The whole macro's read, or (None, None) where ngspice could not finish it.

    A read that stops short has no access time, so the access row finds no
    figure and fails, while the model's own figures still come out.
    """
    try:
        return macro_read(ngspice(folder, "macro_read", text))
    except BenchError as error:
        print(f"model bench: {error}; no access figure", file=sys.stderr)
        return None, None


def row_hold(folder):
    """Lowest hold margin over the cells of the hold_margin deck's row, in mV."""
    margins = []
    for cell in range(HOLD_CELLS):
        try:
            first, second = cell_margin(folder / f"hold_q{cell}.dat", folder / f"hold_qb{cell}.dat")
        except CurveError as error:
            raise BenchError(f"macro_hold: {error}") from None
        margins.append(1000.0 * min(first, second))
    return min(margins)


# arithmetic

def word_errors(read, expected):
    """Bits of a read word, in hex, that differ from the expected word; an unknown digit is four."""
    if len(read) != len(expected) or not re.fullmatch(r"[0-9a-fA-F]+", expected):
        raise BenchError(f"model: can't compare the word read, {read!r}, with {expected!r}")
    errors = 0
    for got, want in zip(read.lower(), expected.lower()):
        if got in "0123456789abcdef":
            errors += bin(int(got, 16) ^ int(want, 16)).count("1")
        elif got in "xz":
            errors += 4
        else:
            raise BenchError(f"model: garbled word {read!r}")
    return errors


def error_pct(model, transistors):
    """Magnitude of the model's error against the transistors, in percent."""
    if not transistors > 0:
        raise BenchError(f"transistor figure {transistors} is not positive")
    return abs(model - transistors) / transistors * 100.0


def offgrid_point(s, t):
    """Supply and temperature halfway from grid point (s, t) to the next one up, or down at the top."""
    def middle(points, k):
        other = k + 1 if k + 1 < len(points) else k - 1
        return (points[k] + points[other]) / 2
    return round(middle(SUPPLIES, s), 6), middle(TEMPS, t)


def hold_error_mv(model, transistors):
    """The model's hold margin less the transistors', in mV: positive where the model is optimistic."""
    return model - transistors


def block_idle(grid, s, t):
    """Idle current of the macro's blocks at one grid point, in uA."""
    point = grid[(s, t)]
    return {
        "rows_ua": ROWS * point["row_na"] * 1e-3,
        "footers_ua": ROWS * point["footer_na"] * 1e-3,
        "decoder_ua": point["decoder_na"] * 1e-3,
        "columns_ua": COLUMNS * point["column_na"] * 1e-3,
        "buffers_ua": point["buffer_na"] * 1e-3,
    }


def params_text(grid, hold, delays, supply, temp):
    lines = []
    for name in GRID_FIGURES:
        for (s, t), point in sorted(grid.items()):
            lines.append(f"{name}({s},{t}) {point[name]:.6g}")
    for (s, t), margin in sorted(hold.items()):
        lines.append(f"cell_hold_mv({s},{t}) {margin:.6g}")
    for name in ("wl_ns", "src_ns", "split_ns", "sae_ns", "sense_ns"):
        lines.append(f"{name} {delays[name]:.6g}")
    lines.append(f"delay_supply {supply:.6g}")
    lines.append(f"delay_temp {temp:.6g}")
    lines.append(f"clock_to_q_ns {CLOCK_TO_Q_NS:.6g}")
    return "\n".join(lines) + "\n"


def hold_sweeps(grid):
    lines = [".control", "set num_threads=1"]
    for (s, t), point in sorted(grid.items()):
        supply, temp = SUPPLIES[s], TEMPS[t]
        lines += [f"alter vhold dc = {supply}",
                  f"alter vsrc dc = {point['src_mv'] * 1e-3:.6f}",
                  f"option temp={temp}",
                  f"dc vforce 0 {supply} 0.01",
                  f"wrdata hold_q_{s}_{t}.dat v(xhold_q.qb)",
                  f"wrdata hold_qb_{s}_{t}.dat v(xhold_qb.q)"]
    lines += ["echo \"hold done\"", ".endc"]
    return "\n".join(lines) + "\n"


# runs

def compose(deck, header, netlist):
    """The deck with the corner's header and netlist after its title, and its paths made absolute."""
    text = (ROOT / deck).read_text()
    title, _, body = text.partition("\n")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    body = body.replace("$PDK_ROOT", pdk).replace("$ROOT", str(ROOT))
    body = re.sub(r"^\.include (spice|build)/", lambda m: f".include {ROOT}/{m.group(1)}/", body,
                  flags=re.MULTILINE)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def header_at(text, supply, temp):
    """A corner's header moved to another supply and temperature, its process and passives kept."""
    text, temps = re.subn(r"^\.temp .*$", f".temp {temp:g}", text, flags=re.MULTILINE)
    text, supplies = re.subn(r"^\.param vdd=.*$", f".param vdd={supply:g}", text, flags=re.MULTILINE)
    if temps != 1 or supplies != 1:
        raise BenchError(f"header: {temps} .temp and {supplies} vdd lines, 1 of each expected")
    return text


def first_point(deck):
    """The idle deck up to its second operating point, with every footer on, which the model needs not."""
    head, marker, _ = deck.partition("\n* every footer on\n")
    if not marker or ".control" not in head:
        raise BenchError("idle.sp: can't find where its second operating point starts")
    return head + "\n.endc\n\n.end\n"


def idle_saves():
    """Save lines for what the idle deck's first point reads: supply, SRC, storage nodes and outputs."""
    nodes = ["vdd", "vdd#branch"]
    for row in range(ROWS):
        nodes.append(f"xm.xarr.xr{row}.src")
        for column in range(COLUMNS):
            nodes += [f"xm.xarr.xr{row}.xc{column}.q", f"xm.xarr.xr{row}.xc{column}.qb"]
    for column in range(COLUMNS):
        nodes += [f"q{column}", f"xm.xcol{column}.xlat.qb"]
    return "".join("save " + " ".join(nodes[k:k + 8]) + "\n" for k in range(0, len(nodes), 8))


def idle_deck(header, netlist):
    """The idle deck's first point at the header's supply and temperature."""
    deck = first_point(compose("benches/idle.sp", header, netlist))
    # Its checks read some 560 vectors one at a time, and with every node of
    # the macro saved those look-ups took half the run. A node left out here
    # stops the run with an error, so the list can't drift silently.
    head, marker, tail = deck.partition("\ndc vset ")
    if not marker:
        raise BenchError("idle.sp: no sweep of vset")
    return head + "\n" + idle_saves().rstrip("\n") + marker + tail


def macro_idle(log):
    """The whole macro's idle current, only where every storage node settled at its rail."""
    unsettled = parse_print(log, "unsettled_nodes")
    if unsettled != 0:
        raise BenchError(f"macro_idle: {unsettled:g} storage nodes off their rails, so its current is not idle")
    return parse_print(log, "idle_ua")


def ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with log.open("w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    output = log.read_text()
    errors = [line for line in output.splitlines()
              if line.startswith("Error") or line.lower().startswith("error:")]
    if status != 0 or errors:
        raise BenchError(f"{name}: ngspice ended with status {status}"
                         + (f", first error: {errors[0]}" if errors else "") + f" (see {log})")
    return output


def spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text(f"osdi {osdi}/psp103.osdi\nosdi {osdi}/psp103_nqs.osdi\n")


def hold_margins(folder, grid):
    margins = {}
    for s, t in grid:
        try:
            first, second = cell_margin(folder / f"hold_q_{s}_{t}.dat", folder / f"hold_qb_{s}_{t}.dat")
        except CurveError as error:
            raise BenchError(f"model_hold: {error}") from None
        margins[(s, t)] = 1000.0 * min(first, second)
    return margins


def compile_model(folder):
    binary = folder / "model.vvp"
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-sensitivity-entire-array", "-o", str(binary),
         str(ROOT / "rtl/menvig_seq.sv"), str(ROOT / "model/menvig_model.sv"),
         str(ROOT / "tb/menvig_model_corner.sv")],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog: {compile_run.stderr.strip()}")
    return binary


def run_model(folder, binary, name, supply, temp):
    run = subprocess.run(["vvp", "-n", str(binary), f"+menvig_params={folder / 'model.params'}",
                          f"+vdd={supply}", f"+temp={temp}"], capture_output=True, text=True, cwd=folder)
    log = folder / f"{name}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout or "ERROR" in run.stdout:
        raise BenchError(f"{name}: vvp ended with status {run.returncode} (see {log})")
    return parse_model(run.stdout)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}; the model bench runs under signoff")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/model")
    folder.mkdir(parents=True, exist_ok=True)
    return (folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD"), number(os.environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP"))


def grid_point(supply, temp):
    try:
        return SUPPLIES.index(round(supply, 2)), TEMPS.index(round(temp))
    except ValueError:
        raise BenchError(f"{supply} V, {temp} C is not a point of the model's grid") from None


def main():
    try:
        folder, header, netlist, supply, temp = environment()
        s, t = grid_point(supply, temp)
        spiceinit(folder)

        grid = parse_grid(ngspice(folder, "model_blocks", compose("benches/model_blocks.sp", header, netlist)))
        (folder / "hold_sweeps.inc").write_text(hold_sweeps(grid))
        hold_log = ngspice(folder, "model_hold", compose("benches/model_hold.sp", header, netlist))
        if "hold done" not in hold_log:
            raise BenchError("model_hold: the sweeps did not finish")
        hold = hold_margins(folder, grid)
        delays = read_delays(parse_edges(ngspice(folder, "model_read",
                                                 compose("benches/model_read.sp", header, netlist))))

        # the whole macro at the corner, and its idle current between grid points
        macro_ua = macro_idle(ngspice(folder, "macro_idle", idle_deck(header, netlist)))
        off_supply, off_temp = offgrid_point(s, t)
        off_header = folder / "header_offgrid.spice"
        off_header.write_text(header_at(Path(header).read_text(), off_supply, off_temp))
        macro_off_ua = macro_idle(ngspice(folder, "macro_idle_offgrid", idle_deck(off_header, netlist)))
        macro_errors, macro_ns = macro_read_run(folder, compose("benches/read_access.sp", header, netlist))
        ngspice(folder, "macro_hold", compose("benches/hold_margin.sp", header, netlist))
        macro_mv = row_hold(folder)

        (folder / "model.params").write_text(params_text(grid, hold, delays, supply, temp))
        binary = compile_model(folder)
        model, curve = run_model(folder, binary, "model", supply, temp)
        model_off, _ = run_model(folder, binary, "model_offgrid", off_supply, off_temp)
        (folder / "idle_curve.csv").write_text(
            "temp_c,model_idle_ua\n" + "".join(f"{c:g},{i:.6g}\n" for c, i in curve))

        figures = {
            "idle_error_pct": error_pct(model["model_idle_ua"], macro_ua),
            "model_idle_ua": model["model_idle_ua"],
            "macro_idle_ua": macro_ua,
            **block_idle(grid, s, t),
            "src_idle_mv": grid[(s, t)]["src_mv"],
            "offgrid_idle_error_pct": error_pct(model_off["model_idle_ua"], macro_off_ua),
            "offgrid_vdd": off_supply,
            "offgrid_temp": off_temp,
            "model_offgrid_idle_ua": model_off["model_idle_ua"],
            "macro_offgrid_idle_ua": macro_off_ua,
            "model_access_ns": model["model_access_ns"],
            **delays,
            "model_read_errors": model["model_read_errors"],
            "hold_error_mv": hold_error_mv(model["model_hold_mv"], macro_mv),
            "model_hold_mv": model["model_hold_mv"],
            "macro_hold_mv": macro_mv,
            "cell_hold_mv": hold[(s, t)],
        }
        # A macro that reads its word wrong, or whose read stopped short, has
        # no access time to compare, so the row on access_error_pct finds no
        # figure and fails.
        if macro_errors is not None:
            figures["macro_read_errors"] = macro_errors
        if macro_ns is not None:
            figures["access_error_pct"] = error_pct(model["model_access_ns"], macro_ns)
            figures["macro_access_ns"] = macro_ns
    except (BenchError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
