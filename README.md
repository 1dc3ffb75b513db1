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

A real-number SystemVerilog model of the macro takes its idle current, read
access time and hold margin from block runs at each corner. Its idle current
agrees with the whole transistor macro's within 0.1 % at every corner. The
sequencer has a self-checking bench around the model and goes through the
kit's stock OpenROAD flow at 800 MHz with no negative slack.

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
| Checkerboard bit errors, critical row and column | 0 | 0 | every corner, -40 and 125 C | extracted | F3 |
| Full array bit errors | 0 | 0 | tt | extracted | F3 |
| Read access, access edge to latched data | at most 5 ns | 4.18 ns | ss_cold, 1.08 V, 125 C | extracted | F3 |
| Read access, stretch | at most 3.5 ns | 4.18 ns, missed | ss_cold, 1.08 V, 125 C | extracted | F3 |
| Idle current, rows in retention | at most 8 uA | 1.63 uA | ff_hot | extracted | F3 |
| Idle over footers held on, stretch | at most 0.30 | 0.50, missed | sf, 1.08 V, 125 C | extracted | F3 |
| Hold margin, lowest of 30 samples | at least 100 mV | 251.9 mV | ff_hot, 1.08 V, 125 C | extracted | F3 |
| Read margin, lowest of 30 samples | at least 100 mV | 233.6 mV | fs, 1.08 V, 125 C | extracted | F3 |
| Supply current at 100 MHz, reads and writes | at most 400 uA | 143.2 uA | tt | extracted | F3 |
| Model idle current against the whole macro's | within 25% | 0.044% | ss_cold | model against extracted | F3 |
| Sequencer bench and reset test, failures | 0 | 0 | (logic) | RTL and model | F3 |
| Sequencer flow, route violations | 0 | 0 | slow and fast | stock OpenROAD flow | F3 |
| Sequencer setup slack, 800 MHz, 5% derate | at least 0 | 0.056 ns | slow and fast | stock OpenROAD flow | F3 |
| Sequencer hold slack, 5% derate | at least 0 | 0.177 ns | slow and fast | stock OpenROAD flow | F3 |

The project's own rows, held like the specification's:

| Figure | Limit | Value | Worst at | Source | Run |
|---|---|---|---|---|---|
| Model's read of the far word through `menvig_seq`, wrong bits | 0 | 0 | every corner | model | F3 |
| Sense amplifier offset, sigma of 30 samples | at most 14 mV | 12.5 mV | ff_hot, -40 C | schematic, extracted loads | F3 |
| Sense amplifier offset, systematic | -8 to 8 mV | -5.5 mV | ff_hot, -40 C | schematic, extracted loads | F3 |
| Bitline split as SAE reaches the last columns | at least 92 mV | 145.6 mV | ss_cold, 1.08 V, 125 C | extracted | F3 |
| Write trip of the cell | at least 120 mV | 172.7 mV | sf, 1.32 V, 125 C | extracted | F3 |
| Footer off current over the row's leakage | at most 0.2 | 0.148 | fs, 125 C | extracted | F3 |
| SRC at the far cell under a row's read | at most 80 mV | 71.5 mV | ff_hot, -40 C | extracted | F3 |
| Idle SRC level, every row | 150 to 350 mV | 184.8 to 288.3 mV | fs 125 C, ss_cold -40 C | extracted | F3 |
| Outputs holding the word read at the end of `read_access`, wrong bits | 0 | 0 | every corner, -40 and 125 C | extracted | F3 |
| Storage nodes not at a rail at the idle point | 0 | 0 | every corner, -40 and 125 C | extracted | F3 |
| Checkerboard load cells that changed state | 0 | 0 | every corner, -40 and 125 C | extracted | F3 |
| Time points with WEN high while precharge is on | 0 | 0 | every corner, -40 and 125 C | extracted | F3 |
| Unselected rows whose SL or WL rises | 0 | 0 | every corner | extracted | F3 |
| Column reads latched wrong | 0 | 0 | every corner | extracted | F3 |
| Drawn array alone in retention | at most 4 uA | 0.92 uA | ff_hot | extracted | F3 |
| Drawn array alone, storage nodes off their rail and cells off the checkerboard | 0 | 0 | every corner | extracted | F3 |
| DRC and LVS of the cell, footer and array | no error, match | met | | layout | F3 |
| N+ areas farther than 20 um from a tie (own script) | 0 | 0, farthest 2.96 um | | layout | F3 |
| Spaces beside wide metal under the rule (own script) | 0 | 0, least 0.240 um | | layout | F3 |

The 0.30 stretch ratio is met at ff_hot (0.26) and fs (0.23) at 125 C, the corners that set
the leakage, and missed at tt (0.31), ss_cold (0.40) and sf (0.50) at 125 C,
where the periphery's share of a small total is larger. The idle current at
ff_hot rose from 1.53 uA (schematic, before the core was drawn) to 1.63 uA,
with the drawn core and the wider word-line drivers and NAND3 stacks that buy
the split at SAE (design notes, "Bitline split at SAE in the macro"). The two
changes were not run apart. The sense offset bench runs the column's
transistors as schematics with the drawn core's bitline and SAE loads. The
core's area is 6510 um2 (95.6 x 68.1 um with its footers and dummy ring).

| Run | Command |
|---|---|
| F3 | `.ci/run` (that is, `make test`) on a clean clone of 7a2fb65 with an empty `HOME`, on eight cores: menvig and sram_array both SIGNOFF PASS, with the two stretch rows above missed and printed, and all four planted faults caught |
| B | `signoff sim signoff/menvig.toml model --corner ss_cold --at temp=125` at f304a0d, outside CI, for the datasheet's access budget |
| C | `make crossings` at a79f0ef, outside CI (design notes, "Corner crossings") |
| M | `make` on a clean clone of bf5d885 with an empty `HOME`, on two cores |

Nothing is pending: `signoff/pending` is empty.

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
with the values in `values.csv` beside it. `make test` takes about 15
minutes on eight cores and 82 CPU-minutes in all (run F3). Its last line for
each configuration is signoff's verdict: only `SIGNOFF PASS` is signed off,
and `SIGNOFF OPEN` means that every failure is on the list of open items in
`signoff/pending`.

The build needs ngspice 45 with d_cosim, Icarus Verilog, xschem, Magic,
Netgen, KLayout with its Python module, Python 3 with pytest, Yosys, OpenROAD
and its stock flow, and the IHP SG13G2 PDK. `PDK_ROOT` defaults to
`/opt/pdk`, and `make` stops at once with a message when the kit is not
there. `FLOW_HOME`, the flow's folder, defaults to `/opt/orfs/flow`. The
datasheet's plots need matplotlib (`python3 doc/plots.py`). An empty or
unwritable `HOME` is replaced by `build/home`, since xschem needs a `.xschem`
folder. It also needs `signoff`, the project's sign-off tool, which runs
every bench at each corner and holds each figure to its limit.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells, symbol and schematic each |
| `spice/` | Levels above the leaves, one subcircuit a file; `menvig_macro.sp`, `sram_row.sp`, `sram_array.sp` and `sram_array_lvs.sp` are typed out by the scripts beside them |
| `layout/` | The Magic script that draws the core, and the script that renders its picture |
| `rtl/` | The sequencer `menvig_seq` |
| `model/` | The real-number SystemVerilog model of the macro, `menvig_model` |
| `tb/` | The sequencer's d_cosim driver for the transistor benches, its self-checking bench around the model, the model's corner bench, and the scripts that run them |
| `flow/` | The stock OpenROAD flow's configuration for the sequencer, and the script that runs it |
| `benches/` | ngspice decks, one for each figure group; the two margin decks are typed out by `margin_benches.py`, and the model's block decks by `model_benches.py` |
| `menvig/`, `tests/` | Stimulus writer, butterfly measurement, the model bench and the layout rule scripts, with their pytest tests, cases and planted faults |
| `signoff/` | The two configurations, the copied limits and the open items |
| `doc/` | Datasheet, design review, design notes, the plots and the script that draws them |

## CPU time

Run F3 took 82.1 CPU-minutes in all (user and system time of `.ci/run` and
everything it started) and 15.0 minutes on eight cores. Its longest run, the
full array, took 10.7 minutes. Each figure below is the mean time of one run
in run F3, from the start of its deck or command to its last output, which
for one ngspice thread is close to its CPU time. The flow runs on two
threads, so its CPU time is at most twice its 68 s. With eight runs at a time
on eight cores a run takes 5 to 15% longer than alone. The planted faults
rerun `column` and `model` at five corners each, `sequencer_bench` once and
the core's LVS, 99 s on eight cores for the menvig faults.

| Configuration | Bench or check | Runs in CI | CPU time of one run | Measured in |
|---|---|---|---|---|
| menvig | checkerboard | 10 | 130 s | F3 |
| menvig | full_array | 1 | 10.7 min | F3 |
| menvig | read_access | 10 | 28 s | F3 |
| menvig | supply_current | 1 | 3.0 min | F3 |
| menvig | idle | 11 | 30 s | F3 |
| menvig | decoder | 5 | 18 s | F3 |
| menvig | column | 5, and 5 more under a planted fault | 24 s | F3 |
| menvig | footer | 10 | 0.6 s | F3 |
| menvig | write_margin | 20 | 0.3 s | F3 |
| menvig | hold_margin | 300 | 1.0 s | F3 |
| menvig | read_margin | 300 | 1.2 s | F3 |
| menvig | sense_offset | 310 | 1.9 s | F3 |
| menvig | model | 5, and 5 more under a planted fault | 43 s | F3 |
| menvig | sequencer_bench | 1, and 1 more under a planted fault | 0.7 s | F3 |
| menvig | sequencer_flow | 1 | 68 s on two threads | F3 |
| sram_array | DRC, LVS and extraction of three cells | 1 | 17 s | F3 |
| sram_array | array_retention | 5 | 10 s | F3 |
| sram_array | layout_rules | 1 | 3 s | F3 |
