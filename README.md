# Menvig

Menvig is a 256-bit SRAM macro, 16 words of 16 bits, on IHP SG13G2 for the
scratchpad of an edge-inference accelerator. It is idle nearly all the time,
so its main figure is idle current with every bit retained, over 1.08 to
1.32 V and -40 to 125 C. Every device is sg13_lv.

The array uses the switched row virtual ground of the IWL-VC cell ("Design
and Analysis of Two Low Power SRAM Cell Structures", Section III.A). The
pull-down sources of a row share a source line (SRC). A footer NMOS, gated by
the row's select line (SL), ties SRC to VSS during an access, and a
diode-connected NMOS clamp sets the level to which SRC floats in idle. SL rises
one phase before the word line, so SRC is back near VSS before a cell is
touched. An access sequencer in SystemVerilog runs the eight phases of one
100 MHz access from an 800 MHz clock.

The core (16 x 16 cells, their footers and clamps, a ring of dummy cells) is
drawn in Magic and passes the kit's DRC and LVS. The benches simulate its
extracted bit cell and footer; the decoder, the columns and the sequencer's
harness are still schematics with estimated wire loads.

![The drawn core](doc/sram_array_layout.png)

## Block diagram

```
          addr[3:0] we din[15:0] req        clk (800 MHz)
                 |                               |
          +------v-------------------------------v--+
          | menvig_seq (SystemVerilog, 8 phases)    |
          +--+------+-------+------+------+-------+-+
       a_q[3:0] sel_en wl_en  pre_n   wen    sae  d_q[15:0]
             |    |     |      |      |      |     |
 +-----------v----v-----v--+ +-v------v------v-----v-------------+
 | row_decoder: predecode  | | 16 x column: precharge,           |
 | 2+2, NAND3, SL and WL   | | write_driver, sense_amp, out_latch|
 | drivers                 | +--^---------------------------+----+
 +---+------------+--------+    | BL[c], BLB[c]             | q[15:0]
     | SL[r]      | WL[r] +-----+-----------------------+
     |            +------>| sram_array: 16 rows x 16    |
     +------------------->| sram_cell, row_footer/row   |
                          | (footer + clamp on SRC[r])  |
                          +-----------------------------+
```

## Ports, timing and corners

The datasheet (`doc/datasheet.rst`) gives the ports, the phases and timing of
an access, the corners that signoff runs, the electrical table and the error
budget of read access time and idle current by block.

## Results

Each row gives the worst value over the corners that its limit names, with
the corner where it was found, its source and the run (listed under the
table) that made it. "Extracted" means the bit cell and footer are the
extracted layout and the rest is schematic.

| Figure | Limit | Value | Worst at | Source | Run |
|---|---|---|---|---|---|
| Checkerboard bit errors, critical row and column | 0 | 0 | every corner, -40 and 125 C | extracted | F |
| Full array bit errors | 0 | 0 | tt | extracted | F |
| Read access, access edge to latched data | at most 5 ns | 4.18 ns | ss_cold, 1.08 V, 125 C | extracted | F |
| Read access, stretch | at most 3.5 ns | 4.18 ns, missed | ss_cold, 1.08 V, 125 C | extracted | F |
| Idle current, rows in retention | at most 8 uA | 1.63 uA | ff_hot | extracted | F |
| Idle over footers held on, stretch | at most 0.30 | 0.50, missed | sf, 1.08 V, 125 C | extracted | F |
| Hold margin, lowest of 30 samples | at least 100 mV | 251.9 mV | ff_hot, 1.08 V, 125 C | extracted | F |
| Read margin, lowest of 30 samples | at least 100 mV | 233.6 mV | fs, 1.08 V, 125 C | extracted | F |
| Supply current at 100 MHz, reads and writes | at most 400 uA | 143.2 uA | tt | extracted | F |
| Model idle current against transistors | within 25% | not built | | | |

The project's own rows, held like the specification's:

| Figure | Limit | Value | Worst at | Source | Run |
|---|---|---|---|---|---|
| Sense amplifier offset, sigma of 30 samples | at most 14 mV | 12.5 mV | ff_hot, -40 C | schematic, extracted loads | F |
| Sense amplifier offset, systematic | -8 to 8 mV | -5.5 mV | ff_hot, -40 C | schematic, extracted loads | F |
| Bitline split as SAE reaches the last columns | at least 92 mV | 145.6 mV | ss_cold, 1.08 V, 125 C | extracted | F |
| Write trip of the cell | at least 120 mV | 172.7 mV | sf, 1.32 V, 125 C | extracted | F |
| Footer off current over the row's leakage | at most 0.2 | 0.148 | fs, 125 C | extracted | F |
| SRC at the far cell under a row's read | at most 80 mV | 71.5 mV | ff_hot, -40 C | extracted | F |
| Idle SRC level, every row | 150 to 350 mV | 184.8 to 288.3 mV | fs 125 C, ss_cold -40 C | extracted | F |
| Drawn array alone in retention | at most 4 uA | 0.92 uA | ff_hot | extracted | F |
| DRC and LVS of the cell, footer and array | no error, match | met | | layout | F |
| N+ areas farther than 20 um from a tie (own script) | 0 | 0, farthest 2.96 um | | layout | F |
| Spaces beside wide metal under the rule (own script) | 0 | 0, least 0.240 um | | layout | F |

The 0.30 stretch ratio is met at ff_hot (0.26) and fs (0.23) at 125 C, the
corners that set the leakage, and missed at tt (0.31), ss_cold (0.40) and sf
(0.50) at 125 C, where the periphery's share of a small total is larger. The
idle current at ff_hot rose from 1.53 uA (schematic, before the core was
drawn) to 1.63 uA, with the drawn core and the wider word-line drivers and
NAND3 stacks that buy the split at SAE (design notes, "Bitline split at SAE
in the macro"). The two changes were not run apart.
The sense offset bench runs the column's transistors as schematics with the
drawn core's bitline and SAE loads. The core's area is 6510 um2 (95.6 x
68.1 um with its footers and dummy ring).

| Run | Command |
|---|---|
| F | `.ci/run` (that is, `make test`) on a clean clone of fc8468f with an empty `HOME`, on eight cores: menvig ended SIGNOFF OPEN (21 of 26 spec items met, the 5 others pending), sram_array SIGNOFF PASS, both planted faults caught |
| C | `make crossings` at a79f0ef, outside CI (design notes, "Corner crossings") |
| M | `make` on a clean clone of bf5d885 with an empty `HOME`, on two cores |

What is not built yet (the model, the sequencer's own bench and flow, the
datasheet and two of the planted faults) is listed in `signoff/pending`.

## Use

Two commands do everything, from the project's root:

| Command | What it does |
|---|---|
| `make` | Netlists the xschem leaves, builds the sequencer for d_cosim, writes the bench stimuli, draws the core and runs the checkerboard at the typical corner |
| `make test` | pytest, then `signoff run` on every configuration in `signoff/` (CI runs it through `.ci/run`) |

`make` takes about 3 minutes (5 CPU-minutes, run M). On success its last
lines are signoff's rows for the checkerboard at -40 and 125 C, such as
`row checkerboard_corners, met on the schematic: 0 bits (at most 0)` (signoff
says schematic because the periphery has no layout yet), and it writes the
table of figures to `build/signoff/menvig.sim.checkerboard/spec/table.md`,
with the values in `values.csv` beside it. `make test` takes about 16
minutes on eight cores and 84 CPU-minutes in all (run F). Its last line for
each configuration is signoff's verdict: only `SIGNOFF PASS` is signed off,
and `SIGNOFF OPEN` means that every failure is on the list of open items in
`signoff/pending`.

The build needs ngspice 45 with d_cosim, Icarus Verilog, xschem, Magic,
Netgen, KLayout with its Python module, Python 3 with pytest, and the IHP
SG13G2 PDK. `PDK_ROOT` defaults to `/opt/pdk`, and `make` stops at once with
a message when the kit is not there. An empty or unwritable `HOME` is
replaced by `build/home`, since xschem needs a `.xschem` folder. It also needs
`signoff`, the project's sign-off tool, which runs every bench at each corner
and holds each figure to its limit.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells, symbol and schematic each |
| `spice/` | Levels above the leaves, one subcircuit a file; `menvig_macro.sp`, `sram_row.sp`, `sram_array.sp` and `sram_array_lvs.sp` are typed out by the scripts beside them |
| `layout/` | The Magic script that draws the core, and the script that renders its picture |
| `rtl/`, `tb/` | The sequencer and its d_cosim driver for the transistor benches |
| `benches/` | ngspice decks, one for each figure group; the two margin decks are typed out by `margin_benches.py` |
| `menvig/`, `tests/` | Stimulus writer, butterfly measurement and the layout rule scripts, with their pytest tests, cases and planted faults |
| `signoff/` | The two configurations, the copied limits and the open items |
| `doc/` | Design review, design notes and the picture of the core |

## CPU time

Run F took 84.1 CPU-minutes in all (user and system time of `.ci/run` and
everything it started) and 16.5 minutes on eight cores. Its longest run, the
full array, took 13.2 minutes. Each figure below is the mean time of one run
in run F, from the start of its deck to its last output, which for one
ngspice thread is close to its CPU time. With eight runs at a time on eight
cores a run takes 5 to 15% longer than alone. The planted faults rerun
`column` at five corners (about 2 minutes) and the core's LVS.

| Configuration | Bench or check | Runs in CI | CPU time of one run | Measured in |
|---|---|---|---|---|
| menvig | checkerboard | 10 | 135 s | F |
| menvig | full_array | 1 | 13.2 min | F |
| menvig | read_access | 10 | 33 s | F |
| menvig | supply_current | 1 | 3.3 min | F |
| menvig | idle | 11 | 31 s | F |
| menvig | decoder | 5 | 18 s | F |
| menvig | column | 5, and 5 more under the planted fault | 23 s | F |
| menvig | footer | 10 | 0.6 s | F |
| menvig | write_margin | 20 | 0.4 s | F |
| menvig | hold_margin | 300 | 1.5 s | F |
| menvig | read_margin | 300 | 1.4 s | F |
| menvig | sense_offset | 310 | 2.3 s | F |
| sram_array | DRC, LVS and extraction of three cells | 1 | 25 s | F |
| sram_array | array_retention | 5 | 14 s | F |
| sram_array | layout_rules | 1 | 4 s | F |
