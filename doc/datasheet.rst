Menvig datasheet
================

Menvig is a 256-bit SRAM macro (16 words of 16 bits) on IHP SG13G2, built
for the scratchpad of an edge-inference accelerator. It is idle nearly all
the time, so its main figure is the current it draws while every bit is
retained. Each row's cell sources share a source line (SRC). In idle a
diode-connected clamp lets SRC float up to about 0.2 to 0.3 V, which cuts
the cells' leakage, and for an access the row's select line closes a footer
that pulls SRC to VSS one phase before the word line rises. The access
sequencer ``menvig_seq`` runs the eight phases of a 100 MHz access from an
800 MHz clock.

Figures come from three sources, named in every table: *extracted* (the
drawn bit cell and footer extracted, the periphery as schematic with
estimated wire loads), *schematic* (netlisted leaves and hand-written levels
above) and *model* (``model/menvig_model.sv``, with its parameters from block
runs at the same corner). The runs are listed at the end.

Error budget
------------

Read access
~~~~~~~~~~~

The slowest read is at ss_cold on 1.08 V and 125 C. The sense amplifiers
fire on the phase-2 edge, so the access time is the SAE path and the word
line only has to split the bitlines before SAE arrives. Each step below is a
delay of the ``model`` bench's read run at that point (run B2), from the
block's input edge to its output. Run B2 and run H are of the same commit.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Step
     - ns
   * - Access edge to the sequencer's SAE register output (two phases and
       the register's clock-to-output from the kit's slow Liberty)
     - 2.898
   * - Kit buffer (``sg13g2_buf_1``) driving the SAE pin
     - 0.188
   * - Macro's SAE buffer
     - 0.410
   * - SAE wire to the last column
     - 0.001
   * - Sense amplifier and output latch
     - 0.619
   * - Output wire to the pin
     - 0.000
   * - **Sum of the blocks** (the model's access time)
     - **4.117**
   * - Whole macro, ``read_access`` (run H, extracted)
     - 4.166
   * - Difference, whole macro less the blocks
     - 0.049 (1.2 %)

The block run has one column, with the other columns' precharge and sense
amplifiers as loads on the control lines, and 160 ps ramps in place of the
sequencer's registers. The whole macro has all 16 columns and the d_cosim
bridges. The difference was not split further.

The access edge here is the clock edge at the sequencer's flip-flops. The
routed sequencer adds 0.36 ns of clock insertion delay at the slow corner
(through two ``sg13g2_buf_4``, with the flow's 1.05 late derate,
``6_finish.rpt`` of run R3) and 0.12 ns from the output flip-flops to the
sequencer's pins (a ``report_checks`` typed by hand into OpenSTA on run
R3's routed database and parasitics; no committed script repeats it).
Counted from the clock at the sequencer's clock pin, the slowest read is
0.48 ns longer than ``read_access`` gives: 4.65 ns against the 5 ns
limit. The benches leave both out, since they start each sequencer output
one clock-to-output after an ideal edge.

The word line and the split, in the same run:

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Step
     - ns
   * - Access edge to the sequencer's WL_EN output (one phase and
       clock-to-output)
     - 1.648
   * - Kit buffer driving the WL_EN pin
     - 0.197
   * - Macro's WL_EN buffer
     - 0.258
   * - Decoder and word-line driver
     - 0.499
   * - Word line to the far cell
     - 0.004
   * - Far word line at half VDD to a 92 mV bitline split
     - 0.720
   * - Split ready, from the access edge
     - 3.326
   * - SAE at the last column, from the access edge
     - 3.497
   * - Split ahead of SAE
     - 0.171

The 92 mV is six times the 14 mV limit on the sense amplifier's offset
sigma plus the 8 mV limit on its systematic part. The whole macro's split
as SAE reaches the last columns is 114.5 mV at this point, in the read of
0xFFFF, where every falling BLB runs beside the next column's high BL
(``read_access``, run H).

Idle current
~~~~~~~~~~~~

Idle current peaks at ff_hot (1.32 V, 125 C). The blocks below are those of
``menvig_macro`` on its ``VDD``, at the ``model`` bench's operating points at
that corner, each with the block biased as it is in the macro's idle state.
These figures are from run H, with the bit cell and footer extracted. The
sequencer is on the last line and is not in the sum.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Block
     - uA
   * - 16 rows of cells in retention, with their footers and clamps
     - 0.9237
   * - of which the 16 footers' own off current
     - 0.1070
   * - Row decoder with its SL and WL drivers
     - 0.2325
   * - 16 columns (precharge on, write driver and sense amplifier off)
     - 0.2932
   * - Control pin buffers
     - 0.0708
   * - **Sum of the blocks of** ``menvig_macro`` (the model's idle current)
     - **1.5201**
   * - Whole ``menvig_macro`` by operating point, ``model`` bench
     - 1.5201
   * - Whole ``menvig_macro``, ``idle`` bench
     - 1.5201
   * - Difference, whole ``menvig_macro`` less the blocks
     - 0.00005 (0.003 %)
   * - Sequencer ``menvig_seq`` with its clock stopped, not in the sum.
       Not measured at ff_hot, because the kit's Liberty has no fast corner
       at 125 C. The flow's leakage at slow, 1.08 V, 125 C is given instead
       (run P)
     - 0.164

The array draws about 61 % of the idle current of ``menvig_macro`` at ff_hot
and the periphery the rest. The design notes (Idle current against the
footers-on current) split both the idle current and the current with every
footer held on by block and by leakage path at every corner.

Ports
-----

The macro is the sequencer ``menvig_seq`` and the transistor block
``menvig_macro``, which the sequencer's registered outputs drive directly.

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 64

   * - Pin
     - Direction
     - Supply
     - Function
   * - ``clk``
     - in
     - sequencer
     - 800 MHz clock, eight cycles an access
   * - ``rst_n``
     - in
     - sequencer
     - asynchronous reset, active low; ends the access under way and leaves
       the macro idle (see Reset)
   * - ``req``
     - in
     - sequencer
     - starts an access on a rising ``clk`` edge when ``busy`` is low or in
       the access's last cycle, and not before the sixth rising edge after
       ``rst_n`` rises
   * - ``we``
     - in
     - sequencer
     - 1 writes ``din``, 0 reads; sampled with ``req``
   * - ``addr[3:0]``
     - in
     - sequencer
     - word address; sampled with ``req``
   * - ``din[15:0]``
     - in
     - sequencer
     - write data; sampled with ``req``
   * - ``busy``
     - out
     - sequencer
     - high from the access edge through the access's eighth cycle
   * - ``q[15:0]``
     - out
     - ``VDD``
     - read data from the column output latches, held until the next read.
       The timing holds with one ``sg13g2_buf_1`` input on each ``q``, beyond
       the macro's own 6.75 fF of output wire, as in ``read_access``
   * - ``VDD``
     - supply
     -
     - 1.08 to 1.32 V
   * - ``VSS``
     - ground
     -
     -

Inside the macro the sequencer's registers ``a_q``, ``d_q``, ``sel_en``,
``wl_en``, ``pre_n``, ``wen`` and ``sae`` drive ``A[3:0]``, ``D[15:0]``,
``SEL_EN``, ``WL_EN``, ``PRE_N``, ``WEN`` and ``SAE`` of ``menvig_macro``. In
the benches a kit buffer (``sg13g2_buf_1``) drives each of those pins. The
limits on supply and idle current count ``VDD`` of ``menvig_macro`` alone.

Timing of an access
-------------------

An access starts on the rising ``clk`` edge at which ``req`` is high and
``busy`` is low, or ``busy`` is in its last cycle, so accesses can run back
to back at 100 MHz. That edge is the access edge, phase 0.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Phase
     - Read
     - Write
   * - 0
     - ``sel_en`` high (the footer closes), ``pre_n`` high (precharge off)
     - the same, and ``d_q`` takes the data
   * - 1
     - ``wl_en`` high
     - ``wl_en`` high, ``wen`` high
   * - 2
     - ``sae`` high, ``wl_en`` low; the output latch captures
     -
   * - 3
     -
     - ``wl_en`` low
   * - 4
     - ``sae`` low
     - ``wen`` low
   * - 5
     - ``pre_n`` low, ``sel_en`` low (the row returns to retention)
     - the same
   * - 6, 7
     - idle
     - idle

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Signal
     - Requirement
   * - ``req``, ``we``, ``addr``, ``din``
     - The flow times them as changing 0.25 ns (20 % of the clock period)
       after a rising ``clk`` edge, at the slow and fast corners with a 5 %
       derate: setup slack 0.066 ns, hold slack 0.133 ns (run R3).
   * - ``busy``
     - needed 0.25 ns before the next rising edge, in the same run
   * - ``q`` after a read
     - with one ``sg13g2_buf_1`` input as the load on each ``q``, beyond the
       macro's own 6.75 fF of output wire, valid at most 5 ns after the
       access edge. A heavier load lengthens the access and was not
       characterised. 4.166 ns at worst and 3.751 ns at best over the
       corners at 1.08 V (``read_access``, run H, extracted), and 3.505 ns at
       ff, 1.32 V, -40 C (run L2). From the clock at the sequencer's pin,
       0.48 ns more (see Read access)
   * - ``q`` held
     - until the next read's output latch captures; a write leaves ``q``
       as it was. With the same load on each ``q``, the earliest change is
       3.419 ns after the next read's access edge, when the first output has
       moved a tenth of the supply, at ff, 1.32 V, -40 C (run L2,
       extracted), so a user may take ``q`` up to 3.4 ns after that edge
   * - next access
     - on the eighth edge after the access edge, or later

.. figure:: read_waveform.png

   A read of the far word at ss_cold, 1.08 V, 125 C (``read_access``, run
   H, extracted). SRC of the row falls from its idle level before the word
   line rises, and the bitlines have split well before SAE.

Reset
-----

``rst_n`` is asynchronous. As it falls, ``wl_en``, ``wen``, ``sae``,
``d_q`` and ``busy`` clear at once, so the word line, the write drivers and
the sense amplifiers let go without waiting for the clock. ``sel_en``,
``pre_n`` and ``a_q`` keep their values until a chain of four flip-flops
clears them on the fourth rising ``clk`` edge after ``rst_n`` fell, 3.75 to
5 ns later at 800 MHz. Until then the row's footer stays closed, precharge
stays off and the decoder keeps its row, so nothing but the falling word
line touches the array. At ss_cold, 1.08 V, 125 C the far word line of a
write cut by reset is below 0.1 V 2.56 ns after ``rst_n`` falls, and the
column's precharge gate reaches VDD - 0.4 V 0.94 ns after the edge that
clears ``pre_n``, at least 4.69 ns after ``rst_n`` (run R4, extracted).
At ff_hot, 1.32 V, -40 C the same steps take 0.89 ns from ``WL_EN`` and
0.14 ns from ``PRE_N`` at the macro's pins (run R4).

What a reset does to the access under way:

.. list-table::
   :header-rows: 1
   :widths: 16 34 22 28

   * - Access
     - Row accessed
     - Every other row
     - ``q``
   * - write
     - unknown (the old word, the new one or a mix), so it must be written
       again
     - kept
     - unchanged
   * - read
     - kept
     - kept
     - not valid until the next read
   * - none
     - kept
     - kept
     - unchanged

After ``rst_n`` rises, the sequencer takes its first request on the sixth
rising ``clk`` edge. A request held high before then waits, and ``busy``
stays low. The rising edge of ``rst_n`` is synchronized, so it may come at
any time.

With the clock stopped, a reset still clears ``wl_en``, ``wen``, ``sae``,
``d_q`` and ``busy`` at once, but ``sel_en``, ``pre_n`` and ``a_q`` hold
until the clock runs again. They clear on its fourth rising edge after
``rst_n`` fell, whether or not ``rst_n`` is still low. No word line is open
meanwhile, so no data is lost, but if the reset cut an access, that row's
footer stays closed and its bitlines float with precharge off. The row then
leaks as with its footer on until the clock returns. At power-up the chain
and the held outputs are unknown until the clock has run, so ``rst_n`` must
stay low over at least four rising ``clk`` edges.

``sequencer_bench`` resets the sequencer in every phase of a read and of a
write, with pulses that end before the next edge, span two edges and
outlast the chain, and twice with the clock stopped. After each reset it
reads every row back through the model and fails on any word other than
the one being written that changed. ``reset_access`` cuts a read of row 15
and a write of row 14 of the whole macro 3 ns after their access edges,
when the far word line of the cut row is at 92.6 % of VDD or more (the
cut write at ss_cold, 125 C, run H). The write's ``wl_en`` is still high
then; the read's has fallen on its own edge 0.5 ns before, and its sense
amplifiers are on. The bench then writes row 14 again and reads all 16
rows back. It read no wrong bit at ss_cold, 125 C or at ff_hot, 1.32 V,
-40 C (run H, extracted).
The sequencer with its reset chain went through the stock flow with no
route violation, setup slack 0.066 ns and hold slack 0.133 ns at the slow
and fast corners with the 5 % derate (run R3).

Electrical characteristics
--------------------------

signoff runs every row at the corners below. Rows that must reach both ends
of the temperature range run each corner at -40 and 125 C as well.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.20 V
     - 25 C
     - typical
   * - ss_cold
     - slow
     - 1.08 V
     - -40 C
     - worst case (wcs)
   * - ff_hot
     - fast
     - 1.32 V
     - 125 C
     - best case (bcs)
   * - sf
     - slow NMOS, fast PMOS
     - 1.08 V
     - -40 C
     - typical
   * - fs
     - fast NMOS, slow PMOS
     - 1.08 V
     - 125 C
     - typical

The crossings that the ranges allow (slow and cold, fast and hot at 1.08 V,
fast devices with worst-case wires and slow devices with best-case ones) were
run once outside CI, by ``make crossings``, and are recorded in the design
notes.

Each row below gives the worst value over the corners that its limit names,
with the corner where it was found.

The specification's rows, from run H, with the sequencer's own current
beside the two rows on current (run P):

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 18 14

   * - Row
     - Limit
     - Worst
     - Where
     - Source
   * - Checkerboard and inverse, critical row and column, bit errors
     - 0
     - 0
     - every corner, -40 and 125 C
     - extracted
   * - Checkerboard and inverse through all 256 cells, bit errors
     - 0
     - 0
     - tt
     - extracted
   * - Read access, access edge to latched data, at 1.08 V
     - at most 5 ns
     - 4.166 ns
     - ss_cold, 125 C
     - extracted
   * - Idle current on ``VDD`` of ``menvig_macro``, every row in
       retention, sequencer not counted
     - at most 8 uA
     - 1.520 uA
     - ff_hot
     - extracted
   * - Sequencer ``menvig_seq`` with its clock stopped, Liberty leakage as
       current
     - none
     - 0.164 uA at slow, 1.08 V, 125 C, and 0.078 uA at fast, 1.32 V,
       -40 C. Not measured at ff_hot
     - slow
     - stock flow
   * - Hold margin in retention at 1.08 V, lowest of 30 samples
     - at least 100 mV
     - 251.8 mV
     - ff_hot, 125 C
     - extracted
   * - Read margin, SRC as the footer holds it under a row's read, lowest of 30 samples
     - at least 100 mV
     - 233.6 mV
     - fs, 125 C
     - extracted
   * - Supply current on ``VDD`` of ``menvig_macro`` at 100 MHz, reads
       and writes alternating, sequencer not counted
     - at most 400 uA
     - 135.5 uA
     - tt
     - extracted
   * - Sequencer ``menvig_seq`` with its 800 MHz clock, Liberty power as
       current
     - none
     - 2.23 mA at slow, 1.08 V, 125 C, and 2.80 mA at fast, 1.32 V, -40 C
     - fast
     - stock flow
   * - Model idle current against the whole macro's
     - within 25 %
     - 0.50 %
     - ss_cold
     - model against extracted
   * - Read access, stretch
     - at most 3.5 ns
     - 4.166 ns, missed
     - ss_cold, 125 C
     - extracted
   * - Idle current over that with every footer on, stretch
     - at most 0.30
     - 0.468, missed
     - sf, 125 C
     - extracted
   * - Sequencer bench and reset test, failures
     - 0
     - 0
     - none (logic)
     - RTL and model
   * - Sequencer flow, route violations
     - 0
     - 0
     - slow and fast together
     - stock flow
   * - Sequencer setup slack, 800 MHz, 5 % derate
     - at least 0
     - 0.066 ns
     - slow and fast together
     - stock flow
   * - Sequencer hold slack, 5 % derate
     - at least 0
     - 0.133 ns
     - slow and fast together
     - stock flow

The sequencer's figures are the power section of the flow's finish report
(``6_finish.rpt``, run P) divided by the corner's supply. The report takes
the kit's Liberty at its slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
corners and OpenSTA's default activity. Every input, ``rst_n`` too, toggles
0.1 times a clock period at a duty of 0.5, the clock runs at 800 MHz and the
internal nodes follow by propagation. The outputs carry only their routed
wires. That is not the access pattern of the supply current row (it toggles
``sae`` 4.6e8 times a second, where one read every 20 ns toggles it 1e8
times), so these figures are estimates. The kit's Liberty has no fast corner
at 125 C, so the sequencer's leakage at ff_hot was not measured. The idle
figure holds with the sequencer's clock stopped. A running 800 MHz clock
adds the sequencer's clocked power.

The project's own rows, held like the specification's, also from run H:

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 18 14

   * - Row
     - Limit
     - Worst
     - Where
     - Source
   * - Model's read of the far word through menvig_seq, wrong bits
     - 0
     - 0
     - every corner
     - model
   * - Outputs holding the word read at the end of read_access, wrong bits
     - 0
     - 0
     - every corner, -40 and 125 C
     - extracted
   * - Storage nodes not at a rail at the idle point
     - 0
     - 0
     - every corner, -40 and 125 C
     - extracted
   * - Idle SRC level, every row
     - 150 to 350 mV
     - 185.2 to 288.3 mV
     - fs 125 C, ss_cold -40 C
     - extracted
   * - Footer off current over the row's leakage
     - at most 0.2
     - 0.148
     - fs, 125 C
     - extracted
   * - SRC at the far cell under a row's read
     - at most 80 mV
     - 69.8 mV
     - ff_hot, -40 C
     - extracted
   * - Checkerboard load cells that changed state
     - 0
     - 0
     - every corner, -40 and 125 C
     - extracted
   * - Time points with WEN high while precharge is on
     - 0
     - 0
     - every corner, -40 and 125 C
     - extracted
   * - Unselected rows whose SL or WL rises
     - 0
     - 0
     - every corner
     - extracted
   * - Column reads latched wrong
     - 0
     - 0
     - every corner
     - extracted
   * - Sense amplifier offset, sigma of 30 samples
     - at most 14 mV
     - 12.2 mV
     - ff_hot, -40 C
     - schematic, extracted loads
   * - Sense amplifier offset, systematic
     - -8 to 8 mV
     - -5.5 mV
     - ff_hot, -40 C
     - schematic, extracted loads
   * - Bitline split as SAE reaches the last columns
     - at least 92 mV
     - 114.5 mV
     - ss_cold, 125 C
     - extracted
   * - Reset in a read and in a write, wrong bits read back from all 16 rows
     - 0
     - 0
     - ss_cold, 125 C and ff_hot, -40 C
     - extracted
   * - Far word line of the cut access as the reset lands, of VDD
     - at least 90 %
     - 92.6 %
     - ss_cold, 125 C
     - extracted
   * - Static write trip of the cell
     - at least 120 mV
     - 172.7 mV
     - sf, 1.32 V, 125 C
     - extracted

Three rows hold the model against the whole macro where it interpolates, on
access and on hold, at every corner, also from run H.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 18 14

   * - Row
     - Limit
     - Worst
     - Where
     - Source
   * - Model idle current against the whole macro's, halfway between grid
       points
     - within 25 %
     - 4.4 %
     - tt, 1.26 V, 40 C
     - model against extracted
   * - Model access time against the whole macro's read
     - within 5 %
     - 1.6 %
     - ss_cold
     - model against extracted
   * - Model hold margin less the whole row's, nominal
     - -10 to 10 mV
     - -0.6 mV
     - tt
     - model against extracted

Idle current against temperature
--------------------------------

.. figure:: idle_vs_temperature.png

   The model's idle current over temperature at each corner's supply
   (lines), and the whole macro's operating points (circles) at the corner's
   own temperature (``model`` bench) and at 125 C (``idle`` bench), run H.

The model blends its block tables on a log scale between the grid points
(1.08, 1.20 and 1.32 V; -40, 0, 25, 55, 85 and 125 C). At the points where
the whole macro was run, it agrees within 0.5 %. Halfway between grid points
it is within 4.4 % of the whole macro at every corner, the most at tt (4.4 %
above at 1.26 V and 40 C), run H.

Cell margins
------------

.. figure:: butterflies.png

   The butterflies of the cell with the lowest hold margin and of the cell
   with the lowest read margin, over the 30-sample mismatch run at every
   corner (run H, extracted). The hold curves take SRC at its idle level in
   each sample's own row, and the read curves at the level the footer holds
   under a full row's read.

Drawn core
----------

.. figure:: sram_array_layout.png

   The core as drawn in Magic: 16 x 16 cells, a footer and clamp a row and a
   ring of dummy cells.

The core measures 95.6 x 68.1 um (6510 um2). It passes the kit's DRC and
LVS. The decoder, the columns and the sequencer are not drawn, so the macro's
area is not known yet.

Not built or not met
--------------------

Two stretch rows are missed, and gate nothing. Read access is 4.166 ns
against 3.5 ns, because SAE is tied to the phase-2 edge and the budget above
has no step to give. The idle current over that with every footer held on is
0.468 at sf and 0.362 at ss_cold, 125 C, against 0.30, and met at ff_hot
(0.243), fs (0.213) and tt (0.288), run H. Outside the array nothing is cut
in idle, so the periphery stays in both currents, and at sf it would have to
fall to a quarter of what it draws. Five attempts and the split by block are
in the design notes (Idle current against the footers-on current).

Only the core is drawn. The decoder, the columns and the pin buffers are
simulated as schematics with estimated wire loads, and the sequencer as its
RTL through d_cosim. The sequencer went through the stock flow on its own and
is not placed beside the core.

The model takes its delays at one supply and temperature, the corner's own,
and moves them to another supply by the alpha-power law. It holds them over
temperature, so its access time away from that point is an estimate. At the
corner's own point it is 1.1 to 1.6 % shorter than the whole macro's read
at every corner (run H). The access budget above is at ss_cold and 125 C, a
point that the ``model`` bench in CI does not run, so it comes from run B2
outside CI, at the same commit as run H.

Runs R1 and R2 were made before the word-line driver was narrowed to
4.0 um; the reset section's timings come from run R4, after it.

The sense amplifier's noise was not estimated. Its offset comes from the
30-sample mismatch run alone. The passive corners do not scale the extracted
capacitance of the cells' own wiring (design notes, "Corner crossings").

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - Command
   * - H
     - ``.ci/run`` (that is, ``make test``) on a clean clone of c94efc7
       with an empty ``HOME``; the plots were drawn from its run folders by
       ``python3 doc/plots.py build/signoff/menvig/spec H``
   * - B2
     - ``signoff sim signoff/menvig.toml model --corner ss_cold --at
       temp=125`` at c94efc7, outside CI
   * - L2
     - ``signoff sim signoff/menvig.toml read_access --corner ff_hot --at
       vdd=1.32 --at temp=-40`` at c94efc7, outside CI
   * - G
     - ``signoff sim signoff/menvig.toml model --corner tt``, then
       ``--corner`` ss_cold, ff_hot, sf and fs, one at a time, at f289f6e,
       outside CI, and ``--corner ss_cold`` on a copy of f289f6e with the
       planted word-line driver fault applied
   * - R1
     - ``signoff sim signoff/menvig.toml reset_access --corner ss_cold --at
       temp=125``, and the same with ``--corner ff_hot --at temp=-40``, at
       25ae986, outside CI
   * - R2
     - R1 at ss_cold and 125 C with the deck's save line widened to the cut
       rows' word, select and storage nodes and the column controls, and the
       same with ``rtl/menvig_seq.sv`` of 4c6026f, also at ff_hot and -40 C,
       outside CI
   * - R3
     - ``signoff sim signoff/menvig.toml sequencer_flow --corner tt`` at
       25ae986, outside CI
   * - R4
     - ``reset_access`` at 00116ca with its save line widened to the cut
       rows' word and select lines, storage nodes and column controls, at
       ss_cold and 125 C and at ff_hot, 1.32 V and -40 C, outside CI; the
       same waveforms set the model's reset timing
   * - P
     - ``python3 flow/run_flow.py`` (the command of ``sequencer_flow``) at
       8cd4149, outside CI. The power section of its ``6_finish.rpt``, and
       the activity of the ports and of ``sae`` from ``get_property ...
       activity``, typed by hand into OpenROAD on its final database (no
       committed script repeats it). Its route and slack figures equal run
       H's
