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

## Results

Every figure below comes from the schematic: netlisted leaves, hand-written
or script-typed levels above, and estimated wire loads. Nothing is drawn yet.
Each row gives the worst value over the corners that its limit names, with
the corner where it was found and the run (listed under the table) that made
it.

| Figure | Limit | Value | Worst at | Run |
|---|---|---|---|---|
| Checkerboard bit errors, critical row and column | 0 | 0 | every corner, -40 and 125 C | F |
| Full array bit errors | 0 | 0 | tt | F |
| Read access, access edge to latched data | at most 5 ns | 4.08 ns | ss_cold, 1.08 V, 125 C | C |
| Read access, stretch | at most 3.5 ns | 4.08 ns, missed | ss_cold, 1.08 V, 125 C | C |
| Idle current, rows in retention | at most 8 uA | 1.53 uA | ff_hot | G |
| Idle over footers held on, stretch | at most 0.30 | 0.45, missed | sf, 1.08 V, 125 C | G |
| Hold margin, lowest of 30 samples | at least 100 mV | 252.2 mV | ff_hot, 1.08 V, 125 C | D |
| Read margin, lowest of 30 samples | at least 100 mV | 233.4 mV | fs, 1.08 V, 125 C | D |
| Supply current at 100 MHz, reads and writes | at most 400 uA | 117.0 uA | tt | E |
| Model idle current against transistors | within 25% | not built | | |

The stretch ratio is met at the corners that set the leakage (0.24 at ff_hot
and 0.22 at fs, both 125 C) and missed at ss_cold and sf at 125 C (0.35 and
0.45), where the periphery's share of a small total is larger. The source
line of the read row sits at 12 to 22 mV as its far word line rises
(`src_at_wl_mv`), the bitline split as SAE reaches the columns is at least
104 mV (`split_at_sae_mv`, ss_cold, 125 C), both from run C, and the idle
level of SRC lies between 185 and 289 mV at every corner (run G).

| Run | Command |
|---|---|
| A | `signoff sim signoff/menvig.toml checkerboard --corner tt,ss_cold,ff_hot,sf,fs -j 5`, before the word-line driver was widened; CPU time only |
| B | `signoff sim signoff/menvig.toml full_array --corner tt`, before the word-line driver was widened; CPU time only |
| C | `signoff sim signoff/menvig.toml read_access --corner tt,ss_cold,ff_hot,sf,fs -j 5` |
| D | `signoff sim signoff/menvig.toml hold_margin read_margin decoder column footer --corner tt,ss_cold,ff_hot,sf,fs -j 7` (hold and read margin only; the cell and row have not changed since) |
| E | `signoff sim signoff/menvig.toml supply_current --corner tt` |
| F | `make test` on a clean clone, the CI pass (`signoff run signoff/menvig.toml`, verdict SIGNOFF OPEN, every failure pending) |
| G | `signoff sim signoff/menvig.toml decoder idle --corner tt,ss_cold,ff_hot,sf,fs -j 6` |

What is not built yet (the model, the sequencer's own bench and flow, the
drawn array, the datasheet and three of the planted faults) is listed in
`signoff/pending`.

## Use

Two commands do everything, from the project's root:

| Command | What it does |
|---|---|
| `make` | Netlists the xschem leaves, builds the sequencer for d_cosim, writes the bench stimuli and runs the checkerboard at the typical corner |
| `make test` | pytest, then `signoff run` on every configuration in `signoff/` (CI runs it through `.ci/run`) |

The build needs ngspice 45 with d_cosim, Icarus Verilog, xschem, Python 3
with pytest, and the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`).
It also needs `signoff`, the project's sign-off tool, which runs every bench
at each corner and holds each figure to its limit. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failure is on the list of open items in `signoff/pending`.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | Leaf cells, symbol and schematic each |
| `spice/` | Levels above the leaves, one subcircuit a file; `menvig_macro.sp` is typed out by `menvig_macro.py` |
| `rtl/`, `tb/` | The sequencer and its d_cosim driver for the transistor benches |
| `benches/` | ngspice decks, one for each figure group |
| `menvig/`, `tests/` | Stimulus writer and butterfly measurement, with their pytest tests and planted faults |
| `signoff/` | The configuration, the copied limits and the open items |
| `doc/` | Design review and design notes |

## CPU time

Each bench at tt, one ngspice thread a run. The transient benches run the
whole macro with the sequencer under d_cosim, and each access costs about
50 CPU-seconds, so the checkerboard and the full array stay well above the
plan's five minutes a transient. A full CI pass therefore takes longer than
the 30 minutes it aims at, and the full array sets its length: in a CI pass
before the word-line driver was widened, the spec check took 45 minutes on
8 cores and the planted fault 2 minutes more.

| Bench | Runs in CI | CPU time of one run | Measured in |
|---|---|---|---|
| checkerboard | 10 | 7.7 min (mean of the 10 corner runs) | run A |
| full_array | 1 | 35.7 min | run B |
| read_access | 10, and 10 more under the planted fault | 59 s | one run at tt, 125 C |
| idle | 10 | 39 s | `signoff sim signoff/menvig.toml idle --corner tt` |
| supply_current | 1 | 10.0 min | run E |
| hold_margin | 300 | 1.4 s | one nominal run at tt |
| read_margin | 300 | 1.9 s | one nominal run at tt |
| decoder | 5 | 71 s | `signoff sim signoff/menvig.toml decoder --corner tt` |
| column | 5 | 20 s | `signoff sim signoff/menvig.toml column --corner tt` |
| footer | 10 | 1 s | `signoff sim signoff/menvig.toml footer --corner tt` |
