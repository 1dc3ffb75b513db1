Menvig design review
====================

The plan was reviewed before any circuit was drawn, by reviewers who saw only
the requirements and the plan. Each finding below has a failing case that can
be shown, a severity, the fix taken into the design, and the bench, figure or
run of this project that covers it. A second reading of the plan added cases
S1 and S2. Where nothing covers a finding yet, the row says so.

Severity: *high* breaks a limit or the function, *medium* hides a failure from
the benches, *low* costs margin or time.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A write driver with D and WEN only can pull just one bitline low, so
       it never writes a 0.
     - high
     - ``write_driver`` has its own inverter for D_N and NMOS stacks
       (WEN, D_N) on BL and (WEN, D) on BLB.
     - ``checkerboard`` writes the inverse word into rows 15 and 14, so every
       column driver writes both a 0 and a 1 into the critical row, and
       ``bit_errors`` counts every read bit. ``column`` writes and reads both
       values on one column.
   * - R2
     - The plan's first access device (0.15 x 0.13 um) has a sigma VT of
       about 28 mV, and the lowest of 30 samples lies about 2.3 sigma of the
       margin below its mean.
     - high
     - Access gate area of at least 0.038 um2, about 180 mV nominal margin
       at the worst corner, and a 30-sample pilot before drawing.
     - ``hold_margin`` and ``read_margin`` with 30 fixed seeds at every
       corner in CI. The pilot and its lowest figures are in the design
       notes.
   * - R3
     - After SL falls, SRC floats up over microseconds hot and milliseconds
       cold, so a 100 ns pause tests retention at a few millivolts only.
     - high
     - Transient benches start from a retention operating point and hold the
       rows through a 100 us window with the clock stopped.
     - ``checkerboard`` and ``full_array`` print ``src_op_mv`` and
       ``src_hold_end_mv`` side by side, and read both rows after the window.
       At -40 C SRC is still far below its idle level at the window's end
       (33 mV against 289 mV at ss_cold), so the clamp level is covered by
       the reads from the operating point, not by the window.
   * - R4
     - A wide footer of minimum length leaks as much as its row, so SRC stays
       near VSS and the clamp sets nothing.
     - high
     - Footer sized for off current against on conductance, and held to
       20% of the row's leakage at the idle SRC level.
     - ``idle`` prints ``src_idle_mv`` (with the lowest and highest row) and
       ``footer`` prints ``footer_off_ratio``, both at every corner and both
       temperatures. Project rows hold the ratio at 0.2 and the level between
       150 and 350 mV.
   * - R5
     - A failed operating point becomes a transient one and can leave a latch
       or a cell at mid-rail, which both spoils the idle current and hides a
       lost bit.
     - medium
     - Every cell and output latch is set at the start. ngspice drops
       ``.nodeset`` once the macro's point needs gmin stepping, so the
       transients hold each high node by ``.ic`` through the initial point,
       and the idle point is reached by sweeping a holding current to zero.
     - ``idle`` prints ``unsettled_nodes`` (a 1 within 20 mV of VDD, a 0
       within 20 mV of its SRC or VSS), held at zero by a project row.
   * - R6
     - If ``q`` already holds the value read, or starts at mid-rail, the
       access measure times an old crossing or none.
     - medium
     - ``q`` starts opposite to the word read, each crossing is timed in its
       known direction and every output's final level is checked.
     - ``read_access`` times column 15 falling and column 14 rising, and
       prints ``q_errors``, held at zero by a project row.
   * - R7
     - ``d_q``, ``wen`` and ``pre_n`` changed on one edge, so a write driver
       could fight the precharge.
     - medium
     - ``wen`` rises at phase 1 and ``pre_n`` returns at phase 5, a phase
       after ``wen`` falls.
     - ``checkerboard`` and ``supply_current`` print
       ``wen_pre_overlap_points`` at the last column; a project row holds it
       at zero. ``sequencer_bench`` checks at every clock edge that ``wen``
       is never high while ``pre_n`` is low, over directed and random
       accesses.
   * - R8
     - The first idle budget was off by more than ten times, and ignored the
       periphery that sets the footers-on ratio.
     - medium
     - Budget rewritten from kit figures, with long-channel cell pull-ups and
       stacked or long driver PMOS.
     - ``idle`` prints ``idle_ua`` and ``retention_ratio`` at every corner.
       The ``model`` bench splits it by block at each corner, and the
       datasheet's error budget gives the split at ff_hot against the whole
       macro.
   * - R9
     - The footer was sized for half a row's read current, so SRC rose past
       what the read margin allows.
     - high
     - Footer budget of 2.5 mA with SRC at most 80 mV and a longer access
       device (0.15 x 1.5 um). The SL driver is sized for its real load of
       about 13 fF, since the plan's 200 fF proved far too high.
     - ``read_margin`` solves SRC under the full row's read current;
       ``read_access`` prints ``src_at_wl_mv``; ``footer`` prints
       ``src_read_mv`` and ``src_far_mv``.
   * - R10
     - The launch leg was shorter than the flip-flop's clock-to-output,
       ``a_q`` and ``d_q`` had no reset, the SRC kick at SL fall was not
       tolerated, CI ran near 145 CPU-minutes, and no configuration ran DRC
       and LVS on the drawn array.
     - low
     - Bridge delay from the kit's slow Liberty, every register reset (the
       select line, precharge and address through a four-edge chain since
       D1),
       benches that start from retention, and short transients.
     - The harness takes its delays from ``sg13g2_dfrbp_1`` at
       1.08 V 125 C. Every register of ``menvig_seq`` has a reset, and the
       reset test of ``sequencer_bench`` asserts reset in the middle of
       accesses and fails on any unknown output. The CPU time of each
       bench in the final CI pass is in the README. The drawn array passes
       DRC and LVS in ``signoff/sram_array.toml``.
   * - S1
     - The hold margin took SRC at a nominal level. The clamp works below
       threshold, so a 2.3 sigma clamp raises SRC by about 64 mV and costs
       25 to 30 mV of hold margin at 1.08 V.
     - high
     - Each sample draws mismatch for the whole row (clamp, footer and 16
       cells), solves its retention point and takes every cell's butterfly
       at that SRC.
     - ``hold_margin``, 30 samples at every corner.
   * - S2
     - With capacitance-only wires every cell sees the footer's drain level,
       while a 40 um SRC line of 0.2 um adds about 18 mV at the far cell
       under a full row's read.
     - high
     - The row carries estimated SRC and VSS return resistance from kit sheet
       and via values, and the margin is taken at every cell of the row.
     - ``read_margin`` and ``footer`` (``src_far_mv``). The extraction is
       capacitance only, so ``spice/array_netlists.py`` keeps these
       resistors, now from the drawn widths (0.19 ohm a cell on a 2.24 um
       Metal2 source line, 9.1 ohm taps).

Review of the first build
-------------------------

The first build, all blocks on the schematic with the macro driven by its
sequencer, was read as a designer reads it at a design review: its netlists,
its benches and their measures, and the waveforms of a read at ss, 125 C. It
was also run as a new user would run it, and its transient benches were
profiled. The findings and what closed them:

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The bitline split at SAE was about five sigma of the sense
       amplifier's offset at ss, 1.08 V, 125 C, and no bench saw it, since
       the transient benches run nominal devices. Once the core was drawn
       the split there fell to 77 mV, under four sigma.
     - high
     - A faster word-line path (wider NAND3 stack, 5.6 um driver PMOS,
       now 4.0 um, a stronger WL_EN buffer), bitlines drawn apart to cut
       their coupling,
       and a larger latch in the sense amplifier. The phase plan is
       unchanged.
     - ``sense_offset`` (30 samples at every corner and both temperatures)
       with the rows ``sense_offset_sigma`` and ``sense_offset_nominal``,
       and ``read_access.split_at_sae_mv`` held by ``sense_split``. The
       trade is in the design notes.
   * - V2
     - A transient bench passed when its program did not run: a checkerboard
       holding only the retention step gave reads=0, writes=0 and
       bit_errors=0.
     - high
     - Each deck states the reads and writes its program must make. The
       driver counts every bit of a missing access as an error, and
       ``read_access`` and ``supply_current`` count SAE and WEN pulses and
       print no figure when they differ. Every stimulus file is a make
       target and the leaves are netlisted on every build.
     - ``checkerboard`` and ``full_array`` (``bit_errors``),
       ``read_access`` (``sense_pulses``, ``write_pulses``) and
       ``supply_current``.
   * - V3
     - Two of the checkerboard's seven reads expected the word that ``q``
       already held, and the first read checked only the bits that are 1.
     - medium
     - Every program's reads are ordered so that each read returns the
       complement of the word before it, and ``q`` starts opposite to the
       first word read.
     - ``tests/test_stimulus.py`` checks that every read flips every bit and
       that every bit is read both ways.
   * - V4
     - CI took 171 CPU-minutes on a clean clone, at least 86 minutes on a
       2-core machine before the drawn core, the offset bench, the model
       and the flow.
     - high
     - trtol restored in the whole-macro transients, reltol 1e-3 in the
       read benches and 5e-4 in the checkerboard and full array, a shorter
       checkerboard program, a larger time step while the clock is stopped,
       and coarser steps in the margin and decoder benches, each shown to
       move no figure by more than a few percent.
     - The README's CPU table, from the final CI pass.
   * - V5
     - The leaf schematics were label grids typed out by two scripts, with
       no wire.
     - low
     - Every leaf is drawn with wires and the scripts are gone. The netlists
       are the same device for device.
     - The leaves in ``xschem/``, and the comparison in the design notes.
   * - V6
     - Nothing held the write. The long access device meets the long
       pull-up at sf, where the static write trip was 174 mV at 1.32 V,
       125 C.
     - medium
     - A write-trip bench of the cell at every corner, both temperatures
       and both supply ends.
     - ``write_margin`` with the row ``write_trip`` (at least 120 mV).

Review of the built macro
-------------------------

The built macro, with every locked row met on the drawn core, was read again:
its netlists, its layout script, the model, the sequencer, and a read at
ss_cold, 1.08 V and 125 C with every node saved. The findings and what
closed them, each covered in run H, the whole CI pass of the datasheet,
except where a row names another run:

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - ``rst_n`` dropped the select line, precharge, address, word line and
       write enable on one edge. In a read at ss_cold, 125 C, precharge
       turned on after 0.9 ns and SL fell after 1.27 ns while the far word
       line stayed up until 2.54 ns. The sequencer bench marked every row
       unknown after a reset, so it could not fail on lost data.
     - medium
     - The word line, write and sense enables drop at once. The select
       line, precharge and address are held until the fourth clock edge
       after ``rst_n`` falls, when the word line is down. The model and the
       sequencer bench keep every word but the one being written.
     - ``reset_access`` cuts a read and a write at ss_cold, 125 C and at
       ff_hot, -40 C and reads back all 16 rows (rows
       ``reset_access_errors``, ``reset_access_errors_fast`` and the word
       line rows). ``sequencer_bench`` resets at every phase and fails on
       any changed word, and the planted ``held_outputs_early`` fault shows
       it.
   * - D2
     - The model's idle current at a corner's own point is the sum of its
       block runs, equal to the macro's by Kirchhoff's law. Its access and
       hold figures were never held against the whole macro.
     - medium
     - The ``model`` bench also compares idle current between grid points,
       read access and hold margin with the whole macro at the same corner
       and commit.
     - Rows ``model_offgrid_idle_agreement``, ``model_access_agreement`` and
       ``model_hold_agreement`` at every corner in CI.
   * - D3
     - Every line resistance and wire capacitance outside the tiled cell and
       footer was a constant, and nothing held it against the GDS. The res
       and cap corners reached no wire, and no bench had the 1.18 fF
       coupling of BLB[c] to BL[c+1].
     - medium
     - ``menvig/measure_lines.py`` measures widths, lengths, via cuts and
       the extra capacitance from the drawn core into
       ``spice/array_lines.json``, which types the array netlists. Sheet and
       via values follow the res corner, capacitance the cap corner, and the
       neighbour coupling is in the array. ``read_access`` also reads
       0xFFFF, the word that coupling hurts most.
     - ``make generated`` measures the GDS again and compares, and the
       planted ``narrow_word_line`` fault shows it. ``read_access`` and
       ``sense_split`` at every corner and both temperatures.
   * - L1
     - The harness puts every sequencer output 0.398 ns after an ideal
       clock edge, without the clock's insertion delay or the output's path
       to the macro.
     - low
     - Both are taken from the routed sequencer and stated in the
       datasheet's access budget: 0.36 ns of insertion and 0.12 ns from
       the output flip-flops to the pins, 0.48 ns on top of
       ``read_access``.
     - The datasheet's access budget, from run R3's ``6_finish.rpt`` and a
       hand OpenSTA query on run R3's routed database (not in CI), against
       run H's ``read_access``.
   * - L2
     - The datasheet's fastest access came from runs at 1.08 V only, and
       the earliest change of ``q``, which sets the hold time that a user
       needs, had never been measured.
     - low
     - One read at ff, 1.32 V, -40 C, with the first output's change.
     - The datasheet's timing table, from run L2.

   * - L3
     - The current rows silently left out the sequencer, and no load on
       ``q`` was given.
     - low
     - Rows name ``menvig_macro``'s ``VDD``, the sequencer's Liberty power
       stands beside them, and ``q``'s load is named.
     - Datasheet and README, run P.
