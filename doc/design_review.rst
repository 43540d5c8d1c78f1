.. ============================================================================
.. design_review.rst -- findings against the plan and their cover
.. ============================================================================

==========================
chosenedge design review
==========================

1. Findings
===========

The plan was reviewed against the requirements by reviewers who had no part in it. Each finding below is a failing
case that they worked through with the plan's own numbers. No requirement was eased. The table gives the case, its
severity, the fix and the test or run that covers it. A cover marked *later* names a bench or part that is not built
yet and stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - The reference receiver drove the interchange, the line and the divider while the feedback receiver drove only
       the interchange. The imbalance of about 1.3 fF gave 4 ps ahead of the interchange, which it does not cancel, so
       the static phase error reached 6.7 ps.
     - Serious
     - Each receiver drives the interchange and one identical clock buffer. The feedback's buffer drives a dummy
       load equal to the line input and divider.
     - stdc bench (stdc_offset), loop bench (phase_error)
   * - R2
     - Multi-code coarse jumps and a band change at a non-zero code let a runt pulse through the tap mux (24 % and
       13 % of the period at tt).
     - Serious
     - Every coarse change is one code per load in every mode, and the band changes only at coarse and fine code 0.
       The code flops take a new code while the selected tap and its neighbours are low.
     - line bench (min_pulse); logic bench one-step monitor on every load (logic_bench)
   * - R3
     - With E saturated and a gain of 2^-7 the code moved 1/8 fine step a pair, so a 20 ps step took 84 pairs and
       tripped loss of lock.
     - Serious
     - Acquisition gear of one fine code a pair after 4 saturated pairs, off in lock. Loss of lock on 256 pairs of
       one sign.
     - logic bench step case (logic_bench); loop bench step run and agreement row *later*
   * - R4
     - The loop gain was not normalised and spanned 0.04 to 0.16, giving 5.1 to 7.4 MHz with the code latency.
     - Serious
     - Gain set per band so that the gain per update stays at or below 0.08 with two pairs of latency (4.1 MHz).
     - model bench (bandwidth)
   * - R5
     - Bench CPU time was underestimated 3 to 7 times (whole transistor loop 5 to 7 h a corner).
     - Serious
     - Two-run loop bench, transitions only in the selected band, bisection of at most 16 detections a seed, every
       bench budgeted and its CPU time recorded.
     - CPU time of each bench in the datasheet, CI wall time
   * - R6
     - Fine units of ideal capacitors alone move k_f with the capacitor spread (1.41 slow, 1.13 fast). A wire on a
       binary-weighted net made codes 3 to 4 and 7 to 8 go backwards.
     - Serious
     - Each fine unit copies the coarse node's load, a gate part plus band-switched capacitor parts. Bit k is 2^k
       unit instances, each with its own wire. Target k_f 1.27.
     - line bench (fine_over_coarse, fine_step) at every corner; crossings run *later*
   * - R7
     - win left the divider a clock-to-output after the reference edge, so band search measured 125 ps plus 15 to
       25 ps and chose the wrong band.
     - Serious
     - Both retime paths of the edge gate carry a replica of win's delay, so the ambiguous point is within 3 ps of
       half a period. The line bench picks its band by the logic's rule.
     - stdc bench (ambiguous point); model bench initial-phase sweep (first_period)
   * - R8
     - A lost reference stops the clock that must hold the codes, and the TSPC divider loses its state at 125 C.
     - Serious
     - The divider gates clk_logic and win with en, which a lost reference clears at once and which rises only after
       8 clean clk_free cycles. The heartbeat runs on clk_free.
     - div bench (divider_restart); logic bench reference-loss case; model bench (relock)
   * - R9
     - Relock counted 16 pairs where the sequence required 32 and left out the synchronisers (196 to 236 ns).
     - Minor
     - Lock is requalified in 16 pairs with the held codes, every synchroniser is counted, and relock is timed from
       the reference's return. Budget 0.17 us.
     - model bench (relock); logic bench reference-loss case
   * - R10
     - A heartbeat toggling every logic cycle, sampled by the 100 MHz bus clock, gives false reference losses.
     - Minor
     - The heartbeat toggles every 8 clk_free cycles.
     - logic bench bus-offset case (logic_bench)
   * - R11
     - Carry hysteresis of a whole coarse step is impossible with k_f of 1.3.
     - Minor
     - Carry on fine overflow and underflow, re-centring the fine code.
     - line bench (carries); RTL closed-loop testbench
   * - R12
     - The fine step at the slow corner passed with 5 % margin, and doubled wires pushed band 0 to 26 ps.
     - Minor
     - k_f 1.27, band 0 centred so that doubled wires stay below 23.6 ps, and the row judges the largest step.
     - line bench (fine_step); wire2x margin table *later*
   * - R13
     - The settling run's behavioural divider had no bench to be fitted to, and a ten-cycle run started exactly in
       lock may show no code change.
     - Minor
     - The loop bench fits the divider itself, and the ten-cycle run checks the sign of each filter update against
       the measured phase error.
     - loop bench

2. Second review
================

A second reading of the plan found four more cases. Each was worked through on the plan and, where a part was built,
on that part. They are kept here as rows of the project's own checks.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - S1
     - A second fine search at the next coarse code always saturates, so the stored fine codes per coarse step was
       wrong and a carry jumped the output by up to a coarse step (16 ps at the slow corner).
     - Serious
     - No second search. A carry re-centres the fine code by a constant 12 codes, which the k_f window of 1.2 to 1.36
       turns into 11.0 to 12.5 codes in every band and corner, within one code.
     - RTL closed-loop testbench (carry case); line bench carries
   * - S2
     - A ten-cycle run started at preset codes measures the preset phase, not the loop's own balance point.
     - Serious
     - The ten-cycle run starts at the settling run's final codes, and the settled phase error of the settling run is
       printed beside it.
     - loop bench (phase_error, phase_error_settled_ps)
   * - S3
     - Loss of lock on a code drift of one coarse step fires during normal temperature and supply tracking.
     - Serious
     - Loss of lock comes from phase evidence only (one sign for 256 pairs) or from codes at either end of the range.
     - RTL closed-loop testbench (a 44 ps slow drift through carries raises no loss of lock); logic bench around
       the model (logic_bench drift case)
   * - S4
     - The loop could lock at coarse 0 with no room to track a slowing path.
     - Serious
     - The coarse walk starts at code 1 and code 0 is kept for drift. At either end of the range loss of lock is
       declared and the search restarts.
     - RTL closed-loop testbench; model bench initial-phase sweep (first_period)

3. Review of the first loop
===========================

The first loop as built was read against the requirements: every circuit, the logic, the benches, their
measurements and the sign-off logs. Short ngspice and Icarus runs decided each case below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R14
     - No device set asej, adej, psej or pdej, so the kit's models simulated no junction capacitance. A coarse chain
       at ss_0p665V_125C slowed from 19.7 to 25.8 ps a cell once junctions were added.
     - Serious
     - One junction rule in ``circuits/ce_junction.sp`` (27 nm fin pitch by 34 nm gate spacing a fin), written on
       every device as a multiple of its fin count. Band 0 re-centred.
     - every row; first the line bench at ss (fine_step, line_range); ``tests/test_div.py`` checks the rule on
       bench-side devices
   * - R15
     - The feedback leaf and its parent were widened to drive the receiver, so the tile's ordinary leaves arrived
       2.0 to 7.1 ps after the judged feedback pin.
     - Serious
     - The feedback is an ordinary leaf of one branch, with the receiver's pick-off stage counted in its load. The
       static error is judged at an ordinary leaf of another branch, which carries an identical pick-off stage.
     - loop bench (phase_error at the judged leaf); stdc bench with the leaf's edge
   * - R16
     - The settling run's line stand-in added the bridge chain's delay (5.3 to 8.8 ps) to its fitted table, which
       explains the 5.7 ps gap between the settling and ten-cycle runs.
     - Serious
     - The bridge chain is taken out of the tables, and the settling run measures its own line delay at its final
       codes against the transistor fit. The stand-ins' rising edges come through a finely stepped pick of the line
       input, whose wait for a time point the bench measures at the run's step and tolerances.
     - loop bench (stand-in check within 0.5 ps, pick check); bridge test with a known Verilog delay; pick test in
       ``tests/test_loop.py``
   * - R17
     - The ten-cycle run reset the filter and started saturated, so no code could move and its error was the
       stand-in's, not the loop's.
     - Serious
     - The whole-transistor run starts from the settling run's codes and filter state, must start in lock, and
       judges the sign of every update. An empty update check fails.
     - loop bench
   * - R18
     - A return load set fine to 0 and stepped coarse in the same load, up to 2.27 coarse steps (30 % pulse at ss).
     - Serious
     - Return lowers fine by at most 4 codes a load and steps coarse only at fine 0.
     - logic bench one-step monitor; RTL testbench
   * - R19
     - Resetting a running loop sent the start codes in one load, up to 11 coarse codes.
     - Serious
     - rst_n is for power-up only. Clearing CTRL.ENABLE walks the codes back one step a load and parks them.
     - logic bench disable-while-locked case
   * - R20
     - The lock window was anchored on the first position of a run, so a three-code dither centred on one code never
       locked (ff_0p735V_m40C).
     - Serious
     - The window tracks the lowest and highest position since the last restart.
     - RTL testbench (an 80, 81, 82, 81 dither locks); loop bench lock at ff, open while the settling run stops there
   * - R21
     - The sign-off run took about 100 of CI's 120 minutes, and the STDC bench stopped after 12 of 20 seeds.
     - Serious
     - STDC win and swap from bench drivers with two windows a run, per-arbiter threshold brackets, a ten-cycle
       run with a shorter warm-up, fits in parallel processes, CPU time recorded.
     - CPU time of each bench and CI wall time in the datasheet; the line, loop and stdc budgets are still missed
       and listed
   * - R38
     - In the settling run an arbiter change that reached the d_cosim instance 0.8 ps after the line stand-in's own
       output event was dropped, so the logic saw E = 0 and rested 3.2 ps off.
     - Serious
     - The loop bench compares the arbiters' analog decisions with the logic's recorded input at every detection
       and fails on any difference. The stand-ins still share the logic's d_cosim instance, because Icarus runs one
       simulation per ngspice process and an Icarus and a Verilator instance in one deck crash ngspice.
     - loop bench (arbiter check in both runs); separate instance open in the pending list
   * - R22
     - Hold and dither windows of 6 to 9 pairs were shorter than one code step (10.7 to 21 pairs), so a two-code
       limit cycle could pass as 0.001 ps of dither.
     - Minor
     - Hold and dither windows last at least twice one code step's time.
     - loop bench
   * - R23
     - The fixed gain of band 1 gave 0.088 a update at ss against the 0.08 budget.
     - Minor
     - The gain is the band search's measured half-period count n, in 2^-10 fine codes a unit of E.
     - model bench (bandwidth)
   * - R24
     - The reset test checked three outputs, hung on a missing en and its exit code was not read.
     - Minor
     - Every output is checked on every clk_free edge and change from reset on, every wait has a cycle limit, and
       the logic bench fails on a non-zero exit.
     - logic bench (reset_unknowns)
   * - R25
     - The power row used band 0 codes while the loop ran in band 1.
     - Minor
     - The power bench uses the lock codes of the band that the band rule selects at the corner.
     - power bench
   * - R26
     - The code change point moves about 75 ps over corners and wire loads and can land with the old tap high.
     - Minor
     - Each pair of tap-mux inputs has its own select latch, open only while both inputs of the pair carry low
       taps, and each select bit has its own clock, one mux level later than the bit below. The line bench judges
       the latched select edge of every coarse change at the pair on its path against that pair's window, by the
       row select_edges. A load of every latch at power-up is still open.
     - line bench (select_edges, min_pulse); doubled-wire run *later*
   * - R27
     - The tap mux added 2.8 % of duty distortion at ss against a 2 % budget.
     - Minor
     - The pass-gate tree became a tree of clocked inverters, every level inverting, so each edge meets as many
       rising as falling stages. Sizing decks give 1.1 % at ss. The mux's output pull-down then went from 20 to
       23 fins, which leaves +0.8 ps of high time at ss and -0.5 ps at tt from mux to clk_out, and the line bench
       drives the line through the receiver and clock buffer, as on the chip.
     - line bench (min_pulse); mux sizing decks
   * - R28
     - A 3 ps reference edge against the tree's 20 ps edge moved the balance point by 5 ps.
     - Minor
     - Both receivers have the same pick-off stage, and the benches drive the reference with a leaf-like edge,
       stated in the datasheet. With the third receiver a 3 ps against a 20 ps input edge moves the delay by 6.44 ps
       at tt (6.55 ps before), so the sensitivity is kept alike on both inputs, not reduced.
     - stdc and loop benches
   * - R29
     - A reference lost while high was not tested, while the divider's keepers are off with the clock high.
     - Minor
     - The div bench stops the reference high as well as low. Clocked keepers hold the TSPC state through a stop
       high.
     - div bench (divider_restart, held_high)

4. Review of the revised plan
=============================

The plan revised after the first loop was read once more, by arithmetic on its rules and the first loop's figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R30
     - A band walk with fewer than two sign changes set cal_fail, so at tt band 0 failed and band 1, which qualifies,
       was never tried.
     - Serious
     - Fewer than two changes rejects the band and the next is tried. Cause 2 only when the heaviest band shows
       fewer than two changes.
     - logic bench case (bands 0 and 1 one change each, band 2 qualifies); model first_period sweep
   * - R31
     - The 20 ps step was budgeted with a gear that is off in lock, so it settled in about 105 pairs.
     - Serious
     - In lock the gear acts after a saturated one-sign run longer than twice one code step's pairs.
     - logic bench step case; loop bench step run and agreement row *later*
   * - R32
     - The loop bench's own sequence cost 78 to 99 minutes a corner against 55.
     - Serious
     - Fitted code-flop stand-ins in the settling run only, hold and dither within the lock qualification, fits in
       parallel, the whole-transistor run from the settled state.
     - CPU time of each bench and CI wall time in the datasheet
   * - R33
     - The bring-up code gave up 1 us after a loss event, before LOCKED can return, and threw the held codes away.
     - Serious
     - Wait for REF_LOST to clear under its time-out, then give LOCKED a bounded wait (as revised by R58).
     - bring-up tests
   * - R34
     - With code 0 kept for drift, a start whose first alignment lies below code 1 locks one period higher.
     - Serious
     - Withdrawn by R59, because it eased the first-period row. The coarse search walks from code 0 again.
     - model first_period sweep
   * - R35
     - LOCKED read a stale 1 for 26 to 40 ns after REF_LOST cleared.
     - Minor
     - ref_lost clears locked asynchronously.
     - logic bench relock case
   * - R36
     - The logic bench has no corners and could not use each corner's fitted parameters.
     - Minor
     - It sweeps line steps and sigma_T over the range that the band rule admits, from cases in ``tests/cases/``.
     - logic bench
   * - R37
     - The gain was undefined with a preset band.
     - Minor
     - CTRL has a HALF_PERIOD field, used when SEARCH = 0.
     - loop bench; model bandwidth row

5. Review of the second loop
============================

The second loop was read against the requirements by three reviewers side by side (circuits, benches, logic and
model), with the sign-off run's logs. The rows below are the findings repaired in the phase detector and the line's
power-up, R39, which waits, and the loop bench's figures and CPU time (R43, R44, R46, R53). The findings on the logic
(R47 to R51) and the band ladder (R42) are repaired with those parts and get their rows there.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R39
     - The swap sits behind the receivers, so their threshold mismatch is never cancelled. The worst of 20 seeds
       reaches 1.09 ps at tt and 1.56 ps at ss against 1.0 ps, and sizing the pick-off stage cannot close it.
     - Serious
     - Waits. The target front puts the 2x2 switch on the ref and fb pins as transmission gates, with two identical
       receivers behind it (architecture, section 1.1). stdc_offset already has three recorded attempts, so this
       fourth one is built once every other part of the specification is built.
     - stdc bench (stdc_offset) *later*
   * - R40
     - The edge gate's 1-fin g drivers and the interchange's 1-fin output stages split the two orientations'
       thresholds (one-orientation offset 7.79 ps tt, 14.99 ps ss) and leave a dead band whose far edge lies 8.1 ps
       from zero at ss. A mismatched loop parks there with no update.
     - Serious
     - Every side-specific timed device behind the swap is strong: the edge gate's NAND at 12 fins over an 8-fin
       stack, its g drivers at 16 p-fins, the interchange's second output stage at 8 fins. A {10f*kcap} capacitor on
       each g sets the edge rate for sigma_T. The interchange's first stage stays small (2n/2p) on the pass gates,
       because a lighter one moved the ambiguous point. The model's detector carries its own seeds' split. The own
       row detector_rest holds the rest to 2.2 ps (R56).
     - stdc bench (detector_rest, dead_band_ps, sigma_t_ps); model bench (detector with the orientations' split)
   * - R41
     - The tap mux's select latches are never loaded at power-up, so the first band walk can read the wrong taps
       and keep a wrong band or gain.
     - Serious
     - A defined power-up state (as revised by R54). The line's input passes a glitch-free gate on en, so the line
       stands low while en is low and every latch follows the code flops. rst_n reaches the analog top and clears
       the code flops to the logic's reset codes, so the first load changes nothing. The settling run's line stand-in
       has the same gate.
     - line bench power-up run (min_pulse, select_edges from en's rise); loop bench stand-ins with the same gate
   * - R43
     - The whole-transistor run could pass its update-sign check with nothing judged. An update was judged only
       where both detection errors lay beyond 1 ps of zero at the pins, not of the detector's balance, and the
       verdict needed no judged update. At ss the error was +0.20 ps, so nothing was judged, and the lock detector was
       never read.
     - Serious
     - The run starts one fine code off the settled code, on the side away from the balance, with the fraction set
       so that one saturated update passes and the second carries the code back. Errors are judged against the settled
       balance, and the run must show at least two judged updates, each of the correcting sign. The lock detector's
       settled state is deposited, and locked must stay high and lol low.
     - loop bench (judged updates, lock held)
   * - R44
     - The static phase error was one frozen code of the 2 ps dither, and the agreement of the two runs and the
       stand-in divider's match were notes that could not fail.
     - Serious
     - phase_error_ps is the settling run's mean at the judged leaf over the lock qualification, corrected by the
       stand-in bias: the whole-transistor run's leaf error at a code less the settling run's at the same code,
       failed above 0.5 ps. The agreement within one fine step and the divider's win edge within 0.5 ps of its fit
       are checks.
     - loop bench (phase_error, stand-in bias, agreement, stand-in divider)
   * - R45
     - A seed whose offset bracket straddled the limit was judged by its centre, and arbiters that disagreed collapsed
       the bracket to zero width.
     - Serious
     - Every seed is judged by its centre's magnitude plus its half-width, and the worst seed is picked by that
       figure. A straddling seed is bisected further, up to a fixed count, and then judged by its far end. A
       disagreement among arbiters widens the bracket.
     - stdc bench (stdc_offset); tests of the offset search
   * - R46
     - The settling run started 125 ps off at the pins, where every arbiter agrees, not at the detector's ambiguous
       point (126.5 +- 1.2 ps in the stdc bench).
     - Serious
     - A fit run of the loop bench (receivers, interchange, transistor divider, edge gate and arbiters, the feedback
       delay ramped 0.25 ps a period) measures the ambiguous point at the corner, and the settling run starts within
       the larger of half a fine step and the bracket of it.
     - loop bench (ambiguous start)
   * - R52
     - The junction perimeter gives every fin its own island, 1.4 to 2.2 times a merged strip's perimeter, and the
       perimeter term is about 99 % of the junction capacitance.
     - Minor
     - Kept, because it errs slow and high in power. The datasheet states the convention and its size against a
       merged strip (section 5).
     - datasheet design rules
   * - R53
     - The loop bench's chain spent CPU that no check needs: tight tolerances over the whole settling run for one
       time-step failure, no warm start of en, fit windows sized for band 0 at ss, and 7 of the whole-transistor run's
       29 ns before en.
     - Minor
     - en's count and its synchroniser are deposited in both runs, so en rises at the first clk_free edge. Each
       line fit window is sized from its band's probe. The tolerances and the divider's start are dealt with in the
       failure notes. Each lever's saving is in the datasheet's CPU table.
     - datasheet CPU table

6. Review of the plan revised after the second loop
===================================================

The revised plan was read once more by a reviewer who had no part in it, with a small Monte Carlo of the detector's
dead band (8 arbiters, 20 seeds). The rows below are those repaired with the phase detector, the line's power-up and
the loop bench's figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R54
     - A power-up walk to load the select latches would itself make runt pulses: at ff the level-2 pair at code 1 has
       a 31 ps window, so the low phase falls to 12.5 % against the 35 % row.
     - Serious
     - No walk. The line's input is held low while en is low, so every latch follows the code flops, and rst_n
       resets the code flops to the logic's reset codes.
     - line bench power-up run
   * - R55
     - A power-up walk would have broken the loop bench's strapped starts: the whole-transistor run would walk from
       code 0 to the settled codes in 22 to 32 loads, overwriting the deposited lock state and the one-code-off start.
     - Serious
     - R54's power-up state needs no loads, so the strapped starts stay as they are.
     - loop bench, CPU table
   * - R56
     - A detector rest row of 1.5 ps cannot hold beside the sigma_T window and the gain rule: with a loop gain of at
       most 0.08 the worst seed's rest is 1.74 to 2.16 ps in the median draw.
     - Serious
     - The own row detector_rest holds the rest to 2.2 ps, the detector's share of the 3.0 ps static-error budget
       (3.0 less 0.5 for the receiver residual and 0.3 for the filter). sigma_T's 2 to 4 ps gives way to the gain
       limit and that row.
     - stdc bench (detector_rest); model bench (loop gain)
   * - R57
     - The loop bench's budget with the step run did not add up: the step needs 14.5 to 18.5 CPU minutes at the
       settling run's rate, so the chain would reach 87 to 101 CPU minutes a corner against 65.
     - Serious
     - The step run starts in HOLD at the codes that the fitted stand-ins put in lock, with the filter and lock
       state deposited, and runs beside the settling run, off the serial chain. The loop bench's budget is 60 CPU
       minutes a corner without the step and 18 for the step.
     - CPU table in the datasheet; step run *later*

7. Logic repairs
================

The findings of the second loop's review on the logic and the band ladder (R42, R47 to R51), and R58, R59 and R61
from the review of the plan revised after it, are repaired in the logic, the model, the bring-up code and the
benches' shared band rule.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R42
     - The band ladder is compressed at ff and band 2 (17.87 ps) sat 0.07 % from the whole-code rule's boundary, so
       band 2 or band 3 was kept by initial phase and the benches judged band 2 while the model mostly kept band 3.
     - Serious
     - The band rule of R61 moves the boundary to 19.23 ps at every corner. Against it band 1 lay 4.9 % above at tt
       (20.17 ps, line bench of the sign-off run of 779519a), so band 1's capacitors in the coarse cell went from 1.8 to
       2.0 fF and each fine unit's band-1 part from 0.9 to 1.0 fF. The kept band and the band below it then lie at
       least 5 % away at every corner (line bench of the sign-off run of a5ffacb, schematic: tt band 1 +6.3 %,
       band 0 -20.7 %; ss band 0 +12.7 %; ff band 3 +15.6 %, band 2 -7.5 %). The rule is written once beside the
       model and used by the line, loop, power and model benches.
     - line bench band table with each band's distance from the boundary; model bench sweep (one band kept from
       every start)
   * - R47
     - STATUS read CAL_FAIL up to 80 ns before ERROR read its cause, because the flags crossed on synchronisers and
       CAUSE in the snapshot.
     - Serious
     - CAL_FAIL and CAL_DONE cross in the same snapshot as CODES, ERROR and CONFIG. LOCKED, LOL and REF_LOST keep
       their fast paths. The model's bus view has the same snapshot.
     - logic bench cal-fail cases (ERROR read on the first bus cycle after cal_fail); RTL testbench stuck_walk;
       model and bring-up tests
   * - R48
     - With a preset band and a dead feedback the coarse walk ran from code 1 to 15 and back forever, with no flag.
     - Serious
     - A walk that reaches code 15 with no change from negative to positive E ends in CAL_FAIL with cause 2, with
       or without band search. A range end sets LOL even before the first lock.
     - logic bench stuck-detector case with SEARCH = 0; RTL testbench stuck_walk; model and bring-up tests
   * - R49
     - The model's gear fired after any 4 saturated pairs, the RTL's only after an integrator step had armed it, so
       the model engaged 6 to 11 pairs early.
     - Serious
     - One rule in the RTL, the model and the datasheet: before lock the gear is armed by an integrator step and
       fires at the 4th saturated pair with no step between, in lock at ceil(1536 / h) + 1 saturated pairs.
     - gear comparison test (one E sequence through ce_filter in Icarus and the model, every pair compared)
   * - R50
     - The logic bench's one-step monitor passed a load from 1/3/15 to 1/5/3, a two-code coarse jump of +12 fine
       positions that changes two Gray bits.
     - Serious
     - The monitor also rejects a coarse change of more than one code or more than one Gray bit.
     - logic bench monitor and its unit test
   * - R51
     - Three logic bench cases did not test their claims: the initial phases' start codes were never read, the
       phase step was judged in 64 ns windows against 200 ns, and the discarded pairs after a reference loss were
       never checked.
     - Serious
     - Each start code is reached with HOLD and the return and walk are forced from there. The step is judged from
       the last detection outside tolerance against 140 ns. Saturated decisions are fed in the two discarded pairs
       and the codes and the filter's fraction must not react.
     - logic bench cases initial_phases, phase_step and reference_loss
   * - R58
     - After a reference loss before the first lock the bring-up gave LOCKED only 1 us, less than a cold lock, and
       its test compared codes that dither.
     - Serious
     - LOCKED gets 1 us only when it was 1 before the event, else the cold-lock time-out. The test compares
       12 x coarse + fine within 2 of the last snapshot before the loss, and every read until LOCKED shows MODE
       track.
     - bring-up tests
   * - R59
     - R34's definition let 5 or 6 of 64 starts lock one period late while period_misses read 0.
     - Serious
     - The coarse search and the return after loss of lock go back to code 0. A start whose first alignment lies
       between code 0 and code 1 locks there, and the model's sweep counts a lock one period late as a miss.
     - model first_period sweep; logic bench initial phases (a start below code 1 locks at code 0)
   * - R61
     - A half period counted in whole codes made the kept band depend on the initial phase: at tt band 1 or band 2
       and at ff band 2 or band 3.
     - Serious
     - A fine search at each of the two sign changes, the half period counted in fine positions (12 x coarse +
       fine), the lightest band with at most 78 positions kept, and the gain set from that count.
     - model bench sweep; logic bench band cases on each side of the boundary; RTL testbench third_band


8. Select timing and the fine line
==================================

The review of the third loop read the line bench's ss run and reran its decks. Its findings on the tap mux and the
fine line are below. The line bench judges what they describe, on the circuits of d9a24fe.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R62
     - With the local wire load doubled at ss the select edge of coarse 3 to 2 landed 29.0 ps outside its pair's
       window, because the code reaches its select through 1- and 2-fin retime stages that the wire slows more than
       the mux.
     - Serious
     - A shadow latch per pair, shut while the window stands, and a select latch written through full transmission
       gates once the window stands and the stage output has settled, so the write timing comes from the pair. Met
       at tt and ff; at ss a code that arrives near the window's start reaches the write enable late, and the row
       stays in the pending list with its figure (failure notes, section 12.1).
     - line bench (select_edges); line bench at ss with doubled wires, recorded run (datasheet, section 3.3)
   * - R63
     - The narrowest pulse at ss (35.97 %) came from a select written into an open window while the stage output was
       still rising, through n-type access devices only, and the select check measured against the pair's inputs
       alone.
     - Serious
     - The bench judges every select move against its stage output's settling (within 10 % of the supply of its
       rail) as well as its pair's inputs, and prints where each code arrived relative to its window. In the
       sign-off run of 8766d8f the row reads -38.4, -68.5 and -27.3 ps.
     - line bench (select_edges, arrival notes)
   * - R73
     - Pulses were judged only at the leaf's mid-supply crossings, so a runt below mid-supply was not seen.
     - Moderate
     - min_pulse also judges clk_out, and a new row fails any excursion of more than 10 % of the supply inside a
       phase at the root or the leaf. A test gives the measure a runt that stays below mid-supply.
     - line bench (min_pulse, phase_excursion); line bench tests
   * - R74
     - The fine line's delay is convex in its load (largest step 2.37 ps at ff, smallest 1.11 ps).
     - Serious
     - Each unit's band capacitors hang on the line node behind one switch, on only while the unit's bit and the
       band bit are set, so no capacitor sits behind the unit's gate (failure notes, section 12.2).
     - line bench (fine_linearity, fine_step_all)
   * - R78
     - A pulse rule of half a period less one step fails every correct up change, whose low phase is stretched.
     - Serious
     - Each coarse change is judged against the unchanged cycles beside it: a down change's low phase is the
       neighbouring low phase less its own step, an up change's the neighbouring low phase plus its step, and every
       other phase stays with its neighbours, each within 3 ps at the leaf.
     - line bench (change_phases); line bench tests
   * - R80
     - A 10 % linearity target cannot hold 2.0 ps, and doubled wires would break the fine-step row at ss.
     - Serious
     - The project's row fine_step_all judges the largest fine step at every corner and fine_linearity holds the
       largest step within 1.03 times the mean. The band capacitors of the coarse cell were re-placed so that the
       kept band lies 8.4 to 9.3 % over the band rule's boundary at every corner (line bench of the sign-off run of d9a24fe).
     - line bench (fine_step_all, fine_linearity); line bench at ss with doubled wires, recorded run


9. Detector repairs
===================

The review of the third loop read the stdc bench's runs and reran its decks on mismatch draws outside seeds 1 to 20.
Its findings on the edge gate, the interchange and the stdc bench are below, judged on the circuits of 4848a53.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R68
     - At ss the edge gate's open signal crossed mid-supply only 10.0 to 28.6 ps before the passed edge, and the
       c-to-g delay followed that margin, so the feedback's duty cycle reached the offset. On one draw the
       interchange's 2-fin first output stage put c1 and c2 4.8 ps apart in both swap states (dead band 12.07 ps at
       ss).
     - Serious
     - Two more 8-fin stages in the interchange's output and a shorter retime replica, with the open flop sized for
       speed: open at 90 % of the supply 32.4 ps before every passed edge at ss. The first output stage is 8n/4p and
       every stage behind it 8n/8p. The rest row stays in the pending list with this third attempt (failure notes,
       section 13.2).
     - stdc bench (open_margin, duty_shift, detector_rest, stdc_offset)
   * - R70
     - An arbiter that decided 1, 0, 1 over 0.02 ps made the bench stop with "not monotonic" on a legal chip.
     - Moderate
     - A contradiction no wider than the 0.3 ps edge tolerance closes that threshold's bracket there and is printed
       with its width. A wider one still fails the bench.
     - stdc tests (the review's sequence, a 0.43 ps contradiction)
   * - R71
     - The one-orientation offset came from a censored fit (7.29 ps at ss with six of eight thresholds bounded on
       one side only), and the model sized its ramp from it.
     - Moderate
     - The figure is printed only from seeds with every threshold bracketed from both sides, and the note gives the
       count (0 of 20 at every corner, so the stretch row is not measured). The model's ramp is sized from the model
       bench's own fitted one-orientation centres.
     - stdc bench (one-orientation note); stdc tests; model bench (ramp check)
   * - R72
     - A failure note claimed a retime margin of 15 to 21 ps, while seeds 1 to 20 at ss give 10.0 ps at least.
     - Minor
     - The note gives the measured range and its run (failure notes, section 9.3).
     - stdc bench on the circuits of d9a24fe at ss (open_margin -3.04 ps)
   * - R82
     - The duty-cycle runs only printed the offset's shift, so a shift of up to 0.75 ps could not fail.
     - Serious
     - Pair runs with the feedback at 48 and 52 % duty on the worst-rest seed, and the row duty_shift holds the
       shift to 0.1 ps per percent at every corner. On the circuits of d9a24fe it read 0.64 ps per percent at ss.
     - stdc bench (duty_shift); stdc tests


10. Strapped start
==================

A run of the whole top at ss with a strapped start found the case below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Cover
   * - S5
     - A HOLD strap at coarse 6, fine 6 moved the flops from reset in one load, and at ss the line kept coarse 1's
       delay.
     - Serious
     - Codes reset to the flops' codes and walk one step a load.
     - RTL testbenches, line bench
