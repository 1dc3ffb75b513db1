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

## Ports

The macro is the sequencer `menvig_seq` and the transistor block
`menvig_macro`, which the sequencer's registered outputs drive directly.

| Pin | Direction | Supply | Driven by | Function |
|---|---|---|---|---|
| `clk` | in | sequencer | the system | 800 MHz clock, eight cycles an access |
| `rst_n` | in | sequencer | the system | asynchronous reset, low active; clears every register and leaves the macro idle |
| `req` | in | sequencer | the system | starts an access on a rising `clk` edge when `busy` is low or in the access's last cycle |
| `we` | in | sequencer | the system | 1 writes `din`, 0 reads; sampled with `req` |
| `addr[3:0]` | in | sequencer | the system | word address; sampled with `req` |
| `din[15:0]` | in | sequencer | the system | write data; sampled with `req` |
| `busy` | out | sequencer | a register of `menvig_seq` | high from the access edge through the access's eighth cycle |
| `q[15:0]` | out | `VDD` | the column output latches | read data, held until the next read |
| `VDD` | supply | | | 1.08 to 1.32 V |
| `VSS` | ground | | | |

Inside the macro the sequencer drives `A[3:0]`, `D[15:0]`, `SEL_EN`,
`WL_EN`, `PRE_N`, `WEN` and `SAE` of `menvig_macro` from its registers
`a_q`, `d_q`, `sel_en`, `wl_en`, `pre_n`, `wen` and `sae`. In the benches a
kit buffer (`sg13g2_buf_1`) drives each of those pins and the next stage
loads each `q`. The sequencer has its own supply pin; the limits on supply
current count `VDD` of `menvig_macro` alone.

## Timing of one access

An access starts on the rising `clk` edge at which `req` is high and `busy`
is low (or `busy` is in the access's last cycle, so accesses can run back to
back at 100 MHz). That edge is the access edge, phase 0.

| Signal | Requirement |
|---|---|
| `req`, `we`, `addr`, `din` | stable from the falling `clk` edge before the access edge to the falling edge after it (625 ps each side) |
| `q` after a read | valid at most 5 ns after the access edge (READ_WORST ns at worst, extracted core) |
| `q` held | until 3.5 ns after the next read's access edge at the earliest (READ_BEST ns is the fastest read); a write leaves `q` as it was |
| next access | on the eighth edge after the access edge, or later |

| Phase | Read | Write |
|---|---|---|
| 0 | `sel_en` high (footer closes), `pre_n` high (precharge off) | the same; `d_q` takes the data |
| 1 | `wl_en` high | `wl_en` high, `wen` high |
| 2 | `sae` high, `wl_en` low; the output latch captures | |
| 3 | | `wl_en` low |
| 4 | `sae` low | `wen` low |
| 5 | `pre_n` low, `sel_en` low (the row goes back to retention) | the same |
| 6, 7 | idle | idle |

## Corners

signoff judges every row at the corners below; rows that must reach both
ends of the temperature range run each corner at -40 and 125 C as well.

| Corner | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.20 V | 25 C | typical |
| ss_cold | slow | 1.08 V | -40 C | worst case (wcs) |
| ff_hot | fast | 1.32 V | 125 C | best case (bcs) |
| sf | slow NMOS, fast PMOS | 1.08 V | -40 C | typical |
| fs | fast NMOS, slow PMOS | 1.08 V | 125 C | typical |

The crossings that the ranges allow (slow and cold, fast and hot at 1.08 V,
fast devices with worst-case wires and slow devices with best-case ones) are
run by `make crossings` outside CI and recorded in the design notes.

## Results

Each row gives the worst value over the corners that its limit names, with
the corner where it was found, its source and the run (listed under the
table) that made it. "Extracted" means the bit cell and footer are the
extracted layout and the rest is schematic.

RESULTS_TABLE

RESULTS_NOTES

| Run | Command |
|---|---|
RUNS_TABLE

What is not built yet (the model, the sequencer's own bench and flow, the
datasheet and two of the planted faults) is listed in `signoff/pending`.

## Use

Two commands do everything, from the project's root:

| Command | What it does |
|---|---|
| `make` | Netlists the xschem leaves, builds the sequencer for d_cosim, writes the bench stimuli, draws the core and runs the checkerboard at the typical corner |
| `make test` | pytest, then `signoff run` on every configuration in `signoff/` (CI runs it through `.ci/run`) |

`make` takes about MAKE_MINUTES minutes on two cores. On success its last lines
are signoff's rows for the checkerboard, such as `row checkerboard_corners,
met ...: 0 bits (at most 0)`, and it writes the table of figures to
`build/signoff/menvig/spec/table.md` (values in `values.csv` beside it).
`make test` takes about CI_MINUTES minutes on eight cores and CI_CPU
CPU-minutes in all. Its last line is signoff's verdict for each configuration:
only `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that every failure
is on the list of open items in `signoff/pending`.

The build needs ngspice 45 with d_cosim, Icarus Verilog, xschem, Magic,
Netgen, KLayout with its Python module, Python 3 with pytest, and the IHP
SG13G2 PDK. `PDK_ROOT` defaults to `/opt/pdk`, and `make` stops at once with
a message when the kit is not there. An empty or unwritable `HOME` is
replaced by `build/home`, since xschem needs a `.xschem` folder. It also needs
`signoff`, the project's sign-off tool, which runs every bench at each corner
and holds each figure to its limit. Its last line is the verdict.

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

CPU_INTRO

| Configuration | Bench or check | Runs in CI | CPU time of one run | Measured in |
|---|---|---|---|---|
CPU_TABLE
