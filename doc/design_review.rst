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
     - The ``delay`` bench (comparator input to latch clock, all 128 codes, every corner). The
       model's calibration at ss is not built yet.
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
     - The inversion is in ``tap_slice``. The trim search (logic) and the ``latch_offset`` bench are
       not built yet.
   * - 5
     - The margin budget did not close (centring error up to a step, offset, transfer).
     - serious
     - Edges to a fraction of a step, rounded once, a 5 ps target for residual offset, and a transfer
       line in the budget.
     - The lane's ``margin_ps`` at tt. The centring arithmetic unit test lives with the logic, not
       built yet.
   * - 6
     - A 4-symbol training pattern locked to the 125 MHz ripple biased every edge by one phase.
     - moderate
     - A 5-symbol pattern (0, 1, 2, 3, 3), ripple budgeted on the line and the comparator, and a
       125 MHz ripple case in the supply bench.
     - ``tx_pwl --pattern training`` makes the pattern. The ``delay_supply`` bench and the model's
       calibration at four phases are not built yet.
   * - 7
     - The calibration rows passed on a failed calibration, and no data row used the 8 mm trace.
     - moderate
     - A failed calibration gives no figure, and the model runs a million bits on each trace.
     - Not built yet (model rows ``calibration_*``, ``model_prbs_*``, ``model_bits``).
   * - 8
     - CI CPU time was undercounted.
     - moderate
     - About 100 CPU minutes budgeted, faults on short benches, one transient per trim search.
     - The per-check times of the CI run, recorded in the README.
   * - 9
     - Training never checked its alignment or its pattern.
     - serious
     - One word dropped after every change, edge order and spacing checked, a final 16-word check.
     - Not built yet (logic bench cases with a divider slip and early PRBS).
   * - 10
     - The logic's only clock came from the lane, so a dead lane read as healthy.
     - serious
     - Registers on the host clock, synchronisers and handshakes, loss of signal from a
       ``clk_word``/8 toggle.
     - Not built yet (logic bench case with a stopped transmitter).
   * - 11
     - A boost write while running kicked the CTLE output through a switched plate.
     - moderate
     - Switched plates are held at their source level through a high-value kit resistor, and boost
       writes are taken only while idle.
     - The resistors are in ``ctle``. The lane and model runs with boost stepped, and the idle-only
       write in the logic, are not built yet.
   * - 12
     - The sum of two edges overflowed 7 bits at ff.
     - moderate
     - Arithmetic one bit wider, a saturating code counter that fails at 127, logic bench on tt, ss
       and ff parameters.
     - Not built yet (logic cases with edges 88 and 121, and a sweep that never finds E3).
   * - 13
     - The PRBS checker locked on all-zero words and counted each error three times.
     - moderate
     - Seven zeros in a row count as an error, lock after 16 clean words, a free-running LFSR after
       lock, and the lane checks that what it sent is a true PRBS7.
     - The ``lane`` bench prints ``sent_prbs7_ok``, tested in ``lane_test``. The checker's cases are
       not built yet.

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
     - Not built yet. Pending under ``logic/trim_by_edge_codes``.
   * - 2
     - After a recalibration the PRBS checker stays locked to the old phase and counts false errors.
     - Lock and the error count are cleared when calibration starts, and the checker seeds again
       until 16 clean words are seen. A logic case runs PRBS, recalibration and PRBS at another phase.
     - Not built yet. Pending under ``logic/reseed_after_calibration``.
   * - 3
     - The host can read the previous calibration's done flag after a new start.
     - A start write clears done and fail and sets busy at once in the host domain. Busy holds until
       the sequencer acknowledges the start and finishes, and starts are ignored while busy.
     - Not built yet. Pending under ``logic/busy_on_start``.
