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
     - line bench (min_pulse); logic bench one-code check (RTL closed-loop testbench now, logic row *later*)
   * - R3
     - With E saturated and a gain of 2^-7 the code moved 1/8 fine step a pair, so a 20 ps step took 84 pairs and
       tripped loss of lock.
     - Serious
     - Acquisition gear of one fine code a pair after 4 saturated pairs, off in lock. Loss of lock on 256 pairs of
       one sign.
     - RTL closed-loop testbench (20 ps step case); loop bench step run and agreement row *later*
   * - R4
     - The loop gain was not normalised and spanned 0.04 to 0.16, giving 5.1 to 7.4 MHz with the code latency.
     - Serious
     - Gain set per band so that the gain per update stays at or below 0.08 with two pairs of latency (4.1 MHz).
     - model bandwidth row *later*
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
     - stdc bench (ambiguous point); model initial-phase sweep *later*
   * - R8
     - A lost reference stops the clock that must hold the codes, and the TSPC divider loses its state at 125 C.
     - Serious
     - The divider gates clk_logic and win with en, which a lost reference clears at once and which rises only after
       8 clean clk_free cycles. The heartbeat runs on clk_free.
     - div bench (divider_restart); logic reference-loss case and model relock row *later*
   * - R9
     - Relock counted 16 pairs where the sequence required 32 and left out the synchronisers (196 to 236 ns).
     - Minor
     - Lock is requalified in 16 pairs with the held codes, every synchroniser is counted, and relock is timed from
       the reference's return. Budget 0.17 us.
     - model relock row *later*
   * - R10
     - A heartbeat toggling every logic cycle, sampled by the 100 MHz bus clock, gives false reference losses.
     - Minor
     - The heartbeat toggles every 8 clk_free cycles.
     - logic bench with an offset bus clock *later*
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
       the model *later*
   * - S4
     - The loop could lock at coarse 0 with no room to track a slowing path.
     - Serious
     - The coarse walk starts at code 1 and code 0 is kept for drift. At either end of the range loss of lock is
       declared and the search restarts.
     - RTL closed-loop testbench; model initial-phase sweep *later*
