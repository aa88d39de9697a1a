.. ==============================================================================
.. design_review.rst  Plan review findings and the runs that cover them
.. ==============================================================================

Zantrel design review
=====================

1 Findings
----------

The plan was read by reviewers who had only the specification and the plan,
and each finding below has a failing case worked by hand. A second reading
added the last two rows. The table gives each case, its severity, the fix now
in the design, and the test or bench that covers it. Where the covering run
is not built yet the row says so, and the item is in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Trim of one cell with the data clock stopped leaves one data switch on
       beside the cal switch, so the search balances at 170 uA and the fused
       part has 1.0 LSB of DNL at every major carry.
     - blocking
     - The latch driver has an asynchronous park input that pulls both
       switch gates to vl and drives the cal gate to VDDA. The sequencer
       parks the cell under test and the four binary cells.
     - ``static_linearity`` prints ``parked_current_lsb``, the current of
       the parked cells still reaching outp or outn at every comparison.
   * - R2
     - A binary search truncates, so a cell 0.95 of a step above code k ends
       at k and the trim budget sums to 0.308 LSB.
     - major
     - A 0.625 uA half-step source joins sense B during the search, so the
       search ends on the nearest code. Trim unit sigma is held at 2.4% and
       each sense resistor has at least 300 um2.
     - ``tests/test_measure.py`` checks the search with known answers in
       both orders (0.96 of a step above code 16 gives 17, 0.04 gives 16).
   * - R3
     - The DVDD retiming flop cannot reach a half-period capture at the
       stdcell slow corner (0.47 to 0.69 ns against 380 ps).
     - blocking
     - The latch driver is master-slave on VDDA and captures on the next
       rising edge, a full period after launch.
     - ``dac_function`` at every corner with DVDD at 1.08 V and 1.32 V.
       The flow's setup and hold rows come with the logic flow.
   * - R4
     - Separate block decks give each cell another mismatch draw, so the
       model and the transistors would be compared on different samples.
     - major
     - The model's cell currents and codes are printed by the same ngspice
       session as the transistor INL.
     - Not built yet: ``model_check`` comes with the model.
   * - R5
     - An ideal comparator in the tester accepts other codes than the
       product's preamp and comparator would.
     - major
     - ``static_linearity`` decides with the transistor preamp through its
       auto-zero. An operating point of the core costs about 2,000 Newton
       iterations, so the auto-zero and compare points are the ends of
       phases of one transient, and the decision is their difference.
     - ``static_linearity`` prints the preamp codes, the ideal-sign codes
       and ``codes_differing_from_ideal``. The comparator latch itself is
       judged by ``trim_cosim``.
   * - R6
     - The CI run time did not add up (47 to 73 minutes on 8 cores).
     - major
     - Budgets are in CPU minutes per run, runs are short, and mismatch
       samples are few.
     - ``doc/runtime.md`` records the CPU time of each bench run.
   * - R7
     - sense_a spans 0.69 V to 1.07 V and reaches VDDA with no cell
       selected, beyond the preamp's first input range.
     - minor
     - The preamp's input range is 0.69 V to 1.07 V and it tolerates VDDA.
     - ``static_linearity`` prints the preamp input common mode over every
       comparison.
   * - R8
     - A 60 ps DVDD ripple asymmetry allows 0.93 LSB against 0.5 LSB.
     - minor
     - The asymmetry may change by at most 30 ps peak over a ripple period.
     - ``ripple_digital`` prints ``cell7_skew_ps`` and ``binary8_skew_ps``.
   * - R9
     - Half an LSB was stated as 10 uA moved between outputs.
     - minor
     - Half an LSB is 5 uA moved.
     - ``tests/test_measure.py`` reads 0.5 LSB for a 5 uA split at 10 MHz
       and 1.0 LSB for 10 uA.
   * - C1
     - The comparator latch's own offset shifts every unary cell by the same
       amount, and ``static_linearity`` took its decisions from the preamp
       alone. A 2.5 mV offset at the sense nodes moves the endpoint INL by
       0.11 LSB (0.88 e for a common error e).
     - major
     - ``static_linearity`` repeats each search on the same transistor
       comparisons with the comparator's three-sigma offset (2.1 mV at the
       sense nodes, from the fast corner) of either sign, trying further
       codes where a search needs them. The INL of each of those code sets
       is the measured transfer curve shifted by each changed cell's own
       measured trim step, and ``inl_lsb`` is the worst of the three. The
       plan's common-offset term stays at 0.05 LSB in its own text, which
       is locked. By the case's formula it is 0.88 e, about 0.09 LSB for the
       budgeted comparator and resistor offsets, and the INL row carries it.
     - ``static_linearity`` (``inl_lsb``, ``inl_preamp_only_lsb``).
   * - C2
     - The scan_out format was undefined, so correct codes could be fused
       in the wrong bit order.
     - major
     - The sequencer shifts exactly 75 bits, trim bit 0 first, one bit per
       cal_clk rising edge while cal_busy stays high, and ignores cal_start
       until the scan ends.
     - ``tb/sequencer_tb.sv`` (run by ``make test``) loads the captured
       stream into the trim pins and compares each cell's code, counts
       exactly 75 bits and checks that a start during the scan is ignored.
       The ``logic_bench`` row itself comes with the logic flow.

2 Findings on the first whole circuit
-------------------------------------

The waveforms of ``step_response`` (typical and slow, with the switch gates,
vl and one driver's internal nodes saved) and the logs of the first whole
sign-off were read as at a design review. The table gives each finding with
its failing case, the fix at its cause, and the figure or test that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D4
     - ``step_response`` read the final level of the rising step at 9.55 ns,
       inside the disturbance of D3 at typical, so the settling band was
       centred on a disturbed level.
     - major
     - Each held level is the mean over its quietest 0.2 ns window after the
       switching edge (``measure.quiet_level``). Settling still runs from
       the rising clk edge at the pin to the last exit from the band before
       the next switch, so a disturbance outside the band still counts.
     - ``tests/test_bench_figures.py``: a 0.45 LSB disturbance peaking at
       9.55 ns leaves the settle time of a 40 ps step unchanged (the old
       reading moved it by 92 ps), and a 1 LSB one sets it.
   * - D8
     - The comparator's PMOS pair sat at the vssa clamp level with about
       1 V of overdrive at fast, so the latch mismatch reached the input
       with little gain. In ``cal_offset`` at fast the old clamps gave a
       threshold sigma of 0.51 mV at the sense nodes (10 fixed-seed
       samples, -0.80 to +0.80 mV), 1.54 mV at three sigma against 1 mV.
     - major
     - The clamps return the storage capacitors to vcm, one PMOS diode drop
       below VDDA, through NMOS and PMOS clamps, so the pair starts each
       decision near gm/ID 6 at every corner and the clamps conduct at
       every pairing of the two supplies.
     - ``make budgets`` (``doc/budgets.md``): the three-sigma threshold at
       the sense nodes is within -0.34 to +0.44 mV at the three corners,
       10 samples each. ``trim_cosim`` at slow keeps an auto-zero residual
       of 0.09 to 0.10 mV.
