Menvig design notes
===================

These notes keep each design failure met while the macro was built, with its
cause and the fix, and the runs that the specification asks to be recorded
outside CI. The older notes give figures from the schematic (netlisted
leaves, hand-written levels above, estimated wire loads). Since the core was
drawn, the benches simulate the extracted bit cell and footer, and a note
says which of the two a figure comes from.

Footer of minimum length
------------------------

The plan asked for a long-channel footer (0.4 to 0.5 um) to get less off
current per unit of on conductance. On this kit the opposite holds for lv
NMOS: a longer device both leaks more and conducts less. Per um of width, with
the on conductance taken at VGS = VDD and VDS = 50 mV and the off current at
VGS = 0 and VDS = 0.25 V:

.. list-table::
   :header-rows: 1

   * - Corner
     - L (um)
     - On (mS/um)
     - Off (nA/um)
   * - ff_hot
     - 0.13
     - 1.29
     - 2.67
   * - ff_hot
     - 0.4
     - 0.54
     - 20.5
   * - ff_hot
     - 0.5
     - 0.44
     - 22.6
   * - tt
     - 0.13
     - 1.37
     - 0.0083
   * - tt
     - 0.5
     - 0.58
     - 0.105

A 0.4 to 0.5 um footer is 18 to 30 times worse per unit of on conductance, so
the footer stays at 0.13 um, split in four fingers. These device figures come
from a characterisation deck that is not part of the project.

Footer off current over 20% of the row at 125 C
-----------------------------------------------

The first footer (4.5 um) was wide enough for a full row's read current, and
its leakage came to 23 to 31% of the row's at 125 C (tt 0.29, fs 0.31). We
lengthened the access device from 1.0 to 1.5 um, which cuts the row's read
current, narrowed the footer to 3 um and widened the pull-down to 0.9 um, so
the row's own leakage outweighs the footer's. The pull-up went from 0.5 to
0.75 um long to keep the write ratio. The ``footer`` bench now gives a ratio
of at most 0.156 (fs, 125 C) and an idle SRC between 185 and 289 mV over the
five corners and both temperature ends. The cost is array leakage of about
0.93 uA at ff_hot, above the plan's 0.25 uA line but far under the limit.

Read margin overstated with SRC free
------------------------------------

The first read-margin bench swept one cell at a time with SRC free. The
current of the force source through the pull-down lifted the shared SRC and
moved the trip point, which overstated the margin by about 31 mV at tt (389
against 358 mV). SRC is now pinned at each node of the line at the level the
row's operating point solved, and all 16 cells are swept at once.

Operating point of the whole macro left every cell metastable
-------------------------------------------------------------

The idle operating point of the full macro needs gmin stepping, and ngspice
drops ``.nodeset`` values there. Every cell then settled at q = qb (0.83 V at
tt), the idle current read 12.9 uA at tt and the unsettled count was 768, the
whole array. The idle bench now sweeps a control ``set`` from 1 to 0: a
behavioural current holds each cell's high node at VDD and vanishes at
``set`` = 0, and each sweep point starts from the one before, so the last
point is the free operating point with every bit in place. The transient
benches use ``.ic`` on the high nodes only, which ngspice holds through the
whole initial operating point. Pinning the low node as well would drag the
row's SRC to VSS through the on pull-down, so the low node is left to settle
at SRC as it does in retention.

Retention window at -40 C
-------------------------

When SL falls after an access, the gate overlap of the footer kicks SRC below
VSS, and SRC then floats back up at the rate the row's leakage allows. At
125 C it is back at the clamp level well inside the 100 us window (199 mV at
both ends of the window at tt). At -40 C it is not: at the end of the window
the critical row's SRC stands at 188 mV at tt against 246 mV at the operating
point, at 93 mV at sf against 269 mV, and at 33 mV at ss_cold against 289 mV
(run A of the README). The cold checkerboard therefore reads the retained
rows after the window with SRC below its idle level, and the clamp level
itself is covered by the reads that start from the retention operating point.
The plan expects milliseconds to settle cold, and a window that long would
cost the transient far more than it has.

Transient benches over their CPU budget
---------------------------------------

The plan gives each transient about five minutes on one thread. The first
checkerboard took 15.5 CPU-minutes at tt, and a read of 20 ns took 5.5
minutes. Three changes brought the checkerboard to about 8 minutes. KLU as
the sparse solver halved the cost of a time step. The retention window runs
with a maximum step of 100 ns, since nothing switches while the clock is
stopped, and the read benches cap the step at 0.2 ns, which moved the access
time by 9 ps and saved a quarter of the run. The load rows of the checkerboard
are no longer read through the sequencer; a behavioural source in the bench
compares every load cell with its start word instead, which halved the number
of accesses. Each access of the whole macro still costs about 50
CPU-seconds, almost all of it in the evaluation of some 2,500 PSP devices, so
the full array (48 accesses) stays far over budget and sets the length of a
CI pass.

That pass took 171 CPU-minutes, which a 2-core CI machine can't fit into its
120 minutes once the drawn core, the offset bench and the model are added.
ngspice drops trtol to 1 whenever an XSPICE device is present, so the
whole-macro transients now set ``xtrtol=7`` (its usual value), and the read
benches run at reltol 1e-3. We compared the two on ``read_access`` at all
ten corner points on the schematic: one read took 28 CPU-seconds against 56,
the access time moved by at most 20 ps (0.5 %) and the split at SAE by at
most 10 mV (5 %, at ff_hot, 125 C; 4 % at the worst corner, ss_cold, 125 C).
At reltol 1e-3 the checkerboard at tt, -40 C stopped on a time step too small
as a cell flipped in its third access. Tighter reltol (1e-4) ran it but cost
twice the time, and a 1 Tohm shunt on every node ran it too but pulled the
cold idle SRC from 288 to 200 mV at ss_cold, so the checkerboard and the full
array run at reltol 5e-4, which passed all ten checkerboard runs with the
same SRC levels as 1e-4. The checkerboard now makes eight accesses instead of
ten (the reads before the retention window were dropped, and every read
still returns the complement of the word before it), and its retention
window runs with a maximum step of 1 us. With the drawn core a checkerboard
run takes about 125 CPU-seconds against 7.7 minutes. The margin benches
sweep in 10 mV steps instead of 5 mV, which moved no margin by more than
0.7 mV at tt, ff_hot and fs and halved their runs, and ``decoder`` steps at
10 ps instead of 2 ps, which moved its delays by under 1 ps at ss_cold and
took a run from about 70 to 19 CPU-seconds.

Row decoder speed and leakage
-----------------------------

The first decoder leaked 465 nA at ff_hot with every driver on VDD, and SL took
1.03 ns at ss_cold because a minimum inverter drove each predecode line and a
small NAND3 drove a large driver gate. A cut with switched driver supplies
leaked less, but the specification keeps every block other than the array
plain, so the drivers went back on VDD and were sized for their real loads.
The plan's 200 fF on SL proved far too high: the 3 um footer gate and 40 um of
wire come to about 13 fF. Each driver has one long PMOS (0.35 um), which gives
a better ratio of on current at ss_cold to off current at ff_hot than a stack
of two short ones. The word-line driver was first sized at ss_cold, and fs
then gave 0.79 ns, since at fs the PMOS is slow while the NAND3 is fast.

SRC falls below 50 mV 0.97 ns after SEL_EN at ss_cold in the ``decoder``
bench, but that bench drives SEL_EN straight from a kit buffer. In the macro
the flip-flop delay, the bridge and the pin buffers come first: with the drawn
core and the faster NAND3 below, the far end of row 15's SRC is under 50 mV
0.53 ns into phase 1 at ss_cold, 125 C (0.48 ns at -40 C), still 0.87 ns
ahead of the far word line. When SL falls the footer's overlap kicks SRC to
-3.8 mV at most, not the -0.1 V that the plan feared.

The address and SEL_EN change on the same clock edge, so a select line of
the old row can pulse while the address settles (row 0 reaches about 1 V for
0.3 ns when the address goes from 0 to 15). That only closes the row's
footer for a moment and pulls its SRC toward VSS, which does no harm to the
data. A word line must never pulse: ``decoder`` now checks every unselected
word line over the whole run, not just while WL_EN is high, and prints the
highest select-line pulse as ``sl_glitch_v``.

Bitline split at SAE in the macro
---------------------------------

The ``column`` bench drives its word line straight from a kit buffer at the
phase edge, with the cell's source on VSS, and its split at SAE (at least
664 mV) says little about the macro. In the macro the word line reaches the
far cell about 1.4 ns after the phase-1 edge, against 0.8 ns in the plan's
budget, because the bridge, the pin buffers and the decoder come first, and
the long-channel driver then rises slowly. ``read_access`` now prints the
split at the last two columns as SAE reaches them. With a 1.4 um driver PMOS
it was 64 mV at ss_cold, 1.08 V, 125 C (130 mV at -40 C), which is under the
plan's 150 mV and only four to five sigma of the sense amplifier's offset.
Doubling the driver PMOS to 2.8 um raised it to 104 mV (183 mV at -40 C); a
4.2 um PMOS gave only 110 mV, since the word line is then no longer the limit.
The wider driver costs about 36 nA of idle current at ff_hot (decoder 178 nA
against 142 nA) and brings the worst word-line rise to 0.52 ns. The split is
now above five sigma of the offset but still short of 150 mV hot; it is on
the list of open items until the offset bench holds it.

Drawing the core made it worse. The extracted cell put the two bitlines
0.31 um apart on Metal3, coupled by 0.7 fF a cell: as BL falls during a read
it drags BLB down with it, and the split at ss_cold, 125 C fell to 77 mV
(121 mV at tt). We first spread the bitlines 2.2 um apart with a Metal2 jog
from the drain contacts, which cut the coupling to 0.25 fF a cell, but the
word line still came too late, so we timed its path (ss_cold, 125 C, drawn
core, from the phase-1 edge): 0.51 ns to the bridge, 0.1 ns in the pin
buffer, 0.32 ns in the macro's WL_EN buffer, 0.22 ns in the NAND3 and 0.51 ns
in the word-line driver, which now carries 32 long access gates and its wire
(about 140 fF). Each step was tried in turn on the same run:

.. list-table::
   :header-rows: 1

   * - Change
     - Split at SAE, ss_cold, 125 C
   * - drawn core, bitlines apart
     - 77 mV
   * - WL_EN buffer of 2 and 8 inverters (was 1 and 3)
     - 90 mV
   * - and a 5.6 um driver PMOS (was 2.8 um)
     - 100 mV
   * - and a 0.9 um NAND3 stack (was 0.45 um)
     - 146 mV

The NAND3's stack was the real limit: it could not pull the wider driver's
gate down fast. The access time did not grow, since SAE still fires on the
phase-2 edge, and the phase plan is unchanged. The cost is leakage of
the wider driver PMOS and NAND3 stacks, given under the idle figures in the
README. A later or self-timed SAE would have cost access time, and a larger
input pair would have loaded the bitlines.

Sense amplifier offset and latch loads
--------------------------------------

The first output latch loaded OUTB more than OUT, and at ff_hot the sense
amplifier read a 150 mV split the wrong way. The latch now puts equal loads on
S_N and R_N. With small latch NMOS (0.8 x 0.13 um) their mismatch dominated
the offset, because the input pair at high overdrive refers it to the input,
and a 16-seed run gave 35 to 37 mV of sigma. Larger latch NMOS (1.6 x 0.26 um)
and input pair (2.4 x 0.18 um) brought it to 13 to 17 mV, so five sigma stays
under the 150 mV split. That run used a stepped-input deck outside the
project.

The offset bench ``sense_offset`` now measures it with the real loads: one
column's periphery with its output latch, 22 fF floating bitlines (16
extracted cells and the two dummy rows) and SAE through the macro's column
buffer and the estimated 88 um SAE line. The bitlines
start apart by a split, SAE fires, and a bisection of seven steps over
+-100 mV finds the split at which the decision flips (1.6 mV resolution).
With the latch NMOS at 1.6 x 0.26 um and the latch PMOS at 0.5 x 0.13 um the
sigma over 30 samples was 11.8 to 15.1 mV, the worst at ff_hot, 125 C
(schematic, 35 fF bitlines, 45 um SAE line). Doubling the latch NMOS to
3.2 x 0.26 um and making the PMOS 1.0 x 0.26 um (four times the area) brought
ff_hot, 125 C to 12.3 mV, while a larger input pair alone added bitline load
for little gain. The latch devices carry no bitline load, so we took that
change. With the drawn core's loads the sigma is 10.8 to 12.5 mV over every
corner and both temperatures, the worst at ff_hot, -40 C.

The bench also shows a systematic offset that depends on what the output
latch holds: -6.6 mV at ff_hot, 125 C with ``q`` at 0, and +2.7 mV with ``q``
at 1, because the latch's input devices load OUT and OUTB differently in each
state. The bench starts with ``q`` at 0, the worse state.

Near the flip point the decision is slow. At ss_cold, 125 C with the bitlines
8 mV from the flip, OUT and OUTB both fall to about 0.4 V and are only 0.1 V
apart at the end of the run, 0.6 ns after SAE, though the gap grows steadily
and keeps its sign. The bench takes that sign as the decision. In the macro
at the same corner, with 145 mV of split, the winning output dips to 0.73 V
before it recovers. Every read of the checkerboard now changes ``q``, so a
read that returns the value ``q`` already holds is covered by ``column``
alone: its last read repeats a 0, and ``q`` peaks at 5 to 26 mV over the
five corners. The rows hold the
sigma at 14 mV and the systematic part within 8 mV, and the split at SAE at
92 mV or more, which is six sigma plus the systematic part.

Metastable write driver at ss_cold
----------------------------------

A stacked pull-down in the write driver's D_N inverter left a floating node at
-40 C. The direct solve failed, and the fallback found the symmetric mid-rail
solution for the cell and the latch in the column bench. The inverter now has a
single pull-down.

Transient benches that passed without running
---------------------------------------------

A checkerboard program that held only the retention step passed every row
with no read and no write, since ``bit_errors`` counted only the reads that
happened. Each transient deck now states the reads and writes its program
must make (``+reads:N +writes:N`` to the driver), and the driver counts every
bit of a missing or extra access as an error. ``read_access`` and
``supply_current`` also count the SAE and WEN pulses at the last column and
print no figure when the count is wrong. Every file that a bench reads from
``build/benches`` is a target of ``make stimuli``, and the leaves are
netlisted on every build, so a stale or hand-edited netlist never reaches a
bench.

Sequencer output delay
----------------------

The d_cosim model's own output delay defaulted to 1 ns, so every sequencer
output reached the macro 1 ns after Icarus made it, on top of the flip-flop
delay of the harness, and the driver's sample of ``q`` landed 1 ns early
against the macro. Setting it to 1 ps broke every transient with "time
reversal in Icarus Shim VPI": when an output comes later than the delay
allows, d_cosim cuts the analog step back to a time that Icarus has already
passed. The delay is now the flip-flop's clock-to-output fall (0.398 ns), and
a buffer adds the rise's extra 31 ps. That is longer than any time step while
the clock runs, and it is what the harness means. The access edge marker
leaves the model with the same delay, so ``read_access`` takes it back off,
and the marker ramps over 100 ps, so the edge is timed on a net that the
simulator resolves.

Leaf schematics redrawn
-----------------------

The leaves were first typed out by two scripts as grids of devices with a
label on every pin. They are now drawn with wires, PMOS above NMOS and the
cross-coupled pairs crossed, and the scripts are gone. Before the redraw every
leaf was netlisted with the Makefile's xschem command and kept as a
reference. After it, each new netlist was compared with its reference: the
``.subckt``, port-information and ``.ends`` lines had to match exactly and the
device lines as a set (names, nodes, models and parameters), so only their
order could differ. All eleven matched.

Write trip
----------

Nothing held the write until ``write_margin``: the cell holds a 1 with its
word line and BLB at VDD and its source on VSS, and BL is swept down until
the cell flips. On the schematic the trip was 173 mV at worst (sf, 1.32 V,
125 C), where the long access device meets the long pull-up, and 343 mV at
best (fs, 1.32 V, -40 C). A project row holds it at 120 mV at every corner,
both temperatures and both supply ends, which leaves about 50 mV for the
mismatch of the access and pull-up devices.

Drawn core
----------

The core is drawn by ``layout/sram_core.tcl`` with Magic's device generators.
The cell is 4.9 x 3.765 um: the two 1.5 um access devices set the width. Its
right half mirrors its left, every gate runs vertically, and the only
difference between the halves is the height of the two Metal1
cross-coupling links. Odd rows are flipped, so a pair of rows shares its VSS
or VDD rail, well and taps. A ring of dummy cells, each a copy of the cell
with every terminal on VDD (so that LVS drops them), gives the edge cells the
same neighbours as the inner ones. Every cell has a substrate tap on its VSS
rail and a well tap on its VDD rail. Each row's footer and clamp sit at the
word-line driver end, past the dummy column.

The lines between the cells are measured on the drawn GDS by
``menvig/measure_lines.py``, which ``make generated`` runs on every build. It
follows each line from its label through its vias, counts the cuts of every
tap, and integrates length over width along the metal between the taps. The
result is committed as ``spice/array_lines.json``, from which
``spice/array_netlists.py`` types out the row and array netlists, and the
build stops when the drawing no longer matches it. The table gives the lines
at the kit's typical values.

.. list-table::
   :header-rows: 1

   * - Line
     - Layer and width
     - Resistance (typical)
   * - Word line
     - Metal1, 0.22 um; Metal3 entry past the footer
     - 2.45 ohm a cell, 14.4 ohm entry to the first gate
   * - Select line
     - Metal3 and Metal1 to four gate contacts
     - 23.5 ohm
   * - Source line
     - Metal2, 2.24 um
     - 0.19 ohm a cell, 9.1 ohm tap, 4.7 ohm to the footer
   * - Footer source
     - Metal1 rail, four Via1 to the VSS spine
     - 6.9 ohm
   * - Bitlines
     - Metal3, 0.2 um, 2.2 um apart
     - 1.66 ohm a row, 35.2 ohm tap
   * - VSS spine
     - Metal2, 1.2 um
     - 0.55 ohm a pair of rows

Every resistor in the netlists is written as squares of metal and cuts of
vias, and the sheet and cut values are taken from Magic's typical, high and
low extraction styles. The netlists pick the style from the corner sections
that every run loads: ``rsh_rsil`` of the kit's resistor section (7.98 at
res_wcs, 6.02 at res_bcs) selects the high or low values, so no deck sets a
switch. The worst via is 2.2 times typical (20 against 9 ohm), so a tap that
is three cuts high moves far more than a wire: the bitline tap goes from
35.2 to 62.2 ohm at wcs, while a word-line cell goes from 2.45 to 3.01 ohm.

The benches simulate the extracted bit cell and footer (capacitance only).
The script also extracts the whole array flat in Magic's three capacitance
styles and subtracts the tiled cells and footers, so the netlists add only
what the array has beyond them, keyed by ``cap_cpara`` (1.1 at cap_wcs, 0.9
at cap_bcs). At typical this is 1.18 fF between each BLB and the next
column's BL, which no cell sees, 0.14 fF more between BL and BLB, 1.7 fF on
each word line, 9.1 fF on each source line (mostly the neighbouring row's
source line, 0.33 um away), and 0.14 fF on each select line. An inner
bitline has 1.57 fF less to ground than its 16 lone cells, because the
neighbouring line takes fringe that a lone cell sends to ground, so its
ground share is a negative capacitor spread over its 16 taps. The cells'
own capacitance stays at the typical extraction in every corner.

The bitline coupling hurts a column whose high line runs beside a falling
one. Column c's BLB runs beside column c+1's BL, so the worst word is
0xFFFF, where every BLB falls beside a high BL, and 0x5555 is the benign
one. ``read_access`` therefore reads row 15 of a second macro on the same
control pins, holding 0xFFFF with its outputs at 0, and reports the worse
access time and the smaller split of the two. Both reads start from
retention, so every bit flips in each. On the extracted cells at ss, 1.08 V,
125 C the split fell from 147.3 mV (0x5555) to 132.0 mV (0xFFFF), while the
access time stayed at 4.18 ns, because SAE sets it. A single read of 0x0000
in the same corner gave 135.2 mV: it hurts column 14 but not column 15,
whose BLB has no neighbour. The second macro doubles the bench's transient,
and skipping the Newton iterations that the held start point never passes
(``option noopiter``) halves its operating point, so a run takes about 49
CPU-seconds against 24 before.

The first draw ran the bitline jog as tall as the via pads, 0.215 um from
the 2.24 um source line over a 1.3 um run. The kit's DRC deck passed it, but
our own wide-line script flagged 256 places under the 0.24 um that a wide
Metal2 line needs. The jog is now a narrower strap between the two pads.

The benches of single rows and columns took the drawn lines too. ``footer``
and the margin benches reach the precharge through the bitline of the far
row (28.2 ohm). ``column`` has the drawn bitline (1.66 ohm a row, the cells'
own wire capacitance) and the drawn word line (52.8 ohm, 70 fF at each end
for the other 15 cells); its old 0.4 fF a row would have counted the wire
twice.

The footer's off current was read from its device by name, which the
extracted leaf renumbers. ``footer`` now forces a second footer and clamp to
the row's idle SRC level and takes the current that goes when the footer's
gate is taken 0.15 V below VSS, which cuts its subthreshold current about 70
times and leaves the clamp's as it was. A deeper step let the drain's
gate-induced leakage in at -40 C and gave a negative share. The ratio moved
from 0.156 to 0.148 at fs, 125 C.

Own layout rule scripts
-----------------------

``menvig/layout_rules.py`` measures two of the kit's rules as the
specification states them. For LU.b it takes the N+ areas outside a well and
the substrate ties as the kit's deck derives them, grows the ties by a
128-sided polygon on a 20 um circle and counts every N+ area with any part
outside. The kit's deck only asks that an area touch the grown region. The
farthest N+ point is found by bisection on the radius to 0.01 um. For the
wide-line rule it keeps the parts of each metal wider than the rule's width
(shrink and grow by half of it), then looks for spaces to any metal of that
layer under the rule with a parallel run above 1, 10 or 50 um. Two wide lines
facing each other count too: the kit's form of this check lets each wide
line's own edge shield the other, and misses that case. The script also
checks that every port of the extracted ``sram_array`` is a label in the
GDS, so the figures are known to belong to the circuit that the benches
simulate. On the drawn core the farthest N+ point is 2.96 um from a tie and
the least space beside a wide line is 0.240 um.

Margin pilot
------------

The specification asks for a 30-sample pilot of hold and read margin at the
worst corner before the cell is drawn. It was run on the schematic, outside CI,
with these commands:

.. code-block:: sh

   signoff sim signoff/menvig.toml hold_margin read_margin --corner ss_cold --samples 30 -j 2
   signoff sim signoff/menvig.toml hold_margin read_margin --corner tt,ff_hot,sf,fs --samples 30 -j 2

.. list-table::
   :header-rows: 1

   * - Figure
     - Lowest of 30
     - Where
   * - hsnm_mv
     - 252.2 mV
     - ff_hot, 1.08 V, 125 C
   * - rsnm_mv
     - 233.4 mV
     - fs, 1.08 V, 125 C
   * - hsnm_mv at ss_cold
     - 335.4 mV (-40 C), 308.3 mV (125 C)
     - 1.08 V
   * - rsnm_mv at ss_cold
     - 319.9 mV (-40 C), 290.5 mV (125 C)
     - 1.08 V

Both clear the 100 mV limit with room. In the same samples the clamp's
mismatch spread a row's idle SRC from 128 to 320 mV, so some hot samples fall
below the 150 mV floor that the plan sets for the nominal level. The hold
margin already takes SRC from each sample's own solved row, so the margin
figures include that spread.

Corner crossings
----------------

Before the corners count as closed, each block's shortest bench is run once
where the specification's ranges cross: slow devices at -40 C, fast devices
at 125 C on the low supply, and the passives of one end against the
transistors of the other. These runs are kept outside CI. ``make crossings``
runs them, with the drawn core extracted, as:

.. code-block:: sh

   B="write_margin hold_margin read_margin footer idle decoder column sense_offset read_access"
   signoff sim benches/crossings.toml $B --corner ss_cold --at vdd=1.08 --at temp=-40 \
     --samples 0 -j 2 --out build/crossings/slow_cold
   signoff sim benches/crossings.toml $B --corner ff_hot --at vdd=1.08 --at temp=125 \
     --samples 0 -j 2 --out build/crossings/fast_hot_low
   signoff sim benches/crossings.toml $B --corner ff_wcs --at vdd=1.08 --at temp=125 \
     --samples 0 -j 2 --out build/crossings/ff_wcs
   signoff sim benches/crossings.toml $B --corner ss_bcs --at vdd=1.08 --at temp=-40 \
     --samples 0 -j 2 --out build/crossings/ss_bcs

``benches/crossings.toml`` includes the project's configuration and adds two
corners: ``ff_wcs`` (ff devices with wcs resistors and capacitors) and
``ss_bcs`` (ss devices with bcs passives). It is kept out of ``signoff/`` so
that CI does not run it. With ``--samples 0`` the hold and read margins are
taken without mismatch. The set below ran at commit a79f0ef and took 11
CPU-minutes.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss, 1.08 V, -40 C
     - ff, 1.08 V, 125 C
     - ff, wcs wires x1.23
     - ss, bcs wires x0.77
   * - write_trip_mv (at least 120)
     - 242.6
     - 203.7
     - not run
     - not run
   * - hsnm_mv, no mismatch
     - 362.1
     - 279.1
     - not run
     - not run
   * - rsnm_mv, no mismatch
     - 347.7
     - 251.3
     - 251.4
     - 347.8
   * - footer src_far_mv (at most 80)
     - 47.4
     - 49.7
     - 50.1
     - 47.0
   * - footer_off_ratio (at most 0.2)
     - 0.0001
     - 0.132
     - 0.132
     - 0.0001
   * - idle src_idle_min_mv (150 to 350)
     - 288.3
     - 182.4
     - not run
     - not run
   * - idle_ua
     - 0.48 nA
     - 1.44 uA
     - not run
     - not run
   * - decoder wrong_rows (0), sl_glitch_v
     - 0, 1.11 V
     - 0, 1.00 V
     - not run
     - not run
   * - column q_errors (0), sa_ns
     - 0, 0.41 ns
     - 0, 0.28 ns
     - not run
     - not run
   * - sense_offset offset_mv (-8 to 8)
     - -2.0
     - -4.3
     - not run
     - not run
   * - read_access access_ns (at most 5)
     - 4.14
     - 3.79
     - 3.80
     - 4.13
   * - read_access split_at_sae_mv (at least 92)
     - 224.2
     - 239.2
     - 238.4
     - 225.1

No block stopped working and no row missed within its own scope. Two stretch
rows missed, as they do at the corners: the read access against 3.5 ns, and
the idle ratio at -40 C (0.42), where that row does not apply. ``idle_current``
is stated for ff_hot alone and reads as not measured at -40 C, where 0.48 nA
looks to signoff like a figure that lost its prefix. ``make crossings`` ends
in an error because ``signoff sim`` judges every row at the corner it is
given.

The passive crossings first gave figures equal to those of their device
corners to the last digit. The benches' wires are plain resistors at the
kit's typical sheet values and the extracted capacitance has one corner, so
the res and cap corners reach nothing in them. We ran the word line, source
line, bitline and macro wires once more with their resistance scaled by the
kit's high and low sheet values (1.23 and 0.77 of typical) and their
estimated capacitance by 1.1 and 0.9, on ``footer``, ``read_margin`` and
``read_access``: the last two columns of the table. They move nothing by more
than 1 %. The extracted cell capacitance itself was not scaled, so the
passive crossing of the cells' own wiring is not covered. The row and array
netlists now take the kit's high and low via, contact and sheet values at
the res corners, and the array's own extraction in Magic's high and low
styles at the cap corners (see Drawn core). The crossings have not been run
again since.

Real-number model
-----------------

The model (``model/menvig_model.sv``) sums the idle current of its blocks,
each tabulated over 1.08, 1.20 and 1.32 V and -40 to 125 C, and chains the
delays of the read path. The ``model`` bench makes every table at the corner
it runs: ``benches/model_blocks.sp`` for the leakage of a row, its footer,
the decoder, a column and the pin buffers, ``benches/model_hold.sp`` for the
cell's hold margin at each grid point, and ``benches/model_read.sp`` for the
delays of the far cell's read. It then runs the whole macro's idle deck and
compares.

The first runs missed the 25 % limit at three corners (tt 44 %, ss_cold
133 %, sf 208 %; ff_hot 2.0 % and fs 0.5 %). We put 0 V sources into a copy
of the macro between its supply and each block and read their currents at
tt. The decoder, the columns and the buffers agreed with their block runs
within 3 %, but the array drew 5.14 nA where 16 row runs gave 9.68 nA. The
row bench fed its bitlines through 16 precharge devices from the same source
whose current it counted, so the gate current of those devices (0.28 nA a
row at tt) was counted in every row and again in the column runs. It grows
little with temperature, so it dominated the cold corners. The row bench now
holds its bitlines at the supply through their wires alone and counts only
what the access devices draw. The error is below 0.1 % at every corner (one
``signoff sim ... model`` run per corner, schematic with the extracted cell
and footer).

Two traps cost time while the bench was built. A ``.nodeset`` does not
survive a ``dc`` sweep in ngspice, so the cells' states are set by pulls that
the sweep of ``vset`` takes away, as in the idle deck, and the temperature is
swept outside them. In the read deck only the high storage nodes get an
``.ic``: a low node held at 0 V at the start would pull the row's SRC down
from its idle level.

A late bitline split used to stop the model bench with a failed ``meas``.
It now stands at the end of the run, so the split counts as late, and the
model's read of the far word is a figure (``model_read_errors``) rather than
an exit. A word-line driver with the select-line driver's 0.8 um pull-up,
which is the planted circuit fault, gives 16 wrong bits at ss_cold, and
0.10 ns of split before SAE at tt against 0.71 ns.

Model against the whole macro
-----------------------------

At a corner's own supply and temperature the model's idle current is the sum
of its block runs, and so is the whole macro's current, by Kirchhoff's
current law. ``model_idle_agreement`` can only catch a block deck that biases
its block differently from the macro there. Its access time was the slice's
own figure and its hold margin the single cell's, and neither was held
against a whole-macro bench. The ``model`` bench now makes three more
comparisons at every corner it runs, each with its own row:

.. list-table::
   :header-rows: 1
   :widths: 26 22 38 14

   * - Row
     - Figure
     - Whole macro
     - Limit
   * - ``model_offgrid_idle_agreement``
     - ``offgrid_idle_error_pct``
     - First point of ``benches/idle.sp`` between grid points
     - 25 %
   * - ``model_access_agreement``
     - ``access_error_pct``
     - ``benches/read_access.sp``, where every output reads right
     - 5 %
   * - ``model_hold_agreement``
     - ``hold_error_mv``, model less macro
     - Nominal run of ``benches/hold_margin.sp``, lowest cell of the row
     - -10 to 10 mV

The point between grid points lies halfway from the corner's own point to
the next grid point up in supply and in temperature, or down where the corner
is at the top of a range. That is 1.26 V and 40 C at tt, 1.14 V and -20 C at
ss_cold and sf, 1.26 V and 105 C at ff_hot, and 1.14 V and 105 C at fs. The
whole macro runs there with the corner's own process and passive models, and
only the supply and temperature of its header are moved. The model gives its
figure there from its own log blend of the tables. A midpoint is where a
blend of a curved table is farthest off.

The idle row keeps the specification's 25 % for the model's idle current,
since between grid points is where the model is used. 5 % on access is what
signoff holds a cell's delay table to against ngspice. At the slowest read
(4.185 ns at ss_cold and 125 C, run F3) that is 0.21 ns, a quarter of what
is left under the 5 ns limit. 10 mV on hold is one step of both butterfly sweeps and
a tenth of the 100 mV hold limit.

A wrong read by the whole macro has no access time. The bench then prints
``macro_read_errors`` and leaves ``access_error_pct`` out, so the access row
fails for lack of a figure while the model's other figures still come out.
No run has met that case yet. The planted word-line driver fault still gives
16 wrong bits in the model at ss_cold, where the whole macro read its word,
1.36 % slower than the model (run G of the datasheet).

.. list-table:: The model against the whole macro, run G (schematic with the extracted cell and footer)
   :header-rows: 1
   :widths: 16 18 22 22 22

   * - Corner
     - Point between grid points
     - Idle, model / macro
     - Access, model / macro
     - Hold, model / macro
   * - tt
     - 1.26 V, 40 C
     - 18.88 / 18.08 nA (4.4 %)
     - 3.714 / 3.758 ns (1.2 %)
     - 390.8 / 391.4 mV (-0.6)
   * - ss_cold
     - 1.14 V, -20 C
     - 0.788 / 0.783 nA (0.6 %)
     - 4.085 / 4.138 ns (1.3 %)
     - 362.0 / 362.1 mV (-0.1)
   * - ff_hot
     - 1.26 V, 105 C
     - 823.8 / 832.6 nA (1.1 %)
     - 3.537 / 3.579 ns (1.2 %)
     - 318.2 / 319.2 mV (-1.0)
   * - sf
     - 1.14 V, -20 C
     - 2.893 / 2.799 nA (3.3 %)
     - 3.907 / 3.959 ns (1.3 %)
     - 355.5 / 355.5 mV (-0.1)
   * - fs
     - 1.14 V, 105 C
     - 282.5 / 286.4 nA (1.4 %)
     - 3.902 / 3.951 ns (1.2 %)
     - 282.6 / 282.9 mV (-0.3)

The slice runs 1.2 to 1.3 % faster than the whole
macro, as in the error budget of the datasheet. The model's single cell, at
the SRC level of its row run, holds within 1 mV of the row's weakest cell
and below it at each corner.

The three runs cost time at every corner and again under the planted fault.
The idle deck's checks read some 560 vectors one at a time, and with every
node of the macro saved those look-ups took half its run. The bench's copy of
the first point now saves only what it reads: 17.4 s fell to 8.5 s at tt with
every printed figure unchanged. The block deck saves only what it reads too,
6.5 s to 4.5 s. The whole macro's first point at 1.14 V and -20 C needs about
1,500 Newton iterations and gmin stepping, against 120 at ss_cold's own
point, so it takes 30 s there, as it does at sf. The CPU time of the whole ``model`` bench,
user and system time of one ``signoff sim`` command, in run G and with the
same commands at 4c6026f:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25

   * - Corner
     - Before (4c6026f)
     - With the comparisons
   * - tt
     - 35.6 s
     - 72.0 s
   * - ss_cold
     - 31.5 s
     - 74.5 s
   * - ff_hot
     - 30.9 s
     - 56.9 s
   * - sf
     - 45.0 s
     - 93.5 s
   * - fs
     - 30.6 s
     - 60.2 s
   * - All five
     - 173.6 s
     - 357.1 s

The read of the whole macro is most of the difference (20 to 28 s), then the
idle point between grid points (7 to 30 s) and the row's hold curves (1 s).
The bench runs at five corners and again at five under the planted fault, so
a CI pass grows by about 6 CPU-minutes.

Sequencer setup at 800 MHz
--------------------------

The first flow run of ``menvig_seq`` missed setup by 0.228 ns at the slow
corner. ``req`` went through the compare of ``phase`` with 7, then through
the next-state logic of every phase output and the enables of ``a_q`` and
``d_q``. A registered ``ready`` (``!busy`` or the last phase, one cycle
ahead) took the compare off the path and left -0.052 ns. The phase table was
then written from the registers alone: a request can only start when the
word line, write and sense phases are all off, so only ``busy``, ``phase``,
``sel_en``, ``pre_n`` and the captured inputs depend on ``req``. Setup slack
is now +0.056 ns (``ready`` through the enable of ``d_q``) and hold slack
0.177 ns, from ``python3 flow/run_flow.py``. The sequencer's bench gave no
failure before and after both changes.

Slow fall of the word line
--------------------------

The read deck of the ``model`` bench at ss_cold, 1.08 V and 125 C (run B's
deck, run again with its waveforms written, outside CI) shows the word line
rising 0.48 ns after WL_EN inside the macro but falling 1.17 ns after it. The
fall goes through the NAND3's 0.3 um PMOS, which has to charge the gate of
the word-line driver's 5.6 um pull-up. The word line stays open for 1.03 ns
after SAE reaches the last column, and BL of the far column falls to 0.52 V
where SAE needs a 92 mV split. No row misses because of it: the output latch
captures at SAE, precharge returns three phases after WL_EN falls on a
read and two on a write, and the checkerboard writes and reads back at every
corner. It costs precharge charge in every read. A wider NAND3 pull-up would
load WL_EN_i and delay the rise that sets the split, so the two have to be
traded in one run. That has not been done. The pull-up is now 4.0 um (see
Idle current against the footers-on current), and the ``decoder`` bench at
ss_cold gives a word-line fall of 0.93 ns where it gave 1.12 ns.

Reset in the middle of an access
--------------------------------

The first sequencer cleared every register as ``rst_n`` fell, so ``sel_en``,
``pre_n`` and ``a_q`` fell together with ``wl_en``. In ``reset_access`` with
that sequencer (run R2 of the datasheet, ss_cold, 1.08 V, 125 C), precharge
turned on 0.92 ns and SL of the cut row crossed half VDD 1.29 ns after
``rst_n`` fell, while the far word line of the cut write was still above
0.1 V until 2.45 ns. The address moved to row 0 on the same edge.

Now a chain of four flip-flops holds ``sel_en``, ``pre_n`` and ``a_q`` until
the fourth rising edge after the reset, and only ``wl_en``, ``wen``, ``sae``,
``d_q`` and ``busy`` clear at once. In the same run the far word line is
below 0.1 V 2.70 ns after ``rst_n`` and precharge turns on 5.43 ns after it.
With the reset just before a clock edge the clear comes 3.75 ns after it, so
at least 1.98 ns of margin remains. With the narrower driver (run R4 of
the datasheet) the word line is below 0.1 V 2.56 ns after ``rst_n`` and
precharge turns on at least 4.69 ns after it, 2.13 ns of margin. We first
held ``d_q`` as well, which put the chain's clear behind the enable on the
input path and left -0.018 ns of setup slack. ``d_q`` now clears at once,
since the write drivers are off by then and only the row being written sees
it, and the flow gives +0.066 ns (run R3).

The old order did not lose a bit on transistors. ``reset_access`` with the
sequencer of 4c6026f read every row right at ss_cold, 125 C and at ff_hot,
-40 C (run R2). Precharge on under an open word line is a read with the
bitlines held high, and SRC rises slowly once the footer opens, so the cells
kept their data in these runs. The new order removes the hazard rather than
relying on that margin. The model first held the far word line's fall
(2.30 ns from the WL_EN pin) and the precharge's turn-on (0.52 ns from the
PRE_N pin) from run R2 at ss_cold, 125 C, with the 5.6 um word-line driver.
With the 4.0 um driver and the two-inverter PRE_N buffer, run R4 gives a
fall of at most 1.97 ns (ss_cold, 125 C) and a turn-on, taken as the
column's precharge gate at VDD - 0.4 V, of at least 0.14 ns (ff_hot,
1.32 V, -40 C). The old turn-on was not the quickest one, so the model now
holds the slowest fall and the quickest turn-on at every corner: 1.83 ns
between the two pins, against 1.78 ns before. It marks the open row unknown
when the footer or precharge lets go first, so ``sequencer_bench`` fails on
the old order and on the planted fault that clears the held outputs from
the chain's first stage, which leaves at most one clock period, 1.25 ns.

``reset_access`` takes 167 CPU seconds at ss_cold, 125 C and 209 at ff_hot,
-40 C (run R1), for two cut accesses, one write and 16 reads in 201.5 ns of
transient.

Idle current against the footers-on current
-------------------------------------------

The specification's stretch row holds the idle current to 30 % of the same
macro with every footer held on, at 125 C. At 4c6026f the ratio was met at
ff_hot (0.256) and fs (0.226) and missed at tt (0.308), ss_cold (0.395) and sf
(0.499). The footers only act on the cells, so every nanoampere they do not
reach stays in both currents and pulls the ratio toward 1.

Split by block
~~~~~~~~~~~~~~

``make idle-split`` runs ``benches/idle_split.sp`` outside CI on a copy of
the macro in which the array, the decoder, the columns and the pin buffers
each draw through their own ammeter. It also sums the drain current of the
off devices by path, at the idle point and with every SL forced high. The
access column is what the bitlines feed into the cells' low nodes, and it is
part of the columns' supply. The latch column is the set and reset pull-ups
of the 16 output latches.

.. list-table:: Idle / footers-on current at 125 C by block and path, nA, at 4c6026f (schematic with the extracted cell and footer)
   :header-rows: 1

   * - Corner
     - Total
     - Array
     - Pull-down
     - Pull-up
     - Access
     - Decoder
     - WL drivers
     - SL drivers
     - Columns
     - Sense tail
     - Latch pull-ups
     - Buffers
   * - ff_hot
     - 1633 / 6373
     - 903 / 1782
     - 789 / 1610
     - 75 / 75
     - 20 / 3910
     - 273 / 244
     - 136 / 136
     - 26 / 0.1
     - 378 / 4269
     - 172 / 172
     - 55 / 55
     - 79 / 79
   * - fs
     - 553 / 2452
     - 338 / 708
     - 327 / 688
     - 4.4 / 4.4
     - 8.2 / 1542
     - 69 / 64
     - 23 / 23
     - 3.8 / 0.0
     - 130 / 1664
     - 75 / 75
     - 6.1 / 6.1
     - 16 / 16
   * - tt
     - 356 / 1156
     - 180 / 383
     - 162 / 356
     - 10 / 10
     - 2.1 / 607
     - 81 / 72
     - 41 / 41
     - 7.2 / 0.0
     - 77 / 682
     - 39 / 39
     - 13 / 13
     - 18 / 18
   * - ss_cold
     - 66 / 167
     - 21 / 46
     - 16 / 39
     - 1.9 / 1.9
     - 0.2 / 80
     - 28 / 25
     - 12 / 12
     - 2.0 / 0.0
     - 12 / 91
     - 4.6 / 4.6
     - 2.9 / 2.9
     - 5.1 / 5.1
   * - sf
     - 277 / 555
     - 81 / 154
     - 48 / 118
     - 28 / 28
     - 0.5 / 220
     - 114 / 99
     - 74 / 74
     - 14 / 0.0
     - 53 / 272
     - 13 / 13
     - 26 / 26
     - 29 / 29

At sf the footers cut the access current from 220 to 0.5 nA and the
pull-down current from 118 to 48 nA. The cells' pull-ups (28 nA) and
everything outside the array (195 nA in idle, 181 nA footers on) hardly
move. The array alone has a ratio of about 0.22, so the macro reaches 0.30
only if the rest falls below about 44 nA, a quarter of what it was. The
largest pieces at sf are the word-line drivers' pull-ups (74 nA), the pin
buffers (29 nA), the output latches' set and reset pull-ups (26 nA), the rest
of the decoder (26 nA) and the sense amplifiers' tails (13 nA). At ff_hot the
cells' pull-downs dominate (789 nA in idle), and the footers only halve them,
because the off pull-down sees SRC at its source and its gate alike. A
narrower pull-down would cut them, but the footer must then shrink with it to
keep ``footer_off_ratio`` under 0.2, and the footer cannot shrink without
lifting ``footer_read_src`` over 80 mV (see Footer off current over 20% of
the row at 125 C).

Attempts
~~~~~~~~

Each attempt was judged by ``signoff sim signoff/menvig.toml idle --corner
sf,tt,ff_hot,fs,ss_cold --at temp=125 -j 5`` and by ``read_access`` at
ss_cold, 1.08 V and 125 C, outside CI, on the schematic with the extracted
cell and footer. The table gives idle current in uA and the ratio. The reads
are of the 0x5555 word only, as the bench read before the coupled word was
added (see the line values measured from the drawn core).

.. list-table:: Idle current and ratio at 125 C, and the read at ss_cold, 1.08 V, 125 C
   :header-rows: 1

   * - Attempt
     - sf
     - tt
     - ff_hot
     - fs
     - ss_cold
     - Read access, split at SAE
   * - 4c6026f
     - 0.277, 0.499
     - 0.356, 0.308
     - 1.633, 0.256
     - 0.553, 0.226
     - 0.066, 0.395
     - 4.185 ns, 146 mV (run F3)
   * - 1, cut driver supply (8 um, 0.13 um)
     - 0.195, 0.403
     - 0.305, 0.274
     - 1.493, 0.239
     - 0.521, 0.215
     - 0.0435, 0.297
     - 4.187 ns, 133 mV
   * - 1b, the same at 12 um, 0.25 um
     - 0.190, 0.396
     - 0.303, 0.273
     - 1.479, 0.237
     - 0.520, 0.215
     - 0.0440, 0.299
     - 4.188 ns, 130 mV
   * - 2, 1 at 8 um, 0.25 um, and the latches' pull-ups cut
     - 0.174, 0.375
     - 0.295, 0.267
     - 1.445, 0.233
     - 0.516, 0.213
     - 0.0419, 0.288
     - 4.350 ns, 119 mV
   * - 3, 1b and the control buffers on the cut supply
     - 0.170, 0.369
     - 0.292, 0.266
     - 1.438, 0.232
     - 0.515, 0.213
     - 0.0406, 0.282
     - 4.241 ns, 123 mV
   * - 4, plain sizing (in the design)
     - 0.244, 0.468
     - 0.324, 0.288
     - 1.520, 0.243
     - 0.514, 0.213
     - 0.0573, 0.362
     - 4.167 ns, 128 mV
   * - 5, plain sizing taken further
     - 0.228, 0.450
     - 0.308, 0.278
     - 1.465, 0.236
     - 0.496, 0.207
     - 0.0526, 0.342
     - 4.183 ns, 108 mV

1. A PMOS header between VDD and the supply of the 32 SL and WL drivers,
   gated by the first inverter of the SEL_EN pin buffer. SEL_EN rises a phase
   before any word line, so the header is on long before a driver switches,
   and a reset holds SEL_EN until the word line is down. The drivers' leakage
   at sf fell from 88 to 8 nA, which is all that the off header lets
   through, but the header's on resistance took 13 mV of the split at SAE.
   A 12 um header at 0.25 um (1b) leaked a little less for the same read.
2. With an 8 um, 0.25 um row header, the output latches' set and reset
   pull-ups drew from a second cut supply, one header for all 16 columns. It
   saved 12 nA at sf but cost 0.16 ns of read access, because the 16 latches
   fire together through it. The sense tails cannot be cut the same way:
   with SAE low the latch NMOS are on and keep the tail's drain at VDD
   through the output reset devices, whatever supplies the input reset.
3. On top of 1b, the output stages of the WL_EN, PRE_N, WEN and SAE buffers
   on the cut supply, since those pins rise only while SEL_EN is high. This
   gave the lowest ratio at sf, 0.369, at 54 ps of access.
4. Plain sizing. The word-line driver's pull-up went from 5.6 to 4.0 um, the
   sense tail from 1.5 to 1.0 um, and the PRE_N and WEN buffers from four
   output inverters to two. The smaller pull-up loads the NAND3 less, so the
   word line still starts early, and the lighter SAE line gets SAE to the
   last column 48 ps sooner. Read access fell from 4.185 to 4.167 ns while
   the split at SAE fell from 146 to 128 mV. A 4.8 um pull-up kept 133 mV
   for 11 nA more at sf. The sense offset at ff_hot and
   -40 C went from 12.5 to 12.2 mV sigma. The checkerboard at tt and at
   ss_cold, 125 C, the column and decoder benches at ss_cold and the reads at
   ff_hot and sf, -40 C gave no error.
5. The same taken to 3.0 um and 0.75 um saved another 17 nA at sf but left a
   108 mV split, 16 mV over the 92 mV that the offset needs, with the read
   stretch row still to come. It was not taken.

Attempts 1 to 3 are not in the design. The specification makes the switched
row virtual ground the macro's one leakage technique and keeps every other
block plain, and a switched supply for the decoder and the buffers is a
second one, which was taken out once before (see Row decoder speed and
leakage). They stay here because they show how far the periphery can go:
even with them the ratio at sf is 0.369. Attempt 4 is in the design. With
it the row is met at tt, ff_hot and fs and missed at sf (0.468) and ss_cold
(0.362). What is left outside the array at sf is spread over many small
pieces, each of which costs access time. The cells' own share would need a
narrower pull-down with a stacked or longer footer, which means drawing the
core again.

Idle operating point at ss_cold, 125 C with the measured lines
--------------------------------------------------------------

With the measured lines and the narrower word-line driver in, the idle
bench's first operating point at ss_cold, 125 C failed: dynamic gmin
stepping, true gmin stepping and source stepping all gave up, each after a
"singular matrix" warning on a row's source line (``xm.xarr.xr4.src_c6``).
No node of ``sram_row`` or ``sram_array`` is reached by capacitors alone (a
walk over both netlists found none). In idle a row's source line is held
to the rest of the circuit only by its off footers, the clamp's subthreshold
current and the leakage of its cells' pull-downs, all far below the
solver's pivot threshold at the starting guess; ngspice gave the same
warning on ``xm.xarr.xr9.src_l0`` at 4c6026f, where the point still
converged. With 1e15 ohm from every node to ground (``option rshunt``) the
point converges by dynamic gmin stepping and gives 57.288 nA. The deck has
10925 circuit equations (``rusage equations``), so at 1.08 V the shunts
draw at most 12 pA, 0.02 % of that figure. The idle deck and the split deck
now set it, beside ``itl1=1000``.

Planted fault stopped the model bench
-------------------------------------

The first whole CI pass with the model's comparisons failed its planted
word-line driver fault. At sf the faulty macro's own read, which the
``model`` bench runs for its access comparison, stopped at 13.04 ns with too
small a time step, so the bench exited with an error and gave no figure at
all, not even ``model_read_errors``, which the fault is judged by. A read of
the whole macro that ngspice cannot finish now leaves only the access figure
out, so the access row fails for lack of it while the model's own figures
still come out. On a patched copy at sf the bench then gave 16 wrong bits in
``model_read_errors`` and no access figure.
