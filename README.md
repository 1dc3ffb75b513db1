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
agrees with the whole transistor macro's within 0.5 % at every corner and
within 4.4 % halfway between its grid points, its read access within 1.6 %
and its hold margin within 1 mV. The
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
| Checkerboard bit errors, critical row and column | 0 | 0 | every corner, -40 and 125 C | extracted | K |
| Full array bit errors | 0 | 0 | tt | extracted | K |
| Read access, access edge to latched data | at most 5 ns | 4.166 ns | ss_cold, 1.08 V, 125 C | extracted | K |
| Read access, stretch | at most 3.5 ns | 4.166 ns, missed | ss_cold, 1.08 V, 125 C | extracted | K |
| Idle current on `VDD` of `menvig_macro`, rows in retention, sequencer not counted | at most 8 uA | 1.520 uA | ff_hot | extracted | K |
| Sequencer `menvig_seq` with its clock stopped, Liberty leakage as current | none | 0.164 uA at slow, 1.08 V, 125 C, and 0.078 uA at fast, 1.32 V, -40 C. Not measured at ff_hot | slow | stock OpenROAD flow | P |
| Idle over footers held on, stretch | at most 0.30 | 0.468, missed | sf, 1.08 V, 125 C | extracted | K |
| Hold margin, lowest of 30 samples | at least 100 mV | 251.8 mV | ff_hot, 1.08 V, 125 C | extracted | K |
| Read margin, lowest of 30 samples | at least 100 mV | 233.6 mV | fs, 1.08 V, 125 C | extracted | K |
| Supply current on `VDD` of `menvig_macro` at 100 MHz, reads and writes, sequencer not counted | at most 400 uA | 135.5 uA | tt | extracted | K |
| Sequencer `menvig_seq` with its 800 MHz clock, Liberty power as current | none | 2.23 mA at slow, 1.08 V, 125 C, and 2.80 mA at fast, 1.32 V, -40 C | fast | stock OpenROAD flow | P |
| Model idle current against the whole macro's | within 25% | 0.50% | ss_cold | model against extracted | K |
| Sequencer bench and reset test, failures | 0 | 0 | (logic) | RTL and model | K |
| Sequencer flow, route violations | 0 | 0 | slow and fast | stock OpenROAD flow | K |
| Sequencer setup slack, 800 MHz, 5% derate | at least 0 | 0.066 ns | slow and fast | stock OpenROAD flow | K |
| Sequencer hold slack, 5% derate | at least 0 | 0.133 ns | slow and fast | stock OpenROAD flow | K |

The specification's rows on supply and idle current count `VDD` of
`menvig_macro` alone. The sequencer's own figures are the kit's Liberty power
in the flow's finish report (run P) with OpenSTA's default activity, so they
are estimates (datasheet, Electrical characteristics). Its leakage at ff_hot
was not measured, because the kit's Liberty has no fast corner at 125 C. The
idle figure holds with the sequencer's clock stopped, and a running 800 MHz
clock adds the sequencer's clocked power.

The project's own rows, held like the specification's:

| Figure | Limit | Value | Worst at | Source | Run |
|---|---|---|---|---|---|
| Model's read of the far word through `menvig_seq`, wrong bits | 0 | 0 | every corner | model | K |
| Model idle current between grid points against the whole macro's | within 25% | 4.4% | tt, 1.26 V, 40 C | model against extracted | K |
| Model read access against the whole macro's | within 5% | 1.6% | ss_cold | model against extracted | K |
| Model hold margin less the whole row's, nominal | -10 to 10 mV | -0.6 mV | tt | model against extracted | K |
| Reset in a read and in a write, wrong bits read back from all 16 rows | 0 | 0 | ss_cold 125 C, ff_hot -40 C | extracted | K |
| Far word line of the cut access as the reset lands, of VDD | at least 90% | 92.6% | ss_cold, 125 C | extracted | K |
| Sense amplifier offset, sigma of 30 samples | at most 14 mV | 12.2 mV | ff_hot, -40 C | schematic, extracted loads | K |
| Sense amplifier offset, systematic | -8 to 8 mV | -5.5 mV | ff_hot, -40 C | schematic, extracted loads | K |
| Bitline split as SAE reaches the last columns, worse of 0x5555 and 0xFFFF | at least 92 mV | 114.5 mV | ss_cold, 1.08 V, 125 C | extracted | K |
| Write trip of the cell | at least 120 mV | 172.7 mV | sf, 1.32 V, 125 C | extracted | K |
| Footer off current over the row's leakage | at most 0.2 | 0.148 | fs, 125 C | extracted | K |
| SRC at the far cell under a row's read | at most 80 mV | 69.8 mV | ff_hot, -40 C | extracted | K |
| Idle SRC level, every row | 150 to 350 mV | 185.2 to 288.3 mV | fs 125 C, ss_cold -40 C | extracted | K |
| Outputs holding the word read at the end of `read_access`, wrong bits | 0 | 0 | every corner, -40 and 125 C | extracted | K |
| Storage nodes not at a rail at the idle point | 0 | 0 | every corner, -40 and 125 C | extracted | K |
| Checkerboard load cells that changed state | 0 | 0 | every corner, -40 and 125 C | extracted | K |
| Time points with WEN high while precharge is on | 0 | 0 | every corner, -40 and 125 C | extracted | K |
| Unselected rows whose SL or WL rises | 0 | 0 | every corner | extracted | K |
| Column reads latched wrong | 0 | 0 | every corner | extracted | K |
| Drawn array alone in retention | at most 4 uA | 0.92 uA | ff_hot | extracted | K |
| Drawn array alone, storage nodes off their rail and cells off the checkerboard | 0 | 0 | every corner | extracted | K |
| DRC and LVS of the cell, footer and array | no error, match | met | | layout | K |
| N+ areas farther than 20 um from a tie (own script) | 0 | 0, farthest 2.96 um | | layout | K |
| Spaces beside wide metal under the rule (own script) | 0 | 0, least 0.240 um | | layout | K |

The 0.30 stretch ratio is met at ff_hot (0.243), fs (0.213) and tt (0.288)
at 125 C and missed at ss_cold (0.362) and sf (0.468) at 125 C, where the
periphery, which nothing cuts in idle, is a large share of a small total.
A narrower word-line driver pull-up (4.0 um) and sense tail (1.0 um) and
two-inverter PRE_N and WEN buffers cut the idle current at every corner at
125 C (ff_hot from 1.633 to 1.520 uA, sf from 0.277 to 0.244 uA). The split
by block and the five attempts, three of them with a cut driver supply that
the specification's plain periphery rules out, are in the design notes
("Idle current against the footers-on current"). The row lines' resistance
and capacitance are measured from the drawn core (`menvig/measure_lines.py`)
and follow the res and cap corners. The sense offset bench runs the column's
transistors as schematics with the drawn core's bitline and SAE loads. The
core's area is 6510 um2 (95.6 x 68.1 um with its footers and dummy ring).

| Run | Command |
|---|---|
| K | `.ci/run` (that is, `make test`) on a clean clone of ba84c12 with an empty `HOME`, held to two cores with `taskset -c 0,1` as on the CI machine: menvig and sram_array both SIGNOFF PASS, with the two stretch rows above missed and printed, and all five planted faults caught. Every figure above came out as in run H at c94efc7, the run that the datasheet's plots were drawn from |
| J | The same on a clean clone of d27b593, on eight cores, with the same figures |
| Q | The same as K on a clean clone of f05f0e3, on another machine, held to two cores: both SIGNOFF PASS, every figure in the tables above as in run K, and the CPU times below |
| N | Q on eight cores, with the same figures as Q |
| B2 | `signoff sim signoff/menvig.toml model --corner ss_cold --at temp=125` at c94efc7, outside CI, for the datasheet's access budget |
| L2 | `signoff sim signoff/menvig.toml read_access --corner ff_hot --at vdd=1.32 --at temp=-40` at c94efc7, outside CI, for the fastest read and the first output change |
| P | `python3 flow/run_flow.py` (the command of `sequencer_flow`) at 8cd4149, outside CI: the power section of its `6_finish.rpt`, and the activity of the ports and of `sae` from `get_property ... activity`, typed by hand into OpenROAD on its final database (no committed script repeats it). Its route and slack figures equal run K's |
| C | `make crossings` at a79f0ef, outside CI (design notes, "Corner crossings") |
| M | `make` on a clean clone of bf5d885 with an empty `HOME`, on two cores |

Nothing is pending: `signoff/pending` is empty. The two stretch rows are
missed and printed in every run; they gate nothing, so signoff keeps no
pending row for them.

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
with the values in `values.csv` beside it. `make test` took 72 minutes on
two cores (run Q) and 24 minutes on eight (run N), 133 CPU-minutes in all,
and 53 minutes and 99 CPU-minutes on the faster machine of run K. Its last
line for each configuration is signoff's verdict: only `SIGNOFF PASS` is
signed off, and `SIGNOFF OPEN` means that every failure is on the list of open items in
`signoff/pending`.

Two targets run outside CI: `make crossings` runs each block's shortest bench
at the corner crossings, and `make idle-split` splits the idle current and the
current with every footer held on by block and leakage path at the five
corners at 125 C (about 5 CPU-minutes), into `build/idle_split`.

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
| `spice/` | Levels above the leaves, one subcircuit a file; `menvig_macro.sp`, `sram_row.sp`, `sram_array.sp` and `sram_array_lvs.sp` are typed out by the scripts beside them, the array's from the line values in `array_lines.json`, which `menvig/measure_lines.py` measures from the drawn core |
| `layout/` | The Magic script that draws the core, and the script that renders its picture |
| `rtl/` | The sequencer `menvig_seq` |
| `model/` | The real-number SystemVerilog model of the macro, `menvig_model` |
| `tb/` | The sequencer's d_cosim driver for the transistor benches, its self-checking bench around the model, the model's corner bench, and the scripts that run them |
| `flow/` | The stock OpenROAD flow's configuration for the sequencer, and the script that runs it |
| `benches/` | ngspice decks, one for each figure group; the two margin decks are typed out by `margin_benches.py`, and the model's block decks by `model_benches.py`; `idle_split.sp` runs outside CI |
| `menvig/`, `tests/` | Stimulus writer, butterfly measurement, the model bench, the measurement of the drawn core's lines and the layout rule scripts, with their pytest tests, cases and planted faults |
| `signoff/` | The two configurations, the copied limits and the open items |
| `doc/` | Datasheet, design review, design notes, the plots and the script that draws them |

## CPU time

Run Q took 132.6 CPU-minutes in all (user and system time of `.ci/run` and
everything it started) and 71.9 minutes on two cores. Its longest run, the
full array, took 14.3 minutes. That is over the 100 CPU-minutes that CI is
allowed. Run K ran the same benches in 98.8 CPU-minutes and 53.4 minutes on
two cores of another machine, and between ba84c12 and f05f0e3 only documents
changed. Most benches ran 20 to 60 % longer in run Q, and every figure in
the tables above came out the same, so the difference is the machine's. CI
has to lose about a quarter of its time before it meets its budget on a
machine like that of run Q. Run N, on eight cores of that machine, took 131
CPU-minutes and 23.7 minutes.

Each figure below is the mean time of one run in run Q, from its command
file to its last output file, which for one ngspice thread with a core of
its own is close to its CPU time. The flow runs on two threads, so its time
here includes the share of a core that it gave to the run beside it. The
sram_array layout checks are signoff's own times for DRC, LVS and
extraction. The planted faults rerun `column` and `model` at five corners
each, `sequencer_bench` twice and the core's LVS, 716 s on two cores for
the menvig faults. Under the planted word-line driver fault the whole
macro's read in `model` is slow to converge and, at sf, stops short, so
those runs take about twice as long. `read_access` reads two macros, the
benign word and the one that the bitline coupling hurts most, and `model`
runs a whole-macro read, idle point and hold curve of its own at each
corner. The largest shares are `checkerboard` (27 minutes), the margin and
offset runs (29 minutes), `model` with its fault (33 minutes) and
`full_array` (14 minutes).

| Configuration | Bench or check | Runs in CI | CPU time of one run | Measured in |
|---|---|---|---|---|
| menvig | checkerboard | 10 | 159 s | Q |
| menvig | full_array | 1 | 14.3 min | Q |
| menvig | read_access | 10 | 75 s | Q |
| menvig | reset_access | 2 | 279 s | Q |
| menvig | supply_current | 1 | 4.2 min | Q |
| menvig | idle | 11 | 16 s | Q |
| menvig | decoder | 5 | 19 s | Q |
| menvig | column | 5, and 5 more under a planted fault | 26 s, 52 s under the fault | Q |
| menvig | footer | 10 | 0.5 s | Q |
| menvig | write_margin | 20 | 0.4 s | Q |
| menvig | hold_margin | 300 | 1.7 s | Q |
| menvig | read_margin | 300 | 1.6 s | Q |
| menvig | sense_offset | 310 | 2.3 s | Q |
| menvig | model | 5, and 5 more under a planted fault | 136 s, 258 s under the fault | Q |
| menvig | sequencer_bench | 1, and 2 more under planted faults | 1.0 s | Q |
| menvig | sequencer_flow | 1 | 102 s on two threads | Q |
| sram_array | DRC, LVS and extraction of three cells | 1 | 49 s | Q |
| sram_array | array_retention | 5 | 20 s | Q |
| sram_array | layout_rules | 1 | 4 s | Q |
