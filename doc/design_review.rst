Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who read only the
specification, the plan and the limits. Every finding was fixed in the plan, and none eased a limit.
The table gives, for each finding, the test or run that covers it in this project. Where that part is
not built yet, the row says so, and the part stands in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The delay line was specified from launch, so the comparator, fan-out and clock buffer
       (0.25 to 0.5 ns) pushed the earliest sampling instant past symbol 0's edge, at ss past
       symbol 1's.
     - serious
     - Every delay is measured from the rising zero crossing at the comparator input. Code 0 must
       give 0.55 ns or less and code 127 1.45 ns or more at every corner.
     - The ``delay`` bench (comparator input to latch clock, all 128 codes, every corner), and the
       ``model`` bench's calibration at ss, which prints ``e0_extrapolated_25mm``.
   * - 2
     - The word register and the shift register were clocked through different paths, with about
       -50 ps of hold.
     - serious
     - The word register loads on the same launch edge as the shift register, enabled by ``load``
       from the divider, two symbols before ``clk_word`` rises.
     - The ``lane`` bench prints ``capture_setup_ps`` and ``capture_hold_ps`` of the shift register's
       capture, and the word compare checks every word.
   * - 3
     - A binary current code gave 27 to 31 ps steps at the slow end of the range.
     - serious
     - Binary-weighted switched loads on a fixed starved current, spread over the stages.
     - The ``delay`` bench's ``step_max_ps`` and ``step_max_code`` at every corner, and the planted
       fault ``swapped_code_bits``.
   * - 4
     - Comparing raw fractions of ones with and without the swap gave the same answer for any trim.
     - serious
     - The swapped output is inverted back inside the slice, and trim is searched until the two
       fractions agree.
     - The ``latch_offset`` bench (16 mismatch samples at every corner, the logic's own search run on
       each sample by ``trim_residual``) and the logic bench's cases ``offset_plus_10mv`` and
       ``offset_minus_10mv``.
   * - 5
     - The margin budget did not close (centring error up to a step, offset, transfer).
     - serious
     - Edges to a fraction of a step, rounded once, a 5 ps target for residual offset, and a transfer
       line in the budget.
     - The lane's ``margin_ps`` at every corner, and the cases ``centre_10.01_24.01`` and
       ``centre_24.01_10.01`` of ``tests/logic/cal_seq_tb.sv``.
   * - 6
     - A 4-symbol training pattern locked to the 125 MHz ripple biased every edge by one phase.
     - moderate
     - A 5-symbol pattern (0, 1, 2, 3, 3), ripple budgeted on the line and the comparator, and a
       125 MHz ripple case in the supply bench.
     - The ``delay_supply`` bench (static step and four ripple phases) and the logic bench's case
       ``ripple_phases`` (calibration at four phases, codes within a step).
   * - 7
     - The calibration rows passed on a failed calibration, and no data row used the 8 mm trace.
     - moderate
     - A failed calibration gives no figure, and the model runs a million bits on each trace.
     - The ``model`` bench's rows ``calibration_8mm``, ``calibration_25mm``, ``model_prbs_8mm``,
       ``model_prbs_25mm`` and ``model_bits``, and the logic bench's case ``cal_impossible``.
   * - 8
     - CI CPU time was undercounted.
     - moderate
     - About 100 CPU minutes budgeted, faults on short benches, one transient per trim search.
     - The per-check times of the CI run, recorded in the README.
   * - 9
     - Training never checked its alignment or its pattern.
     - serious
     - One word dropped after every change, edge order and spacing checked, a final 16-word check.
     - The logic bench's cases ``divider_slip`` and ``prbs_early``.
   * - 10
     - The logic's only clock came from the lane, so a dead lane read as healthy.
     - serious
     - Registers on the host clock, synchronisers and handshakes, loss of signal from a
       ``clk_word``/8 toggle.
     - The logic bench's cases ``stopped_high`` and ``stopped_low``, and ``tests/logic/cdc_tb.sv``.
   * - 11
     - A boost write while running kicked the CTLE output through a switched plate.
     - moderate
     - Switched plates are held at their source level through a high-value kit resistor, and boost
       writes are taken only while idle.
     - The resistors are in ``ctle``. ``make boost-step`` (a transistor lane with the boost stepped
       four times, run outside CI) and the boost-write cases of ``tests/logic/cdc_tb.sv``. A model run
       with the boost stepped is not built.
   * - 12
     - The sum of two edges overflowed 7 bits at ff.
     - moderate
     - Arithmetic one bit wider, a saturating code counter that fails at 127, logic bench on tt, ss
       and ff parameters.
     - The logic bench's cases ``edges_88_121`` and ``e3_never_found`` on tt, ss and ff parameters,
       and ``tests/logic/cal_seq_tb.sv``. The planted fault ``narrow_edge_sum`` stays open while the
       logic bench misses on the clean design.
   * - 13
     - The PRBS checker locked on all-zero words and counted each error three times.
     - moderate
     - Seven zeros in a row count as an error, lock after 16 clean words, a free-running LFSR after
       lock, and the lane checks that what it sent is a true PRBS7.
     - The ``lane`` bench prints ``sent_prbs7_ok``, tested in ``lane_test``, the logic bench's case
       ``all_zero_words`` and ``tests/logic/prbs7_check_tb.sv``.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 32

   * - No.
     - Case
     - Rule taken into the plan
     - Status
   * - 1
     - Trim stops early because the swapped and unswapped fractions agree over a wide band of
       offsets when the sample is far from both crossings.
     - For each trim value, the interpolated edge code is found with swap off and on, and trim is
       searched until the two codes coincide. The ``latch_offset`` bench uses the same procedure.
     - Built in ``lira_cal_seq``, followed by a vernier that compares the swapped and unswapped
       counts at each trial trim over the two codes either side of the edge, for offsets under a
       code. The ``latch_offset`` bench runs the same search through ``trim_residual``. The
       noise-free planted cases pass at the logic bench's seeds but not at every seed (listed as
       ``logic/noise_free_trim_seeds``).
   * - 2
     - After a recalibration the PRBS checker stays locked to the old phase and counts false errors.
     - Lock and the error count are cleared when calibration starts, and the checker seeds again
       until 16 clean words are seen. A logic case runs PRBS, recalibration and PRBS at another phase.
     - Built. Covered by the logic bench's case ``recalibration_reseeds``.
   * - 3
     - The host can read the previous calibration's done flag after a new start.
     - A start write clears done and fail and sets busy at once in the host domain. Busy holds until
       the sequencer acknowledges the start and finishes, and starts are ignored while busy.
     - Built. Covered by the logic bench's case ``start_reads_busy`` and ``tests/logic/cdc_tb.sv``.

Findings of the revision after the first lane
---------------------------------------------

The first lane's CI run was read as a design review reads it, and the revised timing path was then
worked through by a reviewer who had no part in it. None of the findings eased a limit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - Code 0 sampled at 0.87 ns at ss, after symbol 1's edge.
     - serious
     - Two starved nodes behind a launch catcher, counted from a budget of 0.22 ns for the comparator
       and 0.33 ns for line and clock buffer at ss.
     - ``delay_range_low`` at every corner and the lane at ss.
   * - 15
     - A code's delay in the lane differed from its lone-edge characterisation by up to 44 ps.
     - serious
     - The line is characterised at the 2 ns period with PWM symbols, with the receiver's loads on
       launch and dly and both crossed at vdd/2, and the model takes that table.
     - The ``delay`` bench's 2 ns run (``period_offset_ps``, ``period_spread_ps``) and
       ``model_agreement`` at every corner.
   * - 16
     - Load capacitors under the kit's minimum MIM size.
     - serious
     - Units are 2 by 2 um MIM, now 2.4 by 2.4 um to carry the drawn slice's floating plates.
     - DRC of the drawn slice (KLayout and Magic decks) in ``signoff/tap_slice.toml``.
   * - 17
     - The supply compensation overshot to -1.15 ps/mV.
     - moderate
     - A tap current that falls with vdd, and wider switches so the sources set the current.
     - The ``delay_supply`` bench at every corner. The ripple figure is still over the row.
   * - 18
     - The transmitter's 60 ps were a rail-to-rail ramp.
     - moderate
     - 60 ps from 20 to 80 %, a 100 ps ramp.
     - ``transmitter_test`` on a known edge.
   * - 19
     - A line starved on its timing edge is overtaken by a reset from launch's falling edge.
     - serious
     - The line is reset from its own output after the latch clock.
     - The ``delay`` bench's 2 ns run up to the first spaced code past E3, and the lane at every
       corner.
   * - 20
     - The swing of a stage starved on both edges outlasts the pulse at code 127 at ss.
     - serious
     - No stage carries a pulse. The line starves only its timing edge.
     - ``delay_range_high`` and ``delay_monotonic`` at ss.
   * - 21
     - A spread bound misses an offset common to every history.
     - serious
     - The model takes the mean delay of the 2 ns run, and the offset against the spaced sweep is
       printed.
     - ``delay.period_offset_ps``, ``model_agreement`` and ``timing_margin`` at every corner.
   * - 22
     - The CI caps did not add up.
     - serious
     - Faults on short benches, the logic bench on committed parameter sets, and a table of jobs.
     - The per-check times in the README. Four whole CI runs on the schematic took 28.4 to 32.8
       minutes, and the first on the extracted slice (e21cc26) 56.7 minutes; the lane (2321 to 2471 s
       a corner there) and ``latch_offset`` (242 to 353 s a sample) are over their planned caps, and
       the CI time is open in ``bench/lane_time``.
   * - 23
     - Code 0 ignored the aperture delay.
     - moderate
     - D plus the aperture at code 0 is budgeted, and the sequencer extrapolates E0 below code 0 and
       sets a status bit.
     - The logic bench's case ``e0_below_code0`` and the model's calibration at ss.
   * - 24
     - Trim moves the aperture delay.
     - moderate
     - The latch characterisation measures the aperture against trim, and the model takes it.
     - ``model_agreement`` at every corner.
   * - 25
     - Bias decoupling against ripple tracking, unit size, ripple in the 2 ns run, comparator slope.
     - moderate
     - Less gate area on the bias instead of more decoupling, current set before the compensation
       share, the 2 ns run without ripple, and the comparator's latency against overdrive and slope
       in the model.
     - ``delay_supply``, the 2 ns run, the ``comparator_char`` deck inside the ``model`` bench, and
       ``model_agreement``.

Findings of the drawn slice
---------------------------

Drawing the slice and running the receiver on its extracted netlist was read as a design review
reads it. None of the findings eased a limit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The open load units load their node through floating plates that carry 1.1 fF of drawn
       fringe each, so code 0 read 0.77 ns at ss.
     - serious
     - 2.4 um units against the same plate load, stronger sources, a wider clock buffer and go_b
       pull-down.
     - ``delay_range_low`` and ``delay_range_high`` on the extracted slice at every corner.
   * - 27
     - The StrongARM and SR latch, sized for their device capacitance, carried 12 to 28 fF of wire,
       and t followed the latch clock by up to 1.46 ns.
     - serious
     - A row pair for the latch core, twice the core's widths, three to four times the SR latch's,
       and a mux straight from the NOR latch. Still slower than the schematic (pending).
     - The lane at every corner, ``block/latch_decision_time`` in ``signoff/pending``.
   * - 28
     - The decisions reached the shift register after the next launch at ss (48 bit errors).
     - serious
     - The deserialiser and word divider clock on launch delayed by six inverters.
     - ``prbs_corners`` on the extracted slice at every corner.
   * - 29
     - The trim's range collapsed to about +-12 mV at ss on the extracted slice.
     - serious
     - Not fixed: the varactors must grow with the drain capacitance.
     - ``logic_bench`` (two noise-free ss cases) and ``block/latch_trim_range``, both pending.
   * - 30
     - The extracted lanes doubled the CPU time of a lane segment.
     - moderate
     - Three lane segments at once and both sign-off configurations at once, then folded fingers
       and one lane deck a corner (R36 below).
     - The CPU total that ``.ci/run`` prints (README, CI time): 99.0 CPU minutes in the CI run of
       50cd4fb.


Findings of the review of the drawn slice and its revision
----------------------------------------------------------

The drawn slice's CI run and the revision that followed it were read by reviewers who had no part in
the design. Their findings are numbered 26 to 43 in the review itself, which is not the numbering of
the project's own findings in the table above, so they are listed here by that number with an R. Most
of them belong to later work on the line, the latch, the logic and the flow, and are not built yet.
None eased a limit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - The line's supply term comes from its L = 0.25 sources, whose current rises with vdd, and the
       compensation reaches them late, so delay_supply misses at every corner.
     - serious
     - Cascoded source banks and a compensation sized part by part. Not built yet.
     - ``delay_supply`` at every corner, missed and in ``signoff/pending``. The temperature ends
       are not run yet.
   * - R27
     - The varactor trim collapses on the drawn drains, and at ss the latch does not resolve a few
       millivolts while its clock is high.
     - serious
     - A trim that loads each drain equally at every code, and a longer latch clock. Not built yet.
     - ``block/latch_trim_range`` and ``block/latch_decision_time`` in ``signoff/pending``.
   * - R28
     - latch_offset runs at tt alone, from an ideal clock, so it cannot see R27.
     - serious
     - Samples at ss and ff. Not built yet. The bench now runs at the lane's 2 ns period, where its
       search no longer depends on the decision before.
     - ``latch_offset`` at tt. The ss and ff rows are not built yet.
   * - R29
     - The delay rows never meet slow-cold or fast-hot.
     - moderate
     - Rows at ss, -40 C and ff, 105 C. Not built yet.
     - The ``crossed/`` rows in ``signoff/pending``.
   * - R30
     - The capture window is timed against launch, not the delayed capture clock.
     - moderate
     - Not built yet.
     - ``block/capture_window`` in ``signoff/pending``.
   * - R31 to R34
     - The trim search keeps a tie, an unbracketed null passes training, ``ripple_phases`` mixes two
       latches, and a start written to a dead lane wedges the host.
     - serious and moderate
     - A bracketed trim search, a failing status bit, per-latch sampling instants and a loss of
       signal that clears busy. Not built yet.
     - ``logic_bench`` and ``logic/noise_free_trim_seeds`` in ``signoff/pending``.
   * - R35
     - The flow's slack and the model's E0 sign.
     - moderate
     - Constraints that time the lane's paths (``flow/constraint.sdc``), with the logic through the
       stock flow at both corners; two dropped words after each change of a control, and the trim
       vernier's midpoint in a clock of its own. The sign-extended E0 is not built yet.
     - The flow part: the ``flow`` bench's rows (``flow_derate``, ``flow_setup_slow``,
       ``flow_hold_slow``, ``flow_setup_fast``, ``flow_hold_fast``, ``flow_routing``, and the
       project's ``flow_constraints`` and gate-level reset rows) in the CI run of 1e62e83: setup slack
       +0.553 ns at ss and +3.241 ns at ff, hold slack +0.252 and +0.113 ns, no routing violation.
       The E0 part stands in ``signoff/pending`` (``model/e0_sign``).
   * - R36
     - A clean-clone CI took 56.7 minutes on 8 cores and about 380 CPU minutes.
     - serious
     - Folded fingers, joined load units and ``skywaterpdk`` in the command benches, the lane as one
       deck trained on the committed parameter sets that the model bench holds to its own
       characterisation, split sweeps, a short carries bench for the circuit faults, a latch_offset
       search of 17 decisions, the slice's deck benches on the folded netlist, and one simulator a
       core.
     - The CPU total that ``.ci/run`` prints (README, CI time): 99.0 CPU minutes in 21 minutes on
       8 cores in the CI run of 50cd4fb. The lane, the model's characterisation, latch_offset and
       slice_delay at tt still miss their own caps. With the logic's flow (about 32 CPU minutes) the
       CI runs of 8aa99fa and 1e62e83 printed 120.8 and 142.0. With the lane in two decks and the flow
       in threads the CI run of 7944a5e printed 85.7 CPU minutes in 17.3 minutes (R54).
   * - R37
     - The supply deck held the latch inputs' common mode at 1.3 V, read four phases and searched its
       code from time zero.
     - moderate
     - The common mode from the CTLE's own load, eight phases, an interpolated code, and a search
       judged after two wake symbols.
     - ``delay_supply`` at every corner (0.713, 0.769 and 0.732 ps/mV in the CI run of 50cd4fb), and
       the supply tests in ``tests/unit/delay_test.cpp``.
   * - R38
     - The CPU caps did not add up, and nothing could fail on them.
     - serious
     - ``.ci/run`` prints the CPU of each configuration and of the whole run.
     - The CPU total of each CI run: 99.0 in the CI run of 50cd4fb, 120.8 and 142.0 in those of
       8aa99fa and 1e62e83 with the logic's flow in one thread, and 85.7 in that of 7944a5e, against
       the 170 CPU minutes of the budget re-based after the flow (R54).
   * - R39
     - A cascode on the nmos bank raises the level that node1 must reach.
     - serious
     - Cascode the pmos bank only, after a decomposition bench. Not built yet.
     - Not built yet.
   * - R40
     - The planned trim could not reach its range, and its reference did not exist.
     - serious
     - Not built yet.
     - ``block/latch_trim_range`` in ``signoff/pending``.
   * - R41
     - The line is not reset within the period at codes that training visits at ss.
     - serious
     - The launch catcher's reset edge widened (B2). The model's period table ends where the spread passes 5 ps.
     - ``delay_range_high_lane`` on the ``lane_range`` bench, every corner.
   * - R42
     - The CI, flow and training work was too large for one piece.
     - serious
     - Taken as three pieces in turn, the CI cost first.
     - This table.
   * - R43
     - An ss lane segment was killed when the machine ran out of memory.
     - serious
     - Folded netlists with joined load units (1.07 in place of 1.74 GB a lane deck), one
       simulator a core for the block decks in CI, and a bound on the decks that run at once. The
       lane now runs as two decks a corner (R54), six of them at once.
     - The peak ngspice memory that ``.ci/run`` prints: 5.44 GiB in the CI run of 50cd4fb, and
       8.51 GiB with two lane decks a corner in that of 7944a5e, against 12.

Findings of the review after the flow and of the blocks around the slice
------------------------------------------------------------------------

The first routed logic's CI run (9787ffb) was read by reviewers who had no part in the work, with a
held-out decode of its lane decks, and the revision that followed and the schematic blocks around
the slice were read the same way. Their findings are numbered 44 to 60 in the review and are listed
here by that number with an R. None eased a limit. Most of them belong to later work on the
simulator mode, the latch, the training, the references and loads and the flops, and are not built
yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R44
     - The lane, model and delay benches run ngspice without ``ngbehavior=hsa``, so multi-finger
       devices are binned by their total width there and by their finger width elsewhere.
     - serious
     - Every deck under the kit's start-up, and the parameter sets characterised again. Not built
       yet.
     - ``bench/ngspice_mode`` in ``signoff/pending``.
   * - R45
     - No circuit fault moves a row of the model.
     - serious
     - A circuit fault judged on a row that the model computes from the same run's
       characterisation. Not built yet.
     - ``fault/model_row`` in ``signoff/pending``.
   * - R46
     - The folded netlist is never held to the extraction in CI.
     - serious
     - A fold that fails unless it keeps every capacitance, MIM area, switch and finger group, and a
       carries run on the unfolded netlist. Not built yet.
     - Not built yet.
   * - R47
     - The latch table that the model reads is not a property of the circuit.
     - serious
     - latch_offset's timing in latch_char, a trim-settling row and a table in two orders. Not built
       yet.
     - ``bench/latch_char_stability`` and ``bench/latch_offset_table`` in ``signoff/pending``.
   * - R48
     - The logic is four times a tap slice in area, and its flow in one thread sets CI's wall time.
     - serious
     - The host part: the calibration's results copied to the host once a calibration, straight
       from the sequencer's registers, and the error count in a 16-bit handshake of its own, in
       place of a 250-flop snapshot. The flow part: a denser floorplan (``CORE_UTILIZATION`` 50,
       ``PLACE_DENSITY`` 0.55), antenna repair after global routing, and routing in threads. The
       area mapping script gave more cells for the same area and was not kept. The sequencer's
       shared data path is not built yet.
     - The ``flow`` bench's cell count and area and the CPU and wall time that ``.ci/run`` prints
       in the CI run of 7944a5e: 4558 synthesised cells in 45256 um2 (48971 before), a die of
       95388 um2 (123830 before), the flow in 586 s of wall time and 1291 CPU s in 4 threads, and
       the whole CI in 17.3 minutes. The flow's CPU is over its 15 minutes (``ci/flow_cpu``). The
       sequencer part is not built yet.
   * - R49
     - The flow bench reads no antenna or electrical-rule figure, and the routed netlist is checked
       only through reset.
     - moderate
     - Antenna nets and slew, capacitance and fanout violations as rows at zero, and a gate-level
       training case on the routed netlist compared with the RTL run of the same stimulus.
     - The project's rows ``flow_antenna``, ``flow_max_slew``, ``flow_max_capacitance``,
       ``flow_max_fanout`` and ``flow_gate_train_unknown_slow`` to ``flow_gate_train_mismatches_fast``
       (all 0 in the CI run of 7944a5e), and ``tests/logic/run_gate_train_tests.sh``, which shows a sequencer bug
       planted in a copy of the RTL giving 6017 mismatches.
   * - R50
     - The bracketed trim search does not fit 3500 word clocks.
     - serious
     - A trial that re-centres from its own counts, a band search inside the first bracket and a
       time-out for each part. Not built yet.
     - Not built yet.
   * - R51
     - A shared working trim would overwrite the other latches' trims.
     - serious
     - Working registers loaded from the latch's own at each phase's start, each phase writing back
       only what it owns. Not built yet.
     - Not built yet.
   * - R52
     - Registers without reset can reach the outputs and lock the pattern pointer.
     - serious
     - Resets kept on the state, counters, pattern pointer and every register that reaches a
       control or the host. Not built yet.
     - Not built yet.
   * - R53
     - A host read by address over the handshake cannot return the addressed register.
     - serious
     - The results copied to the host once a calibration and the error count in a handshake of its
       own, with the host port a combinational read of host-side registers.
     - ``cdc_tb`` (every register read with the lane running, with clk_word stopped at either level,
       across a recalibration and during a start swept over 64 clock phases), the reset test's
       stopped-clock reads on the RTL and, in the ``flow`` bench, on the routed netlist, and the
       logic bench (4 of 48 cases failed, the same four as before the change).
   * - R54
     - The CI budget did not hold, and on 2 cores the receiver's configuration ran on one job.
     - serious
     - The lane as two decks at once, the lane and the flow started first, the flow routed in
       threads, and jobs sized from the core count.
     - The wall time, CPU total and peak memory that ``.ci/run`` prints: 17.3 minutes, 85.7 CPU
       minutes and 8.51 GiB on 8 cores in the CI run of 7944a5e, and 49.2 minutes, 77.2 CPU minutes
       and 4.29 GiB for the same commit pinned to 2 cores. The flow still ends after the lane,
       because the sign-off starts its jobs in the order of the locked rows (``ci/flow_ends_last``).
   * - R55
     - The latch-table rule waited too little and compared the wrong quantities.
     - moderate
     - Each trim change waits the measured settling time; offsets compared against half a trim step,
       apertures against 1 ps. Not built yet.
     - Not built yet.
   * - R56
     - vtt is an ideal source shared with the transmitter.
     - serious
     - vtt made in the IP or brought through a stated network, and the transmitter's mid-level from
       its own source with a skew case. Not built yet.
     - Not built yet.
   * - R57
     - Estimated wire loads are missing on several schematics and between blocks.
     - moderate
     - Floorplan-based wire on every net that leaves a block, and the capture window timed at the top
       code that training visits. Not built yet.
     - ``block/capture_window`` in ``signoff/pending``.
   * - R58
     - The supply is ideal, and the lane sees four ripple phases.
     - moderate
     - A stated per-lane supply network with on-die decoupling, and the lane's decks at different
       ripple phases. Not built yet.
     - Not built yet.
   * - R59
     - The deserialiser and divider use heavy static flops, which set much of the lane's cost.
     - moderate
     - Single-phase flops and one static word latch. Not built yet.
     - Not built yet.
   * - R60
     - Reasons beside several devices no longer match, and an idle input keeps the comparator
       toggling.
     - moderate
     - The comparator's output sized for its load, the reasons corrected, and a deliberate trip or
       squelch. The output buffer is resized; the trip or squelch is not built yet.
     - ``block/comparator_zero_input`` and ``bench/comparator_launch_load`` in ``signoff/pending``.

Faults found in the built receiver
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - In the lane's own drive code 0 sampled 0.602 ns after the input crossing at ss, over 0.6 ns.
     - moderate
     - The comparator's output buffer tapered for launch's 180 fF.
     - ``delay_range_low_lane`` on the ``lane_delay`` bench, every corner.
   * - B2
     - At 2 ns the ss line was not reset before the next launch above code 84, so no code gave 1.4 ns to every symbol.
     - minor
     - go and go_b's reset edge widened (4, 24 and 16 um).
     - ``delay_range_high_lane`` on the ``lane_range`` bench, every corner.
