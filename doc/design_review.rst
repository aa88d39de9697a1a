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
       ``logic_flow`` times the routed decoder at the slow and fast
       Liberty corners with a 5% derate (section 4).
   * - R4
     - Separate block decks give each cell another mismatch draw, so the
       model and the transistors would be compared on different samples.
     - major
     - The model's cell currents and codes are printed by the same ngspice
       session as the transistor INL.
     - ``model_check`` (model_agreement), 0.013 and 0.017 LSB at typical
       in the sign-off of commit dbf3e63.
   * - R5
     - An ideal comparator in the tester accepts other codes than the
       product's preamp and comparator would.
     - major
     - ``static_linearity`` computes each decision from the transistor
       currents of the cell and the reference cells, the measured sense
       resistor values and the preamp's residual offset after auto-zero,
       measured in the same run through the transistor preamp.
       ``trim_cosim``, which runs the product's search with the transistor
       preamp and comparator, checks that the tester method reaches the
       same codes from the currents of its own session.
     - ``static_linearity`` prints the preamp codes, the ideal-sign codes,
       ``codes_differing_from_ideal`` and ``preamp_residual_mv``.
       ``trim_cosim`` prints ``codes_matching_tester`` out of
       ``cells_searched``.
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
     - ``static_linearity`` repeats each search with the comparator's
       three-sigma offset (0.77 mV at the sense nodes, the widest end of the
       block budget over the three corners in ``doc/budgets.md``) of either sign added to the preamp's residual offset. The INL of each
       of those code sets is the measured transfer curve shifted by each
       changed cell's own computed current, and ``inl_lsb`` is the worst of
       the three plus the superposition error of the curve. The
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
     - ``tb/logic_bench.sv`` (the ``logic_bench`` row, also run by
       ``make test``) loads the captured stream into the trim pins and
       compares each cell's code, counts exactly 75 bits, checks that
       cal_busy falls at the 75th and that a start during the scan is
       ignored.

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
   * - D1
     - At slow the falling switch gate fell to about 0.9 V at once and took
       about 1 ns more to reach vl, because the NMOS pull-down at L 0.13 um
       had about 40 mV of overdrive. Its tail fed the output through the
       switch's gate-drain capacitance, and ``function`` read 1.03 and
       2.43 LSB at slow.
     - blocking
     - The pull-downs to vl are 6/0.26 um, whose threshold is 90 mV lower,
       and a PMOS to vssa one inverter later takes most of the charge. The
       slave is a clocked inverter on each side, so its rising node is
       driven rather than raised by a keeper (``doc/failures.md`` 2.12 to
       2.15).
     - ``dac_function`` prints ``gate_fall_ps``, from the rising clk edge at
       the pin until the slowest falling gate stays within 20 mV of vl, at
       every corner (``doc/switching.md`` section 4). In the sign-off of
       commit 710f64a it is 269 to 669 ps, and ``function`` reads 0.035 to
       0.068 LSB at every corner and both DVDD ends.
   * - D2
     - vl stepped from 0.33 V to 0.375 V when the code went from 0 to 255
       and recovered over several nanoseconds, so a code-dependent error
       reached both outputs through the off switches' gate-drain
       capacitance.
     - major
     - The PMOS pull-downs return most of each edge's charge to vssa, and
       the rail carries about 2.2 mA with 19 pF of decoupling and a damped
       loop (A2).
     - ``dac_function`` prints ``vl_pp_mv`` (24 to 52 mV in the sign-off of
       commit 710f64a). ``switching_output`` runs the core twice, once with
       vl held at its mean, and the difference is 0.012 LSB at typical with
       61.5 mV of vl movement, against 0.1 LSB.
   * - D3
     - When the masters opened on the falling clock edge and took the next
       code, the held output moved by up to 2.5 LSB, through the master
       nodes and the slave's write devices into the held nodes.
     - major
     - The slave's clocked devices sit next to its held nodes, so the off
       devices cut the master off while it takes the next code, and the
       master reaches the slave only through its own buffers. The clock
       edges still kick the held nodes by 50 to 90 mV, so the output stage
       hangs on two buffers after the slave (``doc/failures.md`` 2.17).
     - ``dac_function`` prints ``held_move_lsb`` (a code held for three
       cycles, the cycle in which the masters take another code against
       the one before) and ``held_clock_move_lsb``, against 0.25 LSB. In
       the sign-off of commit 710f64a both stay within 0.007 LSB.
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
   * - D5
     - ``static_linearity`` stopped in 11 of 12 runs: its tester transient,
       stopped and resumed from Python, failed with a time step too small at
       the iref pin (typical, fast) or at the gate check (slow), so the main
       figure was unmeasured.
     - blocking
     - Every tester pin follows a schedule written before the run, and the
       session runs two transients that are never stopped. The trim
       transient reads every cell's current against the binary cells and
       the spare unit at once, and the decisions are computed from those
       currents, the measured sense resistors, the preamp's residual offset
       after auto-zero and the comparator's three-sigma offset of either
       sign.
     - ``static_linearity`` gives a figure in all 12 runs of the sign-off
       of commit 710f64a on the extracted array, 5.4 to 6.2 CPU minutes
       each (``doc/runtime.md``). Two faults of the extracted array were
       found on the way and fixed: the fresh run of D7 took a plain
       operating point, and a trim bit took up to 30 ns to turn off
       (``doc/failures.md`` 5.7, 5.8 and 3.17). ``trim_cosim`` prints
       ``codes_matching_tester``: the on-chip search reaches the tester's
       code in 3 of 3 cells in all six runs.
   * - D6
     - The one finished run read INL 0.75 LSB after trim against 0.60 LSB
       before, with a superposition error of 0.24 LSB.
     - major
     - Codes were read 0.95 ns after their edge, inside the settling, and the
       latch drivers started metastable (``.nodeset`` is dropped by gmin
       stepping, so ``.ic`` is used). Each code is now held 6 ns and read
       twice, 2 ns apart (4.9 and 2.9 ns after its clock edge). The superposition error is added to INL and DNL.
       The comparison was unequal too: the figure after trim was the worst
       of the offset variants and the one before was not. On the schematic a
       cell spreads by about 0.03 LSB against a trim step of 0.12 LSB, so
       trim can leave INL a little worse by rounding (``doc/failures.md``
       4.9).
     - ``static_linearity`` prints each cell's residue, the superposition
       error at 10 codes, the two reads of each code, ``rounding_point_lsb``,
       ``codes_not_nearest`` and ``inl_nearest_codes_lsb``. In the sign-off
       of commit 710f64a the superposition error is at most 0.004 LSB, the
       two reads are at most 0.002 LSB apart, and INL after trim is 0.13 to
       0.23 LSB against 0.04 to 0.13 LSB untrimmed.
   * - D7
     - The temperature change inside one ngspice session was not shown to
       act on the PSP devices.
     - major
     - After the change to the corner's temperature the bench compares vbn
       and the current of cell 0 with a fresh ngspice run of the same deck
       at that temperature, and fails beyond 0.1%.
     - ``static_linearity`` prints ``temperature_check_vbn_pct`` and
       ``temperature_check_cell_pct``. The fresh run takes the first point of
       a transient, so its latch drivers hold code 0 as in the session, and
       the two agree within 0.000003% in all 12 runs of the sign-off of
       commit 710f64a on the extracted array (``doc/failures.md`` 5.8).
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
     - ``make budgets`` (``doc/budgets.md``, commit 0f1e30b): the
       three-sigma threshold at the sense nodes is within -0.72 to +0.77 mV
       at the three corners, 10 samples each. The earlier run, recorded on
       commit 4a026fd with uncommitted changes and before the clamp
       controls of A1 were committed, gave -0.34 to +0.44 mV. ``trim_cosim`` keeps an auto-zero
       residual of 0.15 to 0.28 mV on the extracted array.
   * - D9
     - The setup and hold margins at the latch driver inputs were not
       measured where the two supplies differ, and ckb is derived from ck.
     - major
     - None needed: every margin is positive.
     - ``make switching-setup`` (``doc/switching.md`` section 3): at ss and
       ff with VDDA 1.08 V and DVDD 1.32 V and the other way round, the
       least setup margin is 391 ps and the least hold margin 62 ps (ff,
       VDDA 1.08 V, DVDD 1.32 V), measured on commit c8dc4da. The clock
       levels were widened for settling in commit f424af7, and the two cases
       with the least margins were run again on it: hold 74 ps at ff with
       VDDA 1.08 V and DVDD 1.32 V, setup 382 ps at ss with VDDA 1.32 V and
       DVDD 1.08 V. The other two cases were not rerun.

3 Review of the revised switching path and comparator clamp
-----------------------------------------------------------

The latch driver, the driver rail and the clamp level of the trim comparator
changed topology after the first whole circuit. A reader who had only the
specification and the new circuit files worked failing cases through them by
hand and with small decks of their own at the worst corners. The table gives
the findings and what became of them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - At ss, -40 C, VDDA 1.32 V and DVDD 1.08 V vcm sits at 0.635 V. The
       NMOS clamp on az has 0.45 V of gate drive against a 0.52 V threshold,
       and the PMOS clamp on azq (low level 0.11 V) 0.52 V against 0.52 V,
       so the storage capacitors settle with a time constant of 234 ns
       against a 16 ns auto-zero phase.
     - major
     - The NMOS clamps take azc, a VDDA-level inverse of azq, so their gate
       drive is one diode drop (0.6 to 0.75 V) at every pairing of the
       supplies.
     - ``make crossed``: ``trim_loop`` and ``comparator_offset`` at
       ``slow_cold_high`` with DVDD 1.08 V (``doc/crossed.md``).
   * - A2
     - The 10 kohm shift resistor into the 4.8 pF gate of the rail replica
       puts a pole inside the loop that holds vl. The impedance of vl
       peaked at about 490 ohm near 20 MHz against 64 ohm at low frequency
       (damping about 0.2), so switching activity near 20 MHz could move vl
       by about 140 mV.
     - major
     - A 9.6 pF bypass from vl to the replica's gate lets the gate follow vl
       at high frequency. The specification asks for each loop's stability
       to be shown, so the rail has a row of the project's own.
     - ``switching_rail_ac`` in ``benches/blocks/blocks.toml`` (row
       ``rail_damping``): the peak is 1.36 to 1.42 times the low-frequency
       impedance at the three corners, 72 to 110 ohm.
   * - A3
     - With every code toggling, VDDA alone draws about 11.3 mW at typical,
       so power at 1 GS/s is close to the 12 mW limit.
     - major
     - None in the circuit. The power row is defined on pseudo-random codes,
       which toggle about half the drivers.
     - ``dac_function`` at typical (row ``power``), figure in the README.
   * - A4
     - With en low and az high the NMOS clamps tie the outputs to vcm while
       the off pull-downs hold them at vssa, and about 96 uA flows.
     - minor
     - azq is gated by en, and the NMOS clamps now take azc from it, so
       both clamps are off while en is low.
     - Circuit change in ``circuit/preamp.sp``; no run of that state.
   * - A5
     - Comments disagreed with the circuit: the rail current (2.56 mA
       written, 2.15 mA simulated), vcm at slow (0.33 V written, 0.41 V
       simulated) and the release of azb (2 ns written, 0.34 to 0.57 ns
       simulated).
     - minor
     - The comments give the simulated values.
     - None needed.

The reader found the following sound: the master is written against its
keepers and the slave passes and holds each code at ss with VDDA 1.08 V and
DVDD 1.32 V and at ff with the supplies the other way round; the held switch
gates do not follow the 70 to 85 mV clock kick on s and sb through the
output buffers; the two switch gates of a cell cross at 0.94 to 1.10 V; an off
switch stays off at ff and 105 C; park reaches vl and the cal gate VDDA at ss
with DVDD 1.08 V; the clamps open 10 to 110 ps after az falls, before azb and
azv move the input switches.

4 Review of the reworked decoder
--------------------------------

The decoder changed topology so that the logic closes at 1 GHz at the slow
Liberty corner with a 5% derate: the thermometer decoding moved ahead of the
input register, and each complement output leaves the Q_N of its true bit's
flop instead of an inverter after the flop. A reader who had only the
specification and the new design worked failing cases through it, with
Icarus at RTL and gate level, OpenSTA on the routed block and small decks of
the master's setup and hold. The reader worked on the first form of the
change, with the whole four-to-fifteen decoding ahead of the input register.
The design was then changed to decode each pair of MSBs one gate deep ahead of
the register and to finish the thermometer with one AND-OR gate between the
registers, which shortens the logic ahead of the d pins (L1). The table gives
the findings and what became of them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - With the whole decoding ahead of the input register, d[7] had to
       arrive within 0.48 ns of the clk pin edge, and a link flop with one
       mux after it arrived 0.06 ns late. README section 3 gave no window
       at the d pins.
     - major
     - Only one gate of predecoding now lies ahead of the register, the
       flow times d against 0.50 ns of input delay, and README section 3
       states the window (d within 0.50 ns after the edge, held 0.10 ns).
     - ``logic_flow`` (``setup_slack_ns`` at slow and fast).
   * - L2
     - ``make test`` failed: the netlist writer gave every open output pin
       a net of its own, so ``test_open_pin_fails`` no longer raised.
     - major
     - The writer gives an open output pin a net of its own and still fails
       on an open input pin, and the tests cover both.
     - ``tests/test_decoder_netlist.py`` in ``make test``.
   * - L3
     - The output delays of the SDC (0.25 ns setup, 0.10 ns hold) come from
       master timing measured at four supply pairings without both supplies
       at 1.08 V. There, with the flop and inverter drive of the bench, the
       master needs 274 to 286 ps of setup, and with the new Q and Q_N drive
       220 to 224 ps of setup and 111 ps of hold on Q.
     - minor
     - Not changed. The flow's hold slack on the outputs at fast is 0.13
       to 0.15 ns, which covers the 11 ps. The master setup bench still
       drives d and db from a flop and an inverter.
     - ``switching_setup`` with the Q and Q_N drive at six pairings of the
       supplies, both ends together included (section 5, D16).
   * - L4
     - The minimum input delay of 0.10 ns is above the 0.092 ns that
       sg13g2_dfrbpq_1 gives at fast with no load and the early derate.
     - minor
     - Not changed. Hold at d[3] at fast drops from 0.080 to 0.072 ns with
       the smaller figure and is still met.
     - Worked by the reader with OpenSTA on the routed block.
   * - L5
     - A comment of the decoder's hold repair claimed 0.4 ns of setup slack
       on the d paths, which it did not have (0.076 to 0.139 ns in the first
       form).
     - minor
     - The comment says only that the d paths are not the block's worst.
     - ``flow/decoder/post_cts.tcl``.
   * - L6
     - The block diagram showed the input register ahead of the decoding.
     - minor
     - README and datasheet diagrams redrawn.
     - None needed.
   * - L7
     - The transistor benches simulate the synthesised decoder before its
       clock tree, with clk wired to every flop, while the routed block has
       0.26 to 0.31 ns of clock insertion at slow. They see the retiming to
       latch driver path about 0.3 ns early, and only the flow's timing
       covers it (0.024 ns of setup slack at slow).
     - minor
     - The benches simulate the routed decoder with its clock tree.
     - Every whole-circuit bench (section 5, D16).

The reader found the following sound: the latency is still two clk cycles
(2,000 random codes at RTL and gate level, no mismatch, ub always the
complement of u); every u and ub pair leaves the Q and Q_N of one flop with
no gate after it, so nothing can glitch at the driver inputs, and the two
overlap high for about 28 ps at ss, far from the master's edges; during reset
u is 0, ub all ones, b 0 and bb all ones, a clean code 0 at every driver;
recovery (0.138 ns) and removal (0.335 ns) of rst_n and every other check of
the routed block have positive slack at both corners with the derate; the
flop is 3.5% slower at -40 C than at 125 C at ss and 1.08 V, within the
derate.

5 Review of the first sign-off of every row
-------------------------------------------

The figures and waveforms of the sign-off of commit 08cd701 were read as at a
design review, with runs outside CI on the same commit. Each finding below
has its failing case, its fix at the cause and the run that covers it. Where
a fix is partial or a run is missing, the row says so and the item is in
``signoff/pending``. Figures marked CI come from the sign-off recorded in the
README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D10
     - step_response at ss, -40 C, VDDA 1.08 V with bcs passives read
       0.825 ns against 0.8 ns, with an overshoot of 1.1 LSB (0.903 mV an
       LSB there), and 0.745 ns at the locked slow corner. The falling switch
       gate was pushed to 1.17 V through the gate-drain capacitance of its
       output stage and the rising gate finished late, so the two gates
       crossed at 1.03 V with both switches fully on. The common-source node
       of every cell rose 65 mV and dipped 15 mV, and the charge came out of
       the outputs, which the 45 ohm loads at bcs pass quickly.
     - major
     - The latch driver's output stage is resized without a change of
       topology: pull-ups of 12 um behind a 30 um head, falling-gate buffers
       of 3/3, 10/4 and 2/4 um and a 6 um PMOS to vssa. The gates cross at
       0.99 V and the overshoot is 0.42 LSB (``doc/failures.md`` 2.25). Part
       of the 174 ps from clk to ck was the bench's own, which hung every
       decoder flop on the clk pin (D16).
     - ``signoff/crossed_settling.toml``, row ``settling_crossed`` at ss with
       bcs passives and ff with wcs passives: 0.675 and 0.523 ns on commit
       c8fd178, and the CI figures of the README. The aim of 30% margin at
       the locked slow corner (0.56 ns) is not reached: 0.750 ns, and a
       crossing about 190 ps earlier would need a change to the clock or
       latch path (``signoff/pending``, ``settling_margin``).
   * - D11
     - In all 12 static_linearity runs the INL after trim (0.130 to
       0.226 LSB) was above the INL before trim (0.037 to 0.133 LSB). The
       sense pair (0.31% at three sigma) and the comparator threshold
       (0.77 mV) moved the search's rounding edge into the cluster of
       cells, so cells a step apart split into two groups.
     - major
     - The sense pair is four 500 ohm segments of 30 by 57.4 um a
       resistor, interleaved, and matches within -0.086 to +0.081% at three
       sigma. The preamp's gain stages are 32/0.25 and 40/0.25 um with 4 um
       input switches and a full-size dummy, which takes the systematic
       kick at its output to within 40 uV and the auto-zero residual to
       -0.065 to 0 mV (``doc/failures.md`` 3.18, 3.19). cal_offset now
       feeds the preamp through the sense pair with the array's wiring, and
       there the threshold reaches -1.49 to +1.22 mV at three sigma at fast
       against the plan's 0.3 mV, which is open (``comparator_threshold``).
       The model's study of what the trim corrects is section 10 of the
       datasheet.
     - static_linearity before and after trim in every sample, and the row
       ``inl_trim_aim`` (0.15 LSB) of the project's own: two recorded
       attempts, 0.037 to 0.156 LSB at the search's own codes on commit
       6c243c2 and the CI figures of the README with the tester's guard
       band of 1.49 mV. The reference group's own offset (about 0.045 LSB
       above the mean of the cells in the second sample at every corner)
       and the 0.125 LSB trim step are what is left.
   * - D12
     - 17 of the 18 searched cells ended at code 16, so a sequencer that
       stopped after one decision or tried the bits in another order would
       have met trim_search.
     - major
     - ``trim_range`` searches cells 0, 7 and 14 through d_cosim in a copy
       of the extracted array with bench current sources of +15 uA and
       -15 uA at the tails of cells 0 and 14, twelve trim steps each way.
     - Rows ``trim_range`` (residue at most 0.25 LSB) and
       ``trim_range_decisions`` (no decision against the sign of the
       compared currents) at every corner: codes 4, 16 and 29 at every
       corner, residue 0.033, 0.067 and 0.069 LSB at typical, slow and fast.
       At fast one decision of 15, 0.137 mV from its tie at the sense
       nodes, goes against the sign of the currents, inside the
       comparator's threshold, which is open (``comparator_threshold``).
   * - D13
     - model_agreement compared the superposition of the static_linearity
       session's own currents and codes, so it was met by construction, and
       the path that feeds the sfdr row was never compared with the
       transistors.
     - major
     - The tester procedure is product code in ``zantrel/tester.py``, and
       static_linearity, model_check, the model bench and trim_cosim drive
       it. model_check runs the model bench in a process of its own on the
       same sample (its deck comes from the same writer, so it draws the
       same mismatch, and ``draw_difference_lsb`` shows it), and the model
       searches its own currents and sense pair with the comparator
       threshold that the tester measured.
     - Rows ``model_agreement`` (locked) and ``model_codes`` of the
       project's own. On commit d8f3e5c at typical: INL gap 0.015 and
       0.060 LSB, draw difference 0.0027 LSB, and one code differing in
       sample 1 (cell 8, within 0.002 LSB of the rounding edge in both).
       CI figures in the README.
   * - D14
     - A cal_start held high through a reset started a full search at the
       first cal_clk edge, and the trim outputs left the fused codes, which
       the datasheet's procedure did.
     - major
     - The sequencer's copy of cal_start leaves reset high, so only a
       rising edge after it has sampled cal_start low starts a search. The
       datasheet's procedure lowers cal_start before the reset
       (``doc/failures.md`` 7.3).
     - ``logic_bench`` holds cal_start high through a reset and checks that
       no search starts and the trim stays on the pins (0 failures).
   * - D15
     - ``make top`` had never converted a code: the sequencer's cells were
       unpowered.
     - major
     - The sequencer's supplies come first on its instance line. The top
       bench captures the scan in a tester model, drives the scanned code of
       cell 7 back onto its trim pins, pulses rst_n and checks every step,
       and ``make top`` runs typical and slow.
     - A copy of the deck stopped at 40 ns at typical: the sequencer leaves
       idle at the first cal_clk edge after cal_start (cal_busy at
       19.07 ns). The whole run needs about 6 CPU hours a corner
       (``doc/failures.md`` 7.2) and has not been run (``top_level_run``).
   * - D16
     - The benches simulated the synthesised decoder without its clock
       tree, so the retiming to the latch drivers was covered by timing
       alone (0.024 ns of setup slack), and the master setup bench drove d
       and db from a flop and an inverter.
     - major
     - The benches simulate the routed decoder, ``flow/decoder/routed.sp``
       (84 cells, a clock tree of nine buf_8, the wire capacitance of every
       net), generated by ``make decoder-routed`` and checked against its
       inputs by a test. The master bench drives d and db from Q and Q_N of
       one flop, and the decoder's output hold budget is 0.125 ns after the
       117 ps it measured (``doc/failures.md`` 7.4, ``doc/logic.md``).
     - dac_function on the routed decoder: 0.099 LSB at slow with DVDD
       1.08 V and 0.031 LSB at fast with DVDD 1.32 V on commit c8fd178,
       and in CI at every corner and both DVDD ends. switching_setup at six
       pairings of the supplies: setup at least 85 ps, hold at most 117 ps.
       L3 and L7 of section 4 are closed by these runs.
   * - D17
     - The level of the iref pin was not stated, so the reference source's
       compliance was unknown.
     - minor
     - Datasheet section 3.3 and the README give the pin's level, 0.55 to
       0.72 V, and the 0.36 V of compliance that a source sinking from VDDA
       keeps at 1.08 V.
     - ``bias_pin`` in ``benches/blocks/blocks.toml`` and ``crossed.toml``
       at the three corners and four crossings, schematic.
   * - D18
     - The sign-off took about 80 minutes and 447 CPU minutes of bench runs
       on 8 cores against 60 minutes and 320 CPU minutes.
     - major
     - Shorter records and time-step settings checked before and after
       (``doc/runtime.md`` section 2), twice the default truncation
       tolerance in the tester's transients, the array's sign-off beside
       that of ``zantrel.toml``, and a budget for every run.
     - ``doc/runtime.md``: the budget of section 3 and the CPU time of every
       run of the CI in the README.
   * - D19
     - Power was read with 4.6 of 19 drivers toggling a cycle, and codes
       drawn independently gave 12.48 mW.
     - major
     - Binary drivers with 0.4-width later stages, unary buffers sized to
       their loads, a 60 um head (``doc/failures.md`` 2.26).
     - Rows ``power`` and ``power_toggles`` in CI.
