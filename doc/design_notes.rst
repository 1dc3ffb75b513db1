Menvig design notes
===================

These notes keep each design failure met while the macro was built, with its
cause and the fix, and the runs that the specification asks to be recorded
outside CI. Figures come from the schematic (netlisted leaves, hand-written
levels above, estimated wire loads) unless a note says otherwise.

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
bench. That misses the plan's 0.6 ns aim but still lands inside phase 0,
before WL_EN.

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

Sense amplifier offset and latch loads
--------------------------------------

The first output latch loaded OUTB more than OUT, and at ff_hot the sense
amplifier read a 150 mV split the wrong way. The latch now puts equal loads on
S_N and R_N. With small latch NMOS (0.8 x 0.13 um) their mismatch dominated
the offset, because the input pair at high overdrive refers it to the input,
and a 16-seed run gave 35 to 37 mV of sigma. Larger latch NMOS (1.6 x 0.26 um)
and input pair (2.4 x 0.18 um) brought it to 13 to 17 mV, so five sigma stays
under the 150 mV split. That run used a stepped-input deck outside the
project; the offset bench of its own is still to be written.

Metastable write driver at ss_cold
----------------------------------

A stacked pull-down in the write driver's D_N inverter left a floating node at
-40 C. The direct solve failed, and the fallback found the symmetric mid-rail
solution for the cell and the latch in the column bench. The inverter now has a
single pull-down.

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
