# Zantrel run times

## 1 Where the run time goes

### 1.1 Devices

Every deck bench simulates the same netlist of 9,350 equations (57,221 matrix entries before fill-in): the synthesised decoder at transistor level, the 20 latch drivers, the merged extraction of the drawn cell array, the rest of the analog core and the bench's own stdcell buffers. The devices of each block are listed in the following table, counted from the netlist of `signoff sim` at commit 08cd701.

| Block | MOS instances | Other devices |
|---|---|---|
| Decoder, standard cells at transistor level | 1,094 | |
| Latch drivers, 20 | 960 | |
| Cell array, merged extraction | 478 (4,970 fingers) | 6,194 wiring capacitors |
| Bench buffers of clock, reset and data | 40 | |
| Preamp | 31 | 3 cap_cmim, 4 rppd |
| Comparator | 29 | |
| Clock buffer | 22 | 2 capacitors |
| Driver rail | 5 | 3 cap_cmim, 1 rppd |
| Bias | 2 | 1 cap_cmim, 2 rppd |
| Sense pair and output loads | | 8 rppd |
| Whole bench | 2,661 | 6,199 capacitors, 15 rppd, 7 cap_cmim |

Every Newton iteration evaluates every device, and 87 to 89% of the transient time is ngspice's device load, most of it the PSP model of the 2,661 MOS instances. KLU's factorisation takes 6%, the solve 1% and the truncation error 3%. One iteration of the whole circuit takes 34 to 38 ms of CPU time on a loaded machine, so the CPU time of a run follows the number of its Newton iterations, which is its time points times the iterations that each takes.

### 1.2 Deck benches at typical

The following table gives where the time of each deck bench goes at typical. Each figure comes from a probe copy of the deck under build/ that stops the transient every 5 ns (every 1 ns for step_response) and prints ngspice's `rusage all`, on commit 08cd701, extracted array. The ripple benches were profiled over their first 30 ns and step_response over its first 10 ns, because the rates are steady past 10 ns.

| Bench | Record | Largest step | Operating point | Time points per ns | Newton iterations per point | Rejected steps per 100 kept | Transient CPU s per ns | Whole run, CPU s |
|---|---|---|---|---|---|---|---|---|
| dac_function | 60 ns | 20 ps | 515 iterations, 23 s | 68.6 | 4.48 | 15 | 10.4 | 647 |
| ripple_digital | 121 ns | 20 ps | 515 iterations, 24 s | 69.6 | 4.65 | 17 | 11.4 | about 1,400 |
| ripple_analog | 121 ns | 20 ps | 515 iterations, 25 s | 67.6 | 3.98 | 13 | 9.3 | about 1,150 |
| step_response | 11.6 ns | 5 ps | 515 iterations, 26 s | 212 | 2.95 | 0 | 23.5 | 301 |

The operating point is 4% of a dac_function run and 9% of a step_response run. It needs gmin stepping and ends in 515 iterations at every bench, because every bench starts from code 0 with the same latch states.

In the transient, the 20 ps largest step sets a floor of 50 time points a nanosecond, and the clock source adds four breakpoints a nanosecond (its two edges, which the data edges share), after each of which ngspice restarts at a tenth of the step at first order. The rejected steps are rejected for their truncation error, not for a failed Newton solve: an iteration limit of 30 a point instead of 10 gave the same 88 rejections over the first 10 ns of dac_function, while twice the truncation tolerance left 12. step_response takes three times as many points a nanosecond at its 5 ps step, and each needs fewer iterations.

### 1.3 Over the record

The rates hardly move along a record. The following table gives dac_function at typical in 5 ns pieces from the same probe. The first 5 ns, before the first code reaches the outputs, take 3.9 iterations a point, and every later piece 4.4 to 4.7, whether it holds full-scale steps (5 to 10 ns), random codes or held codes. The CPU time of a piece follows the load of the shared machine more than its codes.

| Piece, ns | Time points | Newton iterations | Iterations per point | Rejected | CPU s |
|---|---|---|---|---|---|
| 0 to 5 | 336 | 1,298 | 3.86 | 39 | 32 |
| 5 to 10 | 341 | 1,482 | 4.35 | 49 | 57 |
| 10 to 15 | 344 | 1,622 | 4.72 | 55 | 53 |
| 15 to 20 | 344 | 1,591 | 4.62 | 55 | 61 |
| 20 to 25 | 344 | 1,570 | 4.56 | 53 | 62 |
| 25 to 30 | 344 | 1,555 | 4.52 | 55 | 55 |
| 30 to 35 | 341 | 1,543 | 4.52 | 50 | 51 |
| 35 to 40 | 341 | 1,562 | 4.58 | 50 | 56 |
| 40 to 45 | 344 | 1,574 | 4.58 | 52 | 50 |
| 45 to 50 | 344 | 1,549 | 4.50 | 51 | 56 |
| 50 to 55 | 341 | 1,533 | 4.50 | 48 | 49 |
| 55 to 60 | 340 | 1,514 | 4.45 | 49 | 42 |

ripple_digital runs 70 points and 4.8 to 4.9 iterations a point in every piece from 10 ns on, with its codes alternating every cycle, and ripple_analog 67 points and 3.9 iterations a point, with its code held. The difference between them is the decoder's switching, since the same clock runs in both. The ripple figure needs a whole 10 MHz period (100 ns) after the bias has settled, so its record can only lose the start.

### 1.4 static_linearity and trim_cosim

Both are command benches that run the analog core without the decoder (6,312 equations, 19 ms a Newton iteration) in ngspice as a library. Each was profiled once at typical without mismatch, from a probe configuration under build/ that runs the bench's own script (static_linearity from a copy that prints `rusage all` after each transient) on commit 08cd701, extracted array. The following table gives where the time goes.

| Run | Part | Record | Operating point | Time points per ns | Newton iterations per point | Rejected steps per 100 kept | CPU s |
|---|---|---|---|---|---|---|---|
| static_linearity | trim transient, reltol 1e-4, 2 ns steps at most | 305 ns | 439 iterations, 19 s | 6.3 | 3.06 | 12 | 132 |
| static_linearity | sweep transient, 34 codes of 6 ns, reltol 1e-3 | 225 ns | 316 iterations, 13 s | 13.1 | 4.62 | 28 | 288 |
| static_linearity | fresh operating point and figures | | | | | | 6 |
| static_linearity | whole run (`cpu_s`) | | | | | | 458 |
| trim_cosim | one transient of three searches, sequencer in d_cosim, 1 ns steps at most | 676 ns | 799 iterations, 27 s | 10.4 | 4.32 | 27 | 654 |
| trim_cosim | whole run (`cpu_s`) | | | | | | 652 |

The sweep takes two thirds of a static_linearity run. Each of its 34 codes moves the data pins, the clock and the latch drivers, and it rejects 28 steps for every 100 it keeps. The trim transient is long (305 ns) but quiet, at 6 points a nanosecond with its tight reltol. trim_cosim runs one transient of 676 ns for three searches of about 225 ns each, at 10 points a nanosecond with 27 rejected for every 100 kept, because every cal_clk edge, comparator clock and trim-bit change cuts the step. To meet the budgets of section 3, static_linearity needs about half its present time and trim_cosim about 55%. Cuts open to those scripts, none tried here, are a shorter hold of each sweep code (every code read 4.9 ns after its edge agreed within 0.002 LSB with its read 3 ns later, doc/failures.md 4.12), fewer sweep codes, shorter sequencer phases, and the truncation settings of the ripple benches where a run before and after shows that no figure moves.

## 2 Cuts

Each cut was run before and after with `signoff sim signoff/zantrel.toml BENCH --corner CORNER` (dac_function with `--at dvdd=1.2` at typical and `--at dvdd=1.08` at slow), extracted array. A before figure marked dbf3e63 is that of the sign-off of commit dbf3e63, whose circuit and benches equal those of commit 08cd701, and its CPU time is that of section 6. The typical before run of dac_function is the probe copy of section 1.2, which gives the sign-off's figures, and the slow before run of step_response is the deck of commit 08cd701 on the netlist of the slow after run. The after runs were made on the trees of commits ee1728e (step_response), 3c33f1e (ripple benches) and bf59a9a (dac_function). The following table lists the figures and the CPU time of every run.

| Bench | Corner | Cut | Before | After | CPU minutes before | CPU minutes after |
|---|---|---|---|---|---|---|
| step_response | typical | 10 ps largest step, record 10.6 ns | settle 0.540 ns (rise 0.527 ns) | settle 0.538 ns (rise 0.525 ns) | 5.0 | 2.5 |
| step_response | slow | as above | settle 0.745 ns (rise 0.741 ns) | settle 0.743 ns (rise 0.738 ns) | 4.8 | 2.8 |
| dac_function | typical, DVDD 1.20 V | record 40 ns | error 0.038 LSB, power 10.09 mW, 53 codes, gate fall 389 ps, vl 38.9 mV, held move 0.0045 LSB | error 0.032 LSB, power 10.13 mW, 33 codes, gate fall 389 ps, vl 38.5 mV, held move 0.0045 LSB | 10.8 | 7.5 |
| dac_function | slow, DVDD 1.08 V | as above | error 0.070 LSB, power 8.30 mW (dbf3e63) | error 0.053 LSB, power 8.33 mW, gate fall 670 ps, held move 0.0032 LSB | 11.3 (dbf3e63) | 6.5 |
| ripple_digital | typical | window 12 to 112 ns, record 113 ns, trtol 28, 40 ps | 0.0056 LSB (dbf3e63) | 0.00032 LSB, skews 0.016 and 0.013 ps | 23.3 (dbf3e63) | 12.7 |
| ripple_digital | slow | as above | 0.0011 LSB (dbf3e63) | 0.00057 LSB, skews 0.017 and 0.059 ps | 19.5 (dbf3e63) | 12.2 |
| ripple_analog | typical | as above | 0.0008 LSB (dbf3e63) | 0.00077 LSB | 18.5 (dbf3e63) | 10.0 |
| ripple_analog | slow | as above | 0.0010 LSB (dbf3e63) | 0.0010 LSB | 16.9 (dbf3e63) | 9.7 |

step_response steps at 10 ps at most instead of 5 ps and starts its full-scale step 1 ns earlier, since the zero level is quiet from the first nanosecond of the run. The settling time reads 2.0 ps shorter at typical and 2.5 ps shorter at slow, 5% of the 0.055 ns margin there. At 20 ps it read 18 ps short (doc/failures.md 4.14).

dac_function keeps its time-step settings and reads codes 4 to 36 of the same pseudo-random pattern (33 codes, 8 of them held three cycles) instead of codes 4 to 56. Every looser truncation or larger step that was tried moved the settled error of codes that had just changed, at slow by up to 0.04 LSB (doc/failures.md 4.14). The shorter record drops the codes whose errors set the figure at typical (0.038 LSB at code 46) and moves the power by +0.04 mW, 2% of its margin. At slow with DVDD 1.08 V it reads 0.053 LSB against 0.070 LSB, because the code that set the old figure there lies beyond 40 ns, a move of 4% of the 0.43 LSB margin. The settled errors of the codes that both records hold are those of the old record, since the settings did not change.

The ripple benches read one 10 MHz period from 12 ns instead of 20 ns, since the 2 ns means settle within 1 uV of their steady level by 12 ns after the full-scale steps (at slow the first mean, 12 to 14 ns, still lies 0.6 uV below the next and sets the figure of ripple_digital, 0.00057 LSB against 0.00021 LSB from 14 ns), and they step with four times the default truncation tolerance and 40 ps at most. Over the part of the record that both probes hold (12 to 28 ns at typical), ripple_analog read 0.00038 LSB with the old settings and 0.00031 LSB with the new, and ripple_digital 0.00009 and 0.00035 LSB. Over the whole period ripple_digital at typical read 0.0056 LSB in the sign-off of commit dbf3e63 and 0.00032 LSB now, where the new record shows the response as a smooth 10 MHz sine of 0.3 uV peak. The old record beyond 30 ns was not kept, so where in the period its 5.6 uV peak lay is not known. The other old figures, 0.0011 LSB of ripple_digital at slow and those of ripple_analog at typical and slow, agree with the new ones within 0.0006 LSB. Every ripple figure stays below 0.001 LSB against 0.5 LSB. The crossing skews of the review's R8 stay below 0.06 ps against 30 ps. On the latch drivers sized to their loads, ripple_digital at that tolerance read single switching instants up to 3 ps off, so it has gone back to the default tolerance with the 40 ps steps (`doc/failures.md` 4.17).

The tester procedure (`zantrel/tester.py`, run by static_linearity and model_check) steps both of its transients with twice the default truncation tolerance. static_linearity was run before and after at typical with its two first samples (`signoff sim signoff/zantrel.toml static_linearity --corner typical --samples 2`, commits d8f3e5c with the sweep alone changed and 0579094 with both), extracted array. The following table gives the figures and CPU time of each step. The trim codes did not change. The preamp's residual moved by 0.008 mV, 0.0004 LSB at the sense nodes, and every INL and DNL by at most 0.0001 LSB. trim_cosim with twice the truncation tolerance gave the same figures to the last digit and took as long (651 and 674 s at typical without mismatch), because its steps are set by the breakpoints of cal_clk and the sequencer's outputs, so it was not kept.

| Run | Setting | INL | DNL | Preamp residual | Trim transient, CPU s | Whole run, CPU s |
|---|---|---|---|---|---|---|
| typical sample 1 | default | 0.18475 LSB | 0.14203 LSB | -0.2701 mV | 149 | 474 |
| typical sample 1 | sweep at trtol 14 | 0.18474 LSB | 0.14199 LSB | -0.2701 mV | 142 | 399 |
| typical sample 1 | both at trtol 14 | 0.18474 LSB | 0.14199 LSB | -0.2779 mV | 121 | 384 |
| typical sample 2 | default | 0.17378 LSB | 0.08956 LSB | -0.2727 mV | 138 | 446 |
| typical sample 2 | sweep at trtol 14 | 0.17382 LSB | 0.08962 LSB | -0.2727 mV | 136 | 384 |
| typical sample 2 | both at trtol 14 | 0.17382 LSB | 0.08962 LSB | -0.2810 mV | 120 | 370 |

Against the targets of one run, step_response takes 2.5 and 2.8 CPU minutes against 3 and ripple_analog 10.0 and 9.7 against 10, which are met. ripple_digital takes 12.7 and 12.2 against 12, 6% over at typical, and dac_function 7.5 and 6.5 against 6, which are not met. dac_function reached 5.8 CPU minutes at typical with trtol 14 and 30 ps steps, which moved its figure at slow (doc/failures.md 4.14). Every CPU time here was taken on the machine shared with other simulations, at a load of 6 to 9 on 8 cores as in CI. The operating point (515 iterations, about 0.4 minutes a run) is the next cut common to every deck bench; nodesets of the bias and rail nodes, which let the array's points converge without gmin stepping (doc/failures.md 4.11), were not tried on the whole circuit.

## 3 Budget

The sign-off must end within 60 minutes of wall time on 8 cores, which leaves 320 CPU minutes for every bench run of both configurations, faults included. The following table gives the budget of one run of each bench and the total of its runs. The runs of trim_range, of the settling row at the two crossed passive corners and of array_linearity belong to other configurations or are still to come, and are counted here so that the total holds once they run. `scripts/runtime_table.py` marks a run over its budget and gives the total against the budget of the runs it found. dac_function's record grew from 40 to 56 ns so that its power figure is read over 30 cycles of codes drawn independently (`doc/failures.md` 2.26), and ripple_digital went back to the default truncation tolerance (`doc/failures.md` 4.17). Their budgets grew with them, which takes the total 27 CPU minutes past the 320 of the plan.

| Bench | Configuration | Runs | CPU minutes a run | CPU minutes |
|---|---|---|---|---|
| dac_function | zantrel | 7 | 8.5 | 59.5 |
| step_response | zantrel | 3 | 3 | 9 |
| step_response, settling at two crossed passive corners | own | 2 | 3 | 6 |
| ripple_digital | zantrel | 3 | 18 | 54 |
| ripple_analog | zantrel | 3 | 10 | 30 |
| comparator_decision | zantrel | 3 | 0.5 | 1.5 |
| static_linearity | zantrel | 12 | 4 | 48 |
| trim_cosim | zantrel | 6 | 6 | 36 |
| trim_range | zantrel | 3 | 6 | 18 |
| model | zantrel | 6 | 3 | 18 |
| model_check | zantrel | 2 | 5 | 10 |
| logic_flow | zantrel | 1 | 12 | 12 |
| logic_bench and logic_reset | zantrel | 2 | 0.5 | 1 |
| Fault comparator_crossed_latch, comparator_decision | zantrel | 3 | 0.5 | 1.5 |
| Fault driver_clock_crossed, model | zantrel | 6 | 3 | 18 |
| Fault logic_scan_msb_first, logic_bench | zantrel | 1 | 0.5 | 0.5 |
| array_linearity | cell_array | 6 | 4 | 24 |
| Total | | 68 | | 347 |

## 4 Wall time of .ci/run

`.ci/run` installs and checks its tools, runs `make all` (28 s of wall time from an empty build folder on this machine) and `make test` (30 s, 206 tests and the two Icarus benches of logic-check), and then signs off each configuration. The two sign-offs used to run one after the other. `cell_array.toml` (DRC, LVS, extraction, six array_linearity runs and the layout fault) took about 7 minutes on 8 cores before `zantrel.toml` started, and the faults of `zantrel.toml` run after its spec check (612 s in the run of section 6, most of it the six model runs of the crossed-clock fault).

`.ci/run` now starts every configuration other than `zantrel.toml` in the background with `-j 1`, writes its output to `build/ci/NAME.log`, and prints that log once `zantrel.toml` has ended, so every verdict is printed whole. The exit status is 1 if any sign-off fails. Each `signoff run` empties and writes only its own `build/signoff/NAME`, and plants its faults in a copy of the project, so the two runs share no folder. On one core the array sign-off takes an estimated 20 to 25 minutes (its six array_linearity runs of 3 to 4 CPU minutes each in turn), inside the spec check of `zantrel.toml`, which saves its 7 minutes of wall time for one more process on 8 cores. With the budget of section 3 the spec check of `zantrel.toml` needs about 260 CPU minutes, 33 minutes on 8 cores if the runs pack well, and its faults about 4 minutes more. The whole `.ci/run` was run on commits 4888874 and daa3802 (section 5.2) and 5a64602 (section 5.1).

## 5 Runs of the sign-off

### 5.1 Drivers sized to their loads

The table gives the CPU time of each run of the spec check of `signoff run signoff/zantrel.toml` in `.ci/run` on a clean clone of commit 5a64602 on 8 cores, with the merged extraction of the drawn array, the routed decoder and dac_function's record of 56 ns, against the budget of section 3. It is generated by `scripts/runtime_table.py` in the same way as the table of section 5.2. No other simulation shared the machine during the spec check, and two ngspice runs outside CI shared it for the last minutes of the faults.

| Bench | Run | CPU minutes | Budget | |
|---|---|---|---|---|
| comparator_decision | fast | 0.0 | 0.5 |  |
| comparator_decision | slow | 0.0 | 0.5 |  |
| comparator_decision | typical | 0.0 | 0.5 |  |
| dac_function | fast_dvdd_1.08 | 11.4 | 8.5 | over |
| dac_function | fast_dvdd_1.32 | 12.2 | 8.5 | over |
| dac_function | slow_dvdd_1.08 | 9.7 | 8.5 | over |
| dac_function | slow_dvdd_1.32 | 11.7 | 8.5 | over |
| dac_function | typical | 11.2 | 8.5 | over |
| dac_function | typical_dvdd_1.08 | 10.6 | 8.5 | over |
| dac_function | typical_dvdd_1.32 | 12.5 | 8.5 | over |
| logic_bench | typical | 0.0 | 0.5 |  |
| logic_flow | typical | 7.0 | 12 |  |
| logic_reset | typical | 0.0 | 0.5 |  |
| model | fast_sample_1 | 2.0 | 3 |  |
| model | fast_sample_2 | 2.2 | 3 |  |
| model | slow_sample_1 | 2.3 | 3 |  |
| model | slow_sample_2 | 3.3 | 3 | over |
| model | typical_sample_1 | 2.1 | 3 |  |
| model | typical_sample_2 | 2.1 | 3 |  |
| model_check | typical_sample_1 | 7.1 | 5 | over |
| model_check | typical_sample_2 | 7.2 | 5 | over |
| ripple_analog | fast | 9.7 | 10 |  |
| ripple_analog | slow | 8.1 | 10 |  |
| ripple_analog | typical | 9.1 | 10 |  |
| ripple_digital | fast | 12.6 | 12 | over |
| ripple_digital | slow | 9.9 | 12 |  |
| ripple_digital | typical | 11.1 | 12 |  |
| static_linearity | fast_sample_1 | 4.6 | 4 | over |
| static_linearity | fast_sample_2 | 4.7 | 4 | over |
| static_linearity | fast_sample_3 | 4.8 | 4 | over |
| static_linearity | fast_sample_4 | 4.7 | 4 | over |
| static_linearity | slow_sample_1 | 4.9 | 4 | over |
| static_linearity | slow_sample_2 | 5.0 | 4 | over |
| static_linearity | slow_sample_3 | 5.0 | 4 | over |
| static_linearity | slow_sample_4 | 4.8 | 4 | over |
| static_linearity | typical_sample_1 | 4.8 | 4 | over |
| static_linearity | typical_sample_2 | 5.2 | 4 | over |
| static_linearity | typical_sample_3 | 4.8 | 4 | over |
| static_linearity | typical_sample_4 | 4.7 | 4 | over |
| step_response | fast | 2.4 | 3 |  |
| step_response | slow | 2.6 | 3 |  |
| step_response | typical | 2.5 | 3 |  |
| trim_cosim | fast_sample_1 | 8.3 | 6 | over |
| trim_cosim | fast_sample_2 | 8.2 | 6 | over |
| trim_cosim | slow_sample_1 | 8.2 | 6 | over |
| trim_cosim | slow_sample_2 | 8.0 | 6 | over |
| trim_cosim | typical_sample_1 | 8.1 | 6 | over |
| trim_cosim | typical_sample_2 | 8.4 | 6 | over |
| trim_range | fast | 8.7 | 6 | over |
| trim_range | slow | 8.5 | 6 | over |
| trim_range | typical | 8.5 | 6 | over |

Total CPU time of the runs: 316 minutes against a budget of 279, 0 runs not measured.
Wall time of the whole sign-off on 8 cores: 54 minutes.

The spec check took 2,696 s of wall time, and `cell_array.toml` and `crossed_settling.toml` ran beside it on one core each and ended before it. The three faults then took 527 s, and the whole sign-off 3,224 s. With the build and tests the `.ci/run` took 54 minutes and ended with exit 0 (SIGNOFF OPEN for zantrel.toml, SIGNOFF PASS for the other two). The 316 CPU minutes of the spec check are 37 more than the budget of its runs, and 94 fewer than in the run of section 5.2, which shared the machine with other simulations for its first 15 minutes.

### 5.2 Review repairs

Every bench run is one ngspice thread, except logic_flow, which runs the OpenROAD flow on two cores. The table gives the CPU time of each run of the spec check of `signoff run signoff/zantrel.toml` in `.ci/run` on a clean clone of commit daa3802 on 8 cores, with the merged extraction of the drawn array and the routed decoder, against the budget of section 3. Deck benches report ngspice's analysis time (`analysis_s`), command benches the CPU time of their own process (`cpu_s`), and model_check its whole time (`check_cpu_s`), which includes the model bench it runs. For its first 15 minutes the machine also carried the faults of an earlier CI run and one trim_cosim run at slow with two samples. The table is generated by `scripts/runtime_table.py`.

| Bench | Run | CPU minutes | Budget | |
|---|---|---|---|---|
| comparator_decision | fast | 0.1 | 0.5 |  |
| comparator_decision | slow | 0.1 | 0.5 |  |
| comparator_decision | typical | 0.1 | 0.5 |  |
| dac_function | fast_dvdd_1.08 | 12.3 | 6 | over |
| dac_function | fast_dvdd_1.32 | 13.1 | 6 | over |
| dac_function | slow_dvdd_1.08 | 10.7 | 6 | over |
| dac_function | slow_dvdd_1.32 | 12.8 | 6 | over |
| dac_function | typical | 12.4 | 6 | over |
| dac_function | typical_dvdd_1.08 | 11.5 | 6 | over |
| dac_function | typical_dvdd_1.32 | 13.6 | 6 | over |
| logic_bench | typical | 0.0 | 0.5 |  |
| logic_flow | typical | 12.0 | 12 |  |
| logic_reset | typical | 0.0 | 0.5 |  |
| model | fast_sample_1 | 3.7 | 3 | over |
| model | fast_sample_2 | 3.6 | 3 | over |
| model | slow_sample_1 | 5.1 | 3 | over |
| model | slow_sample_2 | 3.6 | 3 | over |
| model | typical_sample_1 | 3.3 | 3 | over |
| model | typical_sample_2 | 3.1 | 3 | over |
| model_check | typical_sample_1 | 11.0 | 5 | over |
| model_check | typical_sample_2 | 10.3 | 5 | over |
| ripple_analog | fast | 14.3 | 10 | over |
| ripple_analog | slow | 11.6 | 10 | over |
| ripple_analog | typical | 13.3 | 10 | over |
| ripple_digital | fast | 18.1 | 12 | over |
| ripple_digital | slow | 14.1 | 12 | over |
| ripple_digital | typical | 15.4 | 12 | over |
| static_linearity | fast_sample_1 | 6.0 | 4 | over |
| static_linearity | fast_sample_2 | 5.7 | 4 | over |
| static_linearity | fast_sample_3 | 5.8 | 4 | over |
| static_linearity | fast_sample_4 | 5.3 | 4 | over |
| static_linearity | slow_sample_1 | 6.8 | 4 | over |
| static_linearity | slow_sample_2 | 7.1 | 4 | over |
| static_linearity | slow_sample_3 | 6.9 | 4 | over |
| static_linearity | slow_sample_4 | 6.7 | 4 | over |
| static_linearity | typical_sample_1 | 6.4 | 4 | over |
| static_linearity | typical_sample_2 | 6.4 | 4 | over |
| static_linearity | typical_sample_3 | 6.5 | 4 | over |
| static_linearity | typical_sample_4 | 6.7 | 4 | over |
| step_response | fast | 2.7 | 3 |  |
| step_response | slow | 2.8 | 3 |  |
| step_response | typical | 2.8 | 3 |  |
| trim_cosim | fast_sample_1 | 10.2 | 6 | over |
| trim_cosim | fast_sample_2 | 10.3 | 6 | over |
| trim_cosim | slow_sample_1 | 10.2 | 6 | over |
| trim_cosim | slow_sample_2 | 10.3 | 6 | over |
| trim_cosim | typical_sample_1 | 9.8 | 6 | over |
| trim_cosim | typical_sample_2 | 10.5 | 6 | over |
| trim_range | fast | 11.3 | 6 | over |
| trim_range | slow | 11.5 | 6 | over |
| trim_range | typical | 12.0 | 6 | over |

Total CPU time of the runs: 410 minutes against a budget of 262, 0 runs not measured.
Wall time of the spec check on 8 cores: 59 minutes.

The spec check of `zantrel.toml` took 3,517 s of wall time, and `cell_array.toml` and `crossed_settling.toml` ran beside it on one core each and ended before it. The three faults then took 866 s, because the six model runs of the crossed-clock fault do not all run at once, and the whole sign-off 4,384 s. With the build and tests the `.ci/run` took about 74 minutes against the aim of 60, and ended with exit 0 (SIGNOFF OPEN for zantrel.toml, SIGNOFF PASS for the other two). In the CI run of commit 4888874 the spec check took 3,157 s and the faults 988 s. Every transistor bench but step_response is over its budget. The tester's transients and the on-chip searches take about 1.6 times theirs, and trim_cosim and trim_range cannot take a larger truncation tolerance, because ngspice sets it to 1 in a circuit with XSPICE devices (d_cosim and its bridges).

## 6 Runs of the sign-off with the model and logic benches

Every bench run is one ngspice thread, except logic_flow, which runs the OpenROAD flow on two cores. The table gives the CPU time of each run of `signoff run signoff/zantrel.toml` in `.ci/run` on a clean clone of commit dbf3e63 on 8 cores, with the merged extraction of the drawn array, against the budget of one run in the plan's run-time section. Deck benches report ngspice's analysis time (`analysis_s`), command benches the CPU time of their own process (`cpu_s`), and model_check its whole time after the tester procedure it runs first (`check_cpu_s`). comparator_decision, logic_bench and logic_reset take a few seconds a run, which rounds to 0.0. For most of the run a recorded run outside CI (`make top`, one ngspice thread) and the OpenROAD runs of the logic flow's development shared the machine, which held a load of 9 on 8 cores, so every transistor run took 10 to 40% longer than in section 7. The table is generated by `scripts/runtime_table.py`.

| Bench | Run | CPU minutes | Budget | |
|---|---|---|---|---|
| comparator_decision | fast | 0.0 |  |  |
| comparator_decision | slow | 0.0 |  |  |
| comparator_decision | typical | 0.0 |  |  |
| dac_function | fast_dvdd_1.08 | 12.4 | 5 | over |
| dac_function | fast_dvdd_1.32 | 13.5 | 5 | over |
| dac_function | slow_dvdd_1.08 | 11.3 | 5 | over |
| dac_function | slow_dvdd_1.32 | 12.1 | 5 | over |
| dac_function | typical | 12.8 | 5 | over |
| dac_function | typical_dvdd_1.08 | 12.2 | 5 | over |
| dac_function | typical_dvdd_1.32 | 12.9 | 5 | over |
| logic_bench | typical | 0.0 | 5 |  |
| logic_flow | typical | 10.0 | 5 | over |
| logic_reset | typical | 0.0 | 5 |  |
| model | fast_sample_1 | 2.5 | 4 |  |
| model | fast_sample_2 | 2.8 | 4 |  |
| model | slow_sample_1 | 3.0 | 4 |  |
| model | slow_sample_2 | 3.1 | 4 |  |
| model | typical_sample_1 | 2.9 | 4 |  |
| model | typical_sample_2 | 2.9 | 4 |  |
| model_check | typical_sample_1 | 6.9 | 4 | over |
| model_check | typical_sample_2 | 6.9 | 4 | over |
| ripple_analog | fast | 19.2 | 12 | over |
| ripple_analog | slow | 16.9 | 12 | over |
| ripple_analog | typical | 18.5 | 12 | over |
| ripple_digital | fast | 24.6 | 12 | over |
| ripple_digital | slow | 19.5 | 12 | over |
| ripple_digital | typical | 23.3 | 12 | over |
| static_linearity | fast_sample_1 | 6.6 | 3 | over |
| static_linearity | fast_sample_2 | 6.5 | 3 | over |
| static_linearity | fast_sample_3 | 6.3 | 3 | over |
| static_linearity | fast_sample_4 | 6.3 | 3 | over |
| static_linearity | slow_sample_1 | 6.9 | 3 | over |
| static_linearity | slow_sample_2 | 7.0 | 3 | over |
| static_linearity | slow_sample_3 | 6.7 | 3 | over |
| static_linearity | slow_sample_4 | 6.9 | 3 | over |
| static_linearity | typical_sample_1 | 7.9 | 3 | over |
| static_linearity | typical_sample_2 | 7.3 | 3 | over |
| static_linearity | typical_sample_3 | 7.1 | 3 | over |
| static_linearity | typical_sample_4 | 7.0 | 3 | over |
| step_response | fast | 4.1 | 2 | over |
| step_response | slow | 4.5 | 2 | over |
| step_response | typical | 4.5 | 2 | over |
| trim_cosim | fast_sample_1 | 9.4 | 6 | over |
| trim_cosim | fast_sample_2 | 9.6 | 6 | over |
| trim_cosim | slow_sample_1 | 9.3 | 6 | over |
| trim_cosim | slow_sample_2 | 9.5 | 6 | over |
| trim_cosim | typical_sample_1 | 9.4 | 6 | over |
| trim_cosim | typical_sample_2 | 9.4 | 6 | over |

Total CPU time of the runs: 402 minutes, 0 runs not measured.

The whole `.ci/run` took 74.6 minutes of wall time (4,474 s), of which the sign-off of both configurations took 4,400 s: `cell_array.toml` about 7 minutes, the spec check of `zantrel.toml` 3,414 s and its three faults 612 s, most of it the six model runs of the crossed-clock fault. The model runs are within their budget of 4 CPU minutes, while model_check (6.9 minutes, most of it the tester procedure of static_linearity) and logic_flow (10 minutes on two cores) are over theirs, and every transistor bench is over its budget by 1.6 to 2.6 times. The plan's aim of 30 minutes is not met.

## 7 Runs of the sign-off on the resized switching path

Every bench run is one ngspice thread. The table gives the CPU time of each run of `signoff run signoff/zantrel.toml` in `.ci/run` on a clean clone of commit 710f64a on 8 cores, with the merged extraction of the drawn array, against the budget of one run in the plan's run-time section. Deck benches report ngspice's analysis time (`analysis_s`) and command benches the CPU time of their own process (`cpu_s`). comparator_decision takes about 3 s a run, which rounds to 0.0. The table is generated by `scripts/runtime_table.py`.

| Bench | Run | CPU minutes | Budget | |
|---|---|---|---|---|
| comparator_decision | fast | 0.0 |  |  |
| comparator_decision | slow | 0.0 |  |  |
| comparator_decision | typical | 0.0 |  |  |
| dac_function | fast_dvdd_1.08 | 8.9 | 5 | over |
| dac_function | fast_dvdd_1.32 | 9.6 | 5 | over |
| dac_function | slow_dvdd_1.08 | 8.3 | 5 | over |
| dac_function | slow_dvdd_1.32 | 8.7 | 5 | over |
| dac_function | typical | 9.0 | 5 | over |
| dac_function | typical_dvdd_1.08 | 8.5 | 5 | over |
| dac_function | typical_dvdd_1.32 | 9.6 | 5 | over |
| ripple_analog | fast | 14.5 | 12 | over |
| ripple_analog | slow | 12.6 | 12 | over |
| ripple_analog | typical | 13.5 | 12 | over |
| ripple_digital | fast | 18.8 | 12 | over |
| ripple_digital | slow | 15.3 | 12 | over |
| ripple_digital | typical | 18.5 | 12 | over |
| static_linearity | fast_sample_1 | 5.6 | 3 | over |
| static_linearity | fast_sample_2 | 5.9 | 3 | over |
| static_linearity | fast_sample_3 | 6.1 | 3 | over |
| static_linearity | fast_sample_4 | 6.1 | 3 | over |
| static_linearity | slow_sample_1 | 5.7 | 3 | over |
| static_linearity | slow_sample_2 | 5.8 | 3 | over |
| static_linearity | slow_sample_3 | 5.8 | 3 | over |
| static_linearity | slow_sample_4 | 6.0 | 3 | over |
| static_linearity | typical_sample_1 | 7.2 | 3 | over |
| static_linearity | typical_sample_2 | 6.1 | 3 | over |
| static_linearity | typical_sample_3 | 5.9 | 3 | over |
| static_linearity | typical_sample_4 | 5.9 | 3 | over |
| step_response | fast | 3.5 | 2 | over |
| step_response | slow | 3.8 | 2 | over |
| step_response | typical | 3.5 | 2 | over |
| trim_cosim | fast_sample_1 | 9.8 | 6 | over |
| trim_cosim | fast_sample_2 | 9.9 | 6 | over |
| trim_cosim | slow_sample_1 | 9.7 | 6 | over |
| trim_cosim | slow_sample_2 | 10.0 | 6 | over |
| trim_cosim | typical_sample_1 | 10.1 | 6 | over |
| trim_cosim | typical_sample_2 | 9.7 | 6 | over |

Total CPU time of the runs: 298 minutes. The whole `.ci/run` took 49.7 minutes of wall time (2,981 s), of which the sign-off of both configurations took 2,944 s: `cell_array.toml` about 5 minutes, the spec check of `zantrel.toml` 2,681 s and its fault 4 s. Every run is still over its budget, by 1.4 to 2 times, and the ripple runs take 13 to 20 CPU minutes each. What was cut since the run of section 7 is given in doc/failures.md 4.12.

## 8 Runs of the sign-off on the extracted array, first drawing of the switching path

Every bench run is one ngspice thread. The table gives the CPU time of each run of `signoff run signoff/zantrel.toml` in `.ci/run` on a clean clone of commit eb87319 on 8 cores, with the merged extraction of the drawn array and the reworked switching path, against the budget of one run in the plan's run-time section. Deck benches report ngspice's analysis time (`analysis_s`) and command benches the CPU time of their own process (`cpu_s`). A run that had not printed its figure when the table was made is listed as not measured. For part of the run two more ngspice processes of `make crossed` shared the machine, so the times are a little high. The table is generated by `scripts/runtime_table.py`.

| Bench | Run | CPU minutes | Budget | |
|---|---|---|---|---|
| dac_function | fast_dvdd_1.08 | 11.3 | 5 | over |
| dac_function | fast_dvdd_1.32 | 12.7 | 5 | over |
| dac_function | slow_dvdd_1.08 | 11.2 | 5 | over |
| dac_function | slow_dvdd_1.32 | 12.0 | 5 | over |
| dac_function | typical | 11.6 | 5 | over |
| dac_function | typical_dvdd_1.08 | 11.3 | 5 | over |
| dac_function | typical_dvdd_1.32 | 12.3 | 5 | over |
| ripple_analog | fast | 21.0 | 12 | over |
| ripple_analog | slow | 19.6 | 12 | over |
| ripple_analog | typical | 20.0 | 12 | over |
| ripple_digital | fast | 25.4 | 12 | over |
| ripple_digital | slow | 22.1 | 12 | over |
| ripple_digital | typical | 24.0 | 12 | over |
| static_linearity | fast_sample_1 | 7.5 | 3 | over |
| static_linearity | fast_sample_2 | 7.2 | 3 | over |
| static_linearity | fast_sample_3 | 7.2 | 3 | over |
| static_linearity | fast_sample_4 | 7.2 | 3 | over |
| static_linearity | slow_sample_1 | not measured | 3 | |
| static_linearity | slow_sample_2 | 30.2 | 3 | over |
| static_linearity | slow_sample_3 | 8.0 | 3 | over |
| static_linearity | slow_sample_4 | 8.5 | 3 | over |
| static_linearity | typical_sample_1 | 7.6 | 3 | over |
| static_linearity | typical_sample_2 | 8.0 | 3 | over |
| static_linearity | typical_sample_3 | 7.3 | 3 | over |
| static_linearity | typical_sample_4 | 7.6 | 3 | over |
| step_response | fast | 5.4 | 2 | over |
| step_response | slow | 5.7 | 2 | over |
| step_response | typical | 5.8 | 2 | over |
| trim_cosim | fast_sample_1 | 10.7 | 6 | over |
| trim_cosim | fast_sample_2 | 10.4 | 6 | over |
| trim_cosim | slow_sample_1 | 11.2 | 6 | over |
| trim_cosim | slow_sample_2 | 11.0 | 6 | over |
| trim_cosim | typical_sample_1 | 11.2 | 6 | over |
| trim_cosim | typical_sample_2 | 11.0 | 6 | over |

Total CPU time of the runs: 403 minutes, 1 runs not measured.

Every run is about twice its budget. The reworked latch driver adds buffers and clocked devices to each of the 20 drivers, the bias and rail nodes carry more capacitance, and the merged extraction adds about 6,200 wiring capacitors to the array. The sign-off of `signoff/cell_array.toml` (DRC, LVS, extraction, six array_linearity runs and the layout fault) took about 8 minutes of wall time before it.

## 9 Earlier runs on the schematic array

Every bench run is one ngspice thread. The table gives the CPU time of each run of `signoff run signoff/zantrel.toml` on commit 62335ff on 8 cores, against the budget of one run in the plan's run-time section. Deck benches report ngspice's analysis time (`analysis_s`), which leaves out about 10 s of netlist expansion, and command benches report the CPU time of their own process (`cpu_s`). A run that stopped before printing its figure is listed as not measured. The table is generated by `scripts/runtime_table.py build/signoff/zantrel/spec --wall SECONDS`.

| Bench | Run | CPU minutes | Budget | |
|---|---|---|---|---|
| dac_function | fast_dvdd_1.08 | 5.3 | 5 | over |
| dac_function | fast_dvdd_1.32 | 5.8 | 5 | over |
| dac_function | slow_dvdd_1.08 | 5.1 | 5 | over |
| dac_function | slow_dvdd_1.32 | 5.3 | 5 | over |
| dac_function | typical | 5.4 | 5 | over |
| dac_function | typical_dvdd_1.08 | 5.2 | 5 | over |
| dac_function | typical_dvdd_1.32 | 6.0 | 5 | over |
| ripple_analog | fast | 11.0 | 12 |  |
| ripple_analog | slow | 10.1 | 12 |  |
| ripple_analog | typical | 10.8 | 12 |  |
| ripple_digital | fast | 13.0 | 12 | over |
| ripple_digital | slow | 11.6 | 12 |  |
| ripple_digital | typical | 13.1 | 12 | over |
| static_linearity | fast_sample_1 | not measured | 3 | |
| static_linearity | fast_sample_2 | not measured | 3 | |
| static_linearity | fast_sample_3 | not measured | 3 | |
| static_linearity | fast_sample_4 | not measured | 3 | |
| static_linearity | slow_sample_1 | 10.4 | 3 | over |
| static_linearity | slow_sample_2 | not measured | 3 | |
| static_linearity | slow_sample_3 | not measured | 3 | |
| static_linearity | slow_sample_4 | not measured | 3 | |
| static_linearity | typical_sample_1 | not measured | 3 | |
| static_linearity | typical_sample_2 | not measured | 3 | |
| static_linearity | typical_sample_3 | not measured | 3 | |
| static_linearity | typical_sample_4 | not measured | 3 | |
| step_response | fast | 2.0 | 2 | over |
| step_response | slow | not measured | 2 | |
| step_response | typical | 1.9 | 2 |  |
| trim_cosim | fast_sample_1 | 5.5 | 6 |  |
| trim_cosim | fast_sample_2 | 5.5 | 6 |  |
| trim_cosim | slow_sample_1 | 4.6 | 6 |  |
| trim_cosim | slow_sample_2 | 4.7 | 6 |  |
| trim_cosim | typical_sample_1 | 4.9 | 6 |  |
| trim_cosim | typical_sample_2 | 5.4 | 6 |  |

Total CPU time of the runs: 153 minutes, 12 runs not measured.
Wall time of the whole sign-off on 8 cores: 29 minutes.

### 8.1 static_linearity with the reworked tester procedure

The tester procedure of static_linearity was reworked after that sign-off (doc/failures.md 4.6), and its 12 runs were repeated alone with `signoff sim signoff/zantrel.toml static_linearity --corner NAME --samples 4 -j 1` on commit 0fc644d (slow sample 2 on commit 42787b3). Other runs shared the 8 cores at the same time. The trim column is the CPU time up to the end of the trim transient, and the total includes the sweep and the fresh operating point at the corner.

| Bench | Run | Trim CPU minutes | CPU minutes | Budget | |
|---|---|---|---|---|---|
| static_linearity | slow_sample_1 | 1.8 | 5.0 | 3 | over |
| static_linearity | slow_sample_2 | 1.5 | 4.7 | 3 | over |
| static_linearity | slow_sample_3 | 1.6 | 5.2 | 3 | over |
| static_linearity | slow_sample_4 | 1.6 | 5.0 | 3 | over |
| static_linearity | typical_sample_1 | 1.5 | 4.7 | 3 | over |
| static_linearity | typical_sample_2 | 1.7 | 5.6 | 3 | over |
| static_linearity | typical_sample_3 | 1.6 | 4.9 | 3 | over |
| static_linearity | typical_sample_4 | 1.7 | 4.9 | 3 | over |
| static_linearity | fast_sample_1 | 1.6 | 4.1 | 3 | over |
| static_linearity | fast_sample_2 | 1.4 | 4.1 | 3 | over |
| static_linearity | fast_sample_3 | 1.8 | 4.8 | 3 | over |
| static_linearity | fast_sample_4 | 1.4 | 4.3 | 3 | over |

The 12 runs took 57 CPU minutes in all. The CPU time rises with the load on the shared cores: the typical run without mismatch took 4.4 CPU minutes on a quieter machine, and trim_cosim runs of the same period took 7.5 to 8.5 CPU minutes with the deck that took 4.6 to 5.5 in the sign-off.

## 10 Against the budget

The sign-off of section 7 was about twice the plan's budget in every bench. `.ci/run` started at 05:29, `signoff run signoff/zantrel.toml` at about 05:38, and its spec check took 3,816 s of wall time; the six runs of the comparator fault took 692 s more, and the whole `.ci/run` took 81.5 minutes of wall time and 481 CPU minutes on 8 cores, against the 30-minute aim. The ripple runs (about 24 CPU minutes each) and dac_function (about 12) are the first to cut, for example by shorter records started from a steady operating point, which the code-0 start of the latch drivers now allows.

The rest of this section is about the earlier run of section 8.

The plan budgets 299 CPU minutes for every row at three corners, faults included, and aims at 30 minutes on 8 cores. The whole sign-off took 29 minutes of wall time, of which 28 are the spec check, with 199 CPU minutes used in all (`time` of `.ci/run`). The `.ci/run` of commit 3c33940 on a clean clone, with the same runs, took 25 minutes in all. The following runs are over their budget, and each has its reason.

| Bench | Over by | Reason |
|---|---|---|
| dac_function | up to 20% | 60 ns of about 2,300 PSP devices take about 3,900 time points; the decoder alone is 994 transistors |
| ripple_digital | up to 9% | 140 ns of the whole circuit with the data clock running |
| static_linearity | 1.4 to 1.9 times | two transients of the whole analog core, 275 ns of trim and 330 ns of held codes, of which the 34 codes of the sweep take about 60% |
| step_response | 1% at fast | 10.6 ns of the whole circuit at a 5 ps step limit |

The static_linearity runs that stopped early in that sign-off (doc/failures.md 4.5) cost little. The 12 runs of section 8.1 take 57 CPU minutes against 36 in the plan, which adds about 7 minutes to the whole sign-off on 8 cores.
