"""Programs, start states and the d_cosim harness for the macro testbenches.

Run as ``python3 -m menvig.stimulus OUTDIR``. Everything written there is
generated and lives under build/.
"""

import sys
from pathlib import Path

ROWS = 16
COLUMNS = 16
CRITICAL_ROW = ROWS - 1
PLAN_STEPS = 256
NEIGHBOUR_ROW = ROWS - 2
WORD_MASK = (1 << COLUMNS) - 1

OP_WRITE, OP_READ, OP_HOLD, OP_CUT_WRITE, OP_CUT_READ = 1, 2, 3, 4, 5

# Clock-stopped retention window, in units of 100 ns. SRC settles within
# microseconds at 125 C but takes milliseconds at -40 C, so every corner holds
# for the 100 us that the cold transient can afford.
HOLD_UNITS = 1000

# Slow Liberty of the kit, sg13g2_stdcell_slow_1p08V_125C.lib, cell
# sg13g2_dfrbp_1, arc CLK to Q (rising_edge), at 0.0966 ns clock slew and
# 0.0234 pF load: cell_rise 0.429105 ns, cell_fall 0.398282 ns,
# rise_transition 0.160147 ns.
CLK_TO_Q_RISE_NS = 0.429105
CLK_TO_Q_FALL_NS = 0.398282
Q_TRANSITION_NS = 0.160147

# Each deck gives the sequencer model (d_cosim) CLK_TO_Q_FALL_NS as its own
# output delay, and a buffer here adds the rise's extra 31 ps.

# The markers ramp linearly from the event, so a deck finds the access edge at
# the marker's half-way crossing less half the ramp. A 1 ps step would fall
# inside one time point and read late by half that point.
MARKER_RAMP_PS = 100


def checkerboard_bit(row, column):
    return (row + column) % 2


def checkerboard_word(row):
    return sum(checkerboard_bit(row, c) << c for c in range(COLUMNS))


def checkerboard_memory():
    return [checkerboard_word(r) for r in range(ROWS)]


def step(op, row=0, data=0):
    return f"{op:01x}{row:01x}{data & WORD_MASK:04x}"


def checkerboard_program():
    """The critical row and its neighbour: read, inverse, hold, read, and back.

    Each read expects the complement of the word that q holds before it, so a
    stale output fails every bit, both ways over the run.
    """
    start = checkerboard_memory()
    inverse = [w ^ WORD_MASK for w in start]
    steps = [step(OP_READ, CRITICAL_ROW), step(OP_READ, NEIGHBOUR_ROW)]
    steps += [step(OP_WRITE, r, inverse[r]) for r in (CRITICAL_ROW, NEIGHBOUR_ROW)]
    steps += [step(OP_HOLD, 0, HOLD_UNITS)]
    steps += [step(OP_READ, NEIGHBOUR_ROW), step(OP_READ, CRITICAL_ROW)]
    steps += [step(OP_WRITE, CRITICAL_ROW, start[CRITICAL_ROW]), step(OP_READ, CRITICAL_ROW)]
    return steps


def checkerboard_loads():
    """Rows that the checkerboard program never reads keep their start word."""
    return {r: w for r, w in enumerate(checkerboard_memory()) if r not in (CRITICAL_ROW, NEIGHBOUR_ROW)}


# Reading the load rows through the sequencer would double the run, so their
# cells are compared with their start word in the deck instead: one behavioural
# source sums a step for every cell whose storage nodes lie the wrong way round.
def load_check_lines(words):
    terms = []
    for r, word in sorted(words.items()):
        for c in range(COLUMNS):
            q, qb = cell_nodes(r, c)
            terms.append(f"u(v({qb})-v({q}))" if (word >> c) & 1 else f"u(v({q})-v({qb}))")
    lines = ["bload load_errors 0 v="]
    for k in range(0, len(terms), 4):
        lines.append("+ " + ("" if k == 0 else "+") + "+".join(terms[k:k + 4]))
    return lines


def full_array_program():
    """Every row read, written inverse, held, and read back from the far end."""
    start = checkerboard_memory()
    steps = [step(OP_READ, r) for r in range(ROWS)]
    steps += [step(OP_WRITE, r, start[r] ^ WORD_MASK) for r in range(ROWS)]
    steps += [step(OP_HOLD, 0, HOLD_UNITS)]
    steps += [step(OP_READ, r) for r in reversed(range(ROWS))]
    return steps


def read_access_program():
    return [step(OP_READ, CRITICAL_ROW)]


def reset_access_program():
    """A read of the critical row and a write of its neighbour, each cut by a
    reset, then the neighbour written again and every row read.

    q starts at the critical row's word, so whatever the cut read leaves in
    it, the first full read (row 0, the complement) must flip every bit.
    """
    start = checkerboard_memory()
    steps = [step(OP_CUT_READ, CRITICAL_ROW), step(OP_CUT_WRITE, NEIGHBOUR_ROW, start[NEIGHBOUR_ROW] ^ WORD_MASK)]
    steps += [step(OP_WRITE, NEIGHBOUR_ROW, start[NEIGHBOUR_ROW])]
    steps += [step(OP_READ, r) for r in range(ROWS)]
    return steps


def supply_current_program():
    """Eight rows each written inverse and read back, at 100 MHz."""
    start = checkerboard_memory()
    steps = []
    for row in range(8):
        steps += [step(OP_WRITE, row, start[row] ^ WORD_MASK), step(OP_READ, row)]
    return steps


def first_read_word(steps, memory):
    """The word that the first read of a program returns, from the start memory."""
    memory = list(memory)
    for entry in steps:
        op, row, data = int(entry[0], 16), int(entry[1], 16), int(entry[2:], 16)
        if op == OP_WRITE:
            memory[row] = data
        elif op == OP_READ:
            return memory[row]
    raise ValueError("the program reads nothing")


PROGRAMS = {
    "checkerboard": checkerboard_program,
    "full_array": full_array_program,
    "read_access": read_access_program,
    "supply_current": supply_current_program,
    "reset_access": reset_access_program,
}


def cell_nodes(row, column, macro="xm"):
    return f"{macro}.xarr.xr{row}.xc{column}.q", f"{macro}.xarr.xr{row}.xc{column}.qb"


def high_nodes(memory, q_start, macro="xm", output="q"):
    """The storage node at VDD of every cell and every output latch."""
    nodes = []
    for r in range(ROWS):
        for c in range(COLUMNS):
            q, qb = cell_nodes(r, c, macro)
            nodes.append(q if (memory[r] >> c) & 1 else qb)
    for c in range(COLUMNS):
        nodes.append(f"{output}{c}" if (q_start >> c) & 1 else f"{macro}.xcol{c}.xlat.qb")
    return nodes


# Only the high node of each latch is set. A cell's low node then settles at
# its row's SRC through the pull-down, as in retention, where pinning it to
# 0 V would drag SRC down with it.
def ic_lines(memory, q_start):
    """.ic for transient benches: held through the initial operating point."""
    return [f".ic v({node})={{vdd}}" for node in high_nodes(memory, q_start)]


# ngspice drops .nodeset once the macro's operating point needs gmin
# stepping, and every cell then settles at its metastable point. The idle
# bench instead sweeps `set` from 1 to 0: each high node is held at VDD by a
# current that vanishes at set = 0, and each step starts from the one before,
# so the last point is the free operating point with every bit in place.
def force_lines(nodes):
    lines = ["vset set 0 1"]
    for k, node in enumerate(nodes):
        lines.append(f"bset{k} {node} 0 i=v(set)*(v({node})-{{vdd}})")
    return lines


def array_high_nodes(memory):
    """The storage node at VDD of every cell of the extracted array, whose nets are flat."""
    return [f"xarr.xc{r}_{c}_{'q' if (memory[r] >> c) & 1 else 'qb'}"
            for r in range(ROWS) for c in range(COLUMNS)]


def harness_lines():
    """Sequencer outputs through the flip-flop's delay, bridges and kit buffers."""
    controls = ["hold", "sae", "wen", "pre_n", "wl_en", "sel_en"]
    controls += [f"d{c}" for c in reversed(range(COLUMNS))]
    controls += [f"a{k}" for k in reversed(range(4))]
    lines = [
        "* d_cosim harness. Generated by menvig/stimulus.py.",
        f".model clk_to_q d_buffer rise_delay={CLK_TO_Q_RISE_NS - CLK_TO_Q_FALL_NS:.6f}n fall_delay=1e-12 input_load=1e-15",
        f".model to_analog dac_bridge out_low=0 out_high={{vdd}} out_undef=0"
        f" t_rise={Q_TRANSITION_NS}n t_fall={Q_TRANSITION_NS}n input_load=1e-15",
        ".model to_digital adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p",
        "aseq [" + " ".join(f"q{c}_dig" for c in reversed(range(COLUMNS))) + "] ["
        + " ".join(f"{n}_seq" for n in controls) + "] sequencer",
    ]
    driven = [n for n in controls if n != "hold"]
    for n in driven:
        lines.append(f"adly_{n} {n}_seq {n}_dly clk_to_q")
    lines.append("adac [" + " ".join(f"{n}_dly" for n in driven) + "] ["
                 + " ".join(f"{n}_bridge" for n in driven) + "] to_analog")
    lines.append("aadc [" + " ".join(f"q{c}" for c in range(COLUMNS)) + "] ["
                 + " ".join(f"q{c}_dig" for c in range(COLUMNS)) + "] to_digital")
    lines.append(".model marker dac_bridge out_low=0 out_high=1 out_undef=0"
                 f" t_rise={MARKER_RAMP_PS}p t_fall={MARKER_RAMP_PS}p input_load=1e-15")
    lines.append("* bench markers, no delay: edge_mark rises on the access clock edge, hold_mark spans the retention window")
    lines.append("amark [sel_en_seq hold_seq] [edge_mark hold_mark] marker")
    lines.append("* kit buffers on their own supply drive every control pin")
    pins = {"sel_en": "SEL_EN", "wl_en": "WL_EN", "pre_n": "PRE_N", "wen": "WEN", "sae": "SAE"}
    for n in driven:
        lines.append(f"xdrv_{n} {n}_pin {n}_bridge vdrv 0 sg13g2_buf_1")
    lines.append("* next stage on every output")
    for c in range(COLUMNS):
        lines.append(f"xload_q{c} q{c}_load q{c} vdrv 0 sg13g2_buf_1")
    lines.append(
        "xm " + " ".join(f"a{k}_pin" for k in range(4)) + " "
        + " ".join(f"d{c}_pin" for c in range(COLUMNS)) + " "
        + " ".join(f"q{c}" for c in range(COLUMNS)) + " "
        + " ".join(f"{n}_pin" for n in pins) + " vdd 0 menvig_macro"
    )
    return lines


# The read access bench reads a second macro beside the first, on the same
# control pins, whose far row holds the word that the bitline coupling hurts
# most. Column c's BLB runs beside column c+1's BL, so a column that reads a 1
# (BLB falls) drags down the high BL of a neighbour that also reads a 1.
COUPLED_WORD = WORD_MASK
COUPLED_MACRO = "xmc"
COUPLED_OUTPUT = "qc"


def coupled_memory():
    memory = checkerboard_memory()
    memory[CRITICAL_ROW] = COUPLED_WORD
    return memory


def coupled_lines():
    """The second macro of the read access bench, its buffers, loads and start state."""
    pins = ["sel_en", "wl_en", "pre_n", "wen", "sae"]
    driven = [f"d{c}" for c in reversed(range(COLUMNS))] + [f"a{k}" for k in reversed(range(4))]
    lines = ["* coupled-word macro of the read access bench. Generated by menvig/stimulus.py.",
             "* its own kit buffers on the sequencer's bridges"]
    for n in pins + driven:
        lines.append(f"xdrvc_{n} {n}_pin_c {n}_bridge vdrv 0 sg13g2_buf_1")
    lines.append("* next stage on every output")
    for c in range(COLUMNS):
        lines.append(f"xloadc_q{c} {COUPLED_OUTPUT}{c}_load {COUPLED_OUTPUT}{c} vdrv 0 sg13g2_buf_1")
    lines.append(
        f"{COUPLED_MACRO} " + " ".join(f"a{k}_pin_c" for k in range(4)) + " "
        + " ".join(f"d{c}_pin_c" for c in range(COLUMNS)) + " "
        + " ".join(f"{COUPLED_OUTPUT}{c}" for c in range(COLUMNS)) + " "
        + " ".join(f"{n}_pin_c" for n in pins) + " vdd 0 menvig_macro"
    )
    lines.append(f"* start state, q opposite to {COUPLED_WORD:#06x}")
    nodes = high_nodes(coupled_memory(), COUPLED_WORD ^ WORD_MASK, COUPLED_MACRO, COUPLED_OUTPUT)
    lines += [f".ic v({node})={{vdd}}" for node in nodes]
    return lines


def idle_save_lines():
    """What the idle deck reads: supply, SRC, every storage node and the output latches."""
    nodes = ["vdd", "vdd#branch"]
    for row in range(16):
        nodes.append(f"xm.xarr.xr{row}.src")
        for column in range(16):
            nodes += [f"xm.xarr.xr{row}.xc{column}.q", f"xm.xarr.xr{row}.xc{column}.qb"]
    for column in range(16):
        nodes += [f"q{column}", f"xm.xcol{column}.xlat.qb"]
    return [".save " + " ".join(nodes[k:k + 8]) for k in range(0, len(nodes), 8)]


def write_all(outdir):
    out = Path(outdir)
    out.mkdir(parents=True, exist_ok=True)
    memory = checkerboard_memory()
    (out / "checkerboard.mem").write_text("".join(f"{w:04x}\n" for w in memory))
    for name, program in PROGRAMS.items():
        # padded with end steps to the driver's 256-step plan, which $readmemh fills whole
        steps = program()
        if len(steps) >= PLAN_STEPS:
            raise ValueError(f"{name}: {len(steps)} steps leave no end step in {PLAN_STEPS}")
        steps += ["000000"] * (PLAN_STEPS - len(steps))
        (out / f"{name}.hex").write_text("".join(s + "\n" for s in steps))
    (out / "harness.inc").write_text("\n".join(harness_lines()) + "\n")
    (out / "read_access_coupled.inc").write_text("\n".join(coupled_lines()) + "\n")
    (out / "array.force").write_text(
        "* checkerboard held in the drawn array. Generated by menvig/stimulus.py.\n"
        + "\n".join(force_lines(array_high_nodes(memory))) + "\n")
    (out / "idle.save").write_text(
        "* nodes the idle deck reads. Generated by menvig/stimulus.py.\n"
        + "\n".join(idle_save_lines()) + "\n")
    (out / "checkerboard.check").write_text(
        "* load cells of the checkerboard. Generated by menvig/stimulus.py.\n"
        + "\n".join(load_check_lines(checkerboard_loads())) + "\n")

    # q starts opposite to the first word each program reads
    starts = {name: first_read_word(program(), memory) ^ WORD_MASK for name, program in PROGRAMS.items()}
    starts["idle"] = 0
    for name, q_start in starts.items():
        header = f"* start state of {name}. Generated by menvig/stimulus.py."
        (out / f"{name}.ic").write_text("\n".join([header] + ic_lines(memory, q_start)) + "\n")
        (out / f"{name}.force").write_text("\n".join([header] + force_lines(high_nodes(memory, q_start))) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m menvig.stimulus OUTDIR")
    write_all(sys.argv[1])
