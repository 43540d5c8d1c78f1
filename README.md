# chosenedge

chosenedge is a digital deskew delay-locked loop for the 4 GHz fabric clock of a network-on-chip router tile, on the
ASAP7 predictive FinFET kit at 0.7 V. It delays the incoming reference through a digitally controlled line so that the
leaves of the tile's clock tree line up with the reference. A stochastic time-to-digital converter with edge
interchange compares the reference with a leaf of the tree, and the loop logic moves band, coarse and fine codes of
the line once per interchanged pair of detections (250 MHz). The circuits are hand-written SPICE, the logic is
SystemVerilog, the phase-domain model is Python, and every circuit figure below comes from ngspice runs of the
schematic (no layout is drawn).

## 1. Block diagram

The reference and the feedback pass identical receivers. Each receiver starts with a small pick-off stage whose input
is part of a tree leaf's load. The reference's clock buffer feeds the divide-by-8 and, through a glitch-free gate on
the divider's enable, the coarse line. The feedback's clock buffer drives an identical dummy load. The feedback is an
ordinary leaf of one branch of the tree replica, and the static phase error is judged at an ordinary leaf of another
branch, which carries an identical pick-off stage.

```
 ref ── rx ─┬─ clkbuf ─┬─► line gate ─► coarse line ─► tap mux ─► fine line ─► out buffer ─► tree ─┬─ leaf (judged)
            │          │     (en)        band[1:0]      coarse      fine[3:0]                       │
            │          │                     ▲             ▲            ▲                           │
            │          │                     └───── code-retiming flops (rst_n) ◄── codes, load ── logic ◄── bus
            │          │                                                                ▲     ▲     │
            │          └─► TSPC ÷8 ─► clk_free, clk_logic, win (gated by en) ──────────┘     │     │
            │                                                                   arb[7:0]     │     │
            └─► interchange (swap) ─► edge gate (win) ─► 8 arbiters ─────────────────────────┘     │
                     ▲                                                                              │
 fb ◄───────── rx ───┴─ clkbuf (dummy load) ◄──────────────────────────────────── out (feedback) ─┘
```

## 2. Operation

### 2.1 Calibration and lock

Every load moves the line by at most one coarse step (|12 x coarse change + fine change| <= 12, one coarse code and
one Gray bit at most), and the band changes only at coarse and fine code 0. This holds from reset on. After rst_n the
logic's codes are band 0, coarse 0, fine 0, the codes that the code flops reset to, whatever CTRL holds, and every
start walks from there. Band search starts in the lightest band and walks the coarse code up from 0, two pairs a
code, until E has changed sign twice (E > 0 counts as positive, E <= 0 as negative). At each change a binary search
over the four fine bits, at the code below the change, places it within a fine code. The half period h is the
distance between the two changes in fine positions (12 x coarse + fine, 12 positions a coarse step), so a band
between 6 and 7 steps is measured alike from every initial phase. The lightest band with h at most 78 (6.5 coarse
steps, a coarse step of at least 19.23 ps) is kept, and h sets the filter's gain. A band whose walk shows fewer than
two changes, or two changes more than 78 positions apart, is rejected, the codes walk back to 0 and the next band is
tried. When no band qualifies, CAL_FAIL is set with its cause. The benches choose their band with the same rule,
written once beside the model.

The coarse search then returns to coarse 0, fine 0 one step a load and walks up to one code below the first change
of E from negative to positive. A binary search over the four fine bits follows, and the loop tracks. A HOLD start
skips both searches. The codes walk to the CTRL codes one step a load, first the band at code 0, then the coarse code
one code a load, then the fine code by at most four codes a load, and the loop tracks from there. A walk that
reaches code 15 without such a change ends in CAL_FAIL with cause 2, with or without band search. Lock is declared
after 32 pairs whose positions stay within a window of width 2, tracked by their lowest and highest value.

The first period is the smallest line delay at or above coarse 0, fine 0 that aligns the tree end, and every start
must lock there. A start whose first alignment lies between code 0 and code 1 locks at coarse 0, with the fine code
for drift. A drift past either end of the range is a loss of lock like any other. The model's sweep of initial phases
counts a lock one period late as a miss of `period_misses`, and prints the count of starts below code 1 beside it.

### 2.2 Tracking

The filter integrates E with 12 x 1024 counts to a fine code and a gain of h counts a unit of E, so the loop gain
per update is the same in every band and stays at or below 0.08. Fine overflow and underflow move the coarse code by
one and re-centre the fine code by 12 codes. The range ends are carries that cannot be made, an underflow at coarse 0,
fine 0 or an overflow at coarse 15, fine 15. Sitting at code 0 in dither is not a range end.

The acquisition gear steps the fine code by one a pair until E changes sign, then steps back once, because a code
reaches the detector two pairs after it is set. Before lock it fires only after an integrator step has armed it, on
the 4th consecutive saturated pair of one sign (|E| = 16) with no integrator step in between, since a noiseless
detector saturates within a code of the crossing. In lock it fires when a saturated one-sign run reaches
ceil(1536 / h) + 1 pairs, two code steps of saturated E, and integrator steps do not restart that count, because
plain dither holds E saturated for about one code step. The RTL and the model apply this one rule, and a test drives
one E sequence through both and compares every pair. Loss of lock is declared after 256 pairs of one sign or at a
range end, which sets LOL even before the first lock. The sequencer then returns to code 0 and searches again.

### 2.3 Loss of reference and enable

A heartbeat toggles every 8 clk_free cycles and is sampled on the 100 MHz bus clock. When it has not toggled for
WATCHDOG.LIMIT bus cycles (at least 3), REF_LOST is set, `en` drops at once, and the codes hold in the retime flops
because no load toggle arrives. When the heartbeat has been back for 2 bus cycles, REF_LOST clears, `en` rises after
8 clean clk_free cycles, the first 2 pairs are discarded, and lock is requalified in 16 pairs with the held codes.
LOCKED in the bus domain is masked by REF_LOST. rst_n is for power-up only. Clearing CTRL.ENABLE walks the codes back
to coarse 1, fine 0 one step a load and parks them.

While `en` is low the line gate holds the coarse line's input low, so every tap is low and every tap-mux select latch
follows the code flops. At power-up rst_n clears the code flops and the logic's codes alike to band 0, coarse 0, fine
0, so the first edge after `en` rises meets a mux that agrees with the logic. After a reference loss the codes are
held through the same gate, and the line resumes at the held code.

### 2.4 Ports

The analog top `ce_dll` has the ports below.

| Port | Direction | Function |
|---|---|---|
| ref | in | 4 GHz reference |
| fb | in | feedback from an ordinary tree leaf |
| en | in | divider and line gate enable from the logic |
| rst_n | in | power-up reset of the code flops to the logic's reset codes, active low |
| clk_out | out | line output, drives the tree root |
| clk_free, clk_logic | out | ungated and gated 500 MHz clocks |
| arb0 to arb7 | out | latched arbiter decisions, 1 when c1 came first |
| swap | in | interchange state |
| band0..1, coarse0..3, fine0..3, load | in | codes (coarse Gray-coded) and their load toggle |
| vdd, vss | supply | 0.7 V |

The logic top `ce_logic` has the ports below.

| Port | Direction | Width | Clock | Function |
|---|---|---|---|---|
| clk_logic | in | 1 | | 500 MHz, gated by en |
| rst_n | in | 1 | | power-up reset, asynchronous assert, synchronous release |
| clk_free | in | 1 | | ungated divider output, clocks the heartbeat and the gate enable |
| arb | in | 8 | clk_logic | latched decisions |
| swap | out | 1 | clk_logic | toggles every logic cycle |
| band, coarse, fine | out | 2, 4, 4 | clk_logic | codes, coarse Gray-coded |
| load | out | 1 | clk_logic | toggles one cycle after the codes settle |
| en | out | 1 | clk_free | divider gate enable, cleared at once by ref_lost |
| clk_bus | in | 1 | | 100 MHz register bus clock |
| bus_valid, bus_write | in | 1 each | clk_bus | single-cycle access, write when bus_write is 1 |
| bus_addr | in | 8 | clk_bus | byte address |
| bus_wdata, bus_rdata | in, out | 32 each | clk_bus | read data registered, valid in the cycle after the access |
| locked, lol, ref_lost, cal_fail | out | 1 each | clk_bus | status, LOCKED masked by REF_LOST |

The parameter `CTRL_RESET` sets the reset value of CTRL, so a bench or an integrator can strap the start-up mode.
The codes after reset are band 0, coarse 0, fine 0 whatever it holds, so a strapped start reaches its codes one step
a load once `en` rises, as the same start written over the bus does.

### 2.5 Registers

The register block holds 32-bit registers at word addresses. Unused bits read 0. LOCKED, LOL and REF_LOST reach the
bus on their own synchronisers. Everything else crosses from clk_logic as a snapshot every 32 logic cycles with a
toggle, since a handshake would hang while the reference is lost. CAL_FAIL and CAL_DONE travel in the same snapshot
as CODES, ERROR and CONFIG, so a read of ERROR or CONFIG after either flag always agrees with it.

| Address | Name | Fields (bits) | Access |
|---|---|---|---|
| 0x00 | CTRL | ENABLE (0), HOLD (1), SEARCH (2), BAND (5:4), COARSE (11:8, binary), FINE (15:12), HALF_PERIOD (22:16) | RW |
| 0x04 | STATUS | LOCKED (0), LOL (1), REF_LOST (2), CAL_FAIL (3), CAL_DONE (4), LOL_EVENT (8), REF_LOST_EVENT (9) | RO, events W1C |
| 0x08 | CODES | BAND (1:0), COARSE (7:4, binary), FINE (11:8), MODE (14:12) | RO |
| 0x0C | ERROR | CAUSE (3:0), E (13:8, last pair, signed) | RO |
| 0x10 | CONFIG | HALF_PERIOD (6:0), GAIN (14:8) | RO |
| 0x14 | WATCHDOG | LIMIT (3:0, reset 4, writes below 3 read 3) | RW |

HALF_PERIOD is the half period in fine positions, an unsigned count with 12 positions a coarse step (72 is 6.0
steps). CONFIG.HALF_PERIOD holds the count that band search measured, or the CTRL preset when SEARCH = 0. GAIN is the
filter's gain in counts a unit of E against 12 x 1024 counts a fine code, equal to HALF_PERIOD (1 when HALF_PERIOD is
0). MODE reads 0 in band search, 1 in the coarse walk, 2 in a fine search, 3 in tracking, 4 while the codes walk to a
target, 5 when parked and 6 on a calibration failure. CAUSE reads 1 when no band has a half period of at most 78
positions, 2 when even the heaviest band's walk shows fewer than two sign changes or a coarse walk reaches code 15
without a change from negative to positive E (a stuck detector or no feedback), and 3 while the reference has never
arrived. With SEARCH = 0 the band and half period come from CTRL, and HOLD starts tracking once the codes have walked
to the CTRL codes. After reset CODES reads band 0, coarse 0, fine 0 and MODE 4 until the first snapshot.

### 2.6 Bring-up code

The bring-up library in `sw/` is C++ with a C interface, built by `make` into `build/sw/libce_bringup.so`. It reaches
the registers only through two callbacks that the integrator supplies (read and write of one 32-bit register, 0 on
success). `ce_bringup` writes CTRL = ENABLE | SEARCH (or ENABLE with a preset band and half period), polls STATUS
and returns on LOCKED with the codes of CODES and CONFIG. On REF_LOST_EVENT it clears the event, waits for REF_LOST to
clear, and then gives LOCKED 1 us when LOCKED was 1 before the event, so that the held codes survive a 1 us loss, or
the cold-lock time-out when no codes were held. On LOL_EVENT, or when that wait ends, it clears ENABLE, waits for MODE
park and starts again, up to a set number of restarts. `ce_service` watches a locked loop in the same way. Every
time-out counts register reads, never seconds. The defaults are given below.

| Time-out | Reads | At 100 MHz |
|---|---|---|
| Cold lock, from the ENABLE write | 200 | 2 us |
| REF_LOST to clear, and a reference that never arrives | 1000 | 10 us |
| LOCKED after a loss that began in lock | 100 | 1 us |
| MODE park after ENABLE is cleared | 100 | 1 us |
| Restarts | 2 | |

The return codes are listed below. A bad argument returns its code before any bus access, so no register is written.

| Code | Name | Meaning |
|---|---|---|
| 0 | ok | locked, codes read |
| 1 | no reference | REF_LOST stayed set past its time-out (ERROR.CAUSE 3 when it never arrived) |
| 2 | calibration failed | CAL_FAIL set, cause read from ERROR in the same snapshot |
| 3 | lock time-out | no LOCKED within the cold-lock time-out of a start with no loss in it (a relock wait that ends restarts instead) |
| 4 | park time-out | MODE never read park after ENABLE was cleared |
| 5 | restart limit | every restart ended in LOL or a time-out |
| 6 | bus error | a callback reported an error |
| 7, 8, 9 | unknown register, read-only register, value outside the writable fields | a bad register access |
| 10 to 14 | null callback, null config, null result, zero time-out, bad config | bad arguments |
| 15 | not locked | `ce_service` called on a loop that is not locked |

The model calls the library through ctypes with callbacks bound to its register map (`loopmodel/bringup.py`), and
the tests in `make test` run it over the logic bench's range of lines and detectors: normal lock, a 1 us reference
loss after which 12 x coarse + fine lies within 2 of the last snapshot before it and MODE reads track throughout, a
loss before the first lock, no reference, a line that calibration cannot accept, a stuck detector with SEARCH = 0, and
each bad argument.

## 3. Results

Each figure names the bench, the corner and whether it comes from the schematic on transistors, from a behavioural
stand-in or from the model. Limits are the specification's. The latest figures come from the sign-off run of d9a24fe
(`.ci/run` on a clean clone with an empty HOME, SIGNOFF OPEN with every failing row listed in `signoff/pending`) and
from `signoff sim` runs of the stdc, loop, model and power benches on the circuits of 4848a53, which differ from
d9a24fe only in the edge gate, the interchange and the stdc bench. Where a section names an older run, the circuits
that its figures depend on have not changed since, and the sign-off run of d9a24fe printed those figures again.

### 3.1 Rows

The table gives every row of the specification at every corner. A figure in bold misses its limit and stands in
`signoff/pending` with its reason.

| Row | Limit | tt_0p70V_25C | ss_0p665V_125C | ff_0p735V_m40C | Bench and run |
|---|---|---|---|---|---|
| Line range | >= 280 ps | 345.0 | 343.9 | 345.2 | line, schematic, band of the band rule (1, 0, 3), line bench of the sign-off run of d9a24fe |
| Fine range over the largest coarse step | >= 1.2 | 1.303 | 1.206 | 1.261 | line, schematic, line bench of the sign-off run of d9a24fe |
| Largest fine step | <= 2.0 ps at ss | 1.95 (not judged) | 1.76 | 1.90 (not judged) | line, schematic, line bench of the sign-off run of d9a24fe |
| Narrowest pulse during a code change | >= 35 % | 41.59 | 41.02 | 42.01 | line, schematic, every adjacent code, the carries, the band change and the power-up run, line bench of the sign-off run of d9a24fe |
| Latched select-edge margin after its stage output settled and in its pair's window (own row) | >= 0 ps | 10.8 | **-17.1** | 6.7 | line, schematic, line bench of the sign-off run of d9a24fe |
| Largest fine step at every corner (own row) | <= 2.0 ps | 1.95 | 1.76 | 1.90 | line, schematic, line bench of the sign-off run of d9a24fe |
| Largest over mean fine step (own row) | <= 1.03 | 1.022 | 1.009 | 1.028 | line, schematic, line bench of the sign-off run of d9a24fe |
| Leaf phases at a coarse change against their neighbours (own row) | <= 3.0 ps | 1.66 | 2.71 | 1.38 | line, schematic, line bench of the sign-off run of d9a24fe |
| Excursion inside a phase at the root or the leaf (own row) | <= 10 % | 0.07 | 0.05 | 0.10 | line, schematic, line bench of the sign-off run of d9a24fe |
| Interchanged STDC offset, worst of seeds 1 to 20 at the far end of its bracket | <= 1.0 ps | **1.44** | **2.14** | 0.98 | stdc, schematic, delvtrand mismatch, stdc bench on the circuits of 4848a53 |
| Detector rest, worst of seeds 1 to 20 (own row) | <= 2.2 ps | 1.65 | **2.41** | 1.06 | stdc, schematic, delvtrand mismatch, stdc bench on the circuits of 4848a53 |
| Edge gate's open at 90 % before every passed edge (own row) | >= 25 ps | 53.4 | 32.4 | 72.6 | stdc, as above |
| Offset shift per percent of feedback duty, 48 to 52 % (own row) | <= 0.1 ps | 0.019 | 0.038 | 0.019 | stdc, worst-rest seed, as above |
| One-orientation STDC offset (stretch) | | not measured | not measured | not measured | stdc, no seed with all 16 thresholds bracketed (section 3.4) |
| Lock reached and held | 1 | 1 | 1 | 1 | loop, settling run and whole-transistor run (section 3.2), loop bench on the circuits of 4848a53 |
| Static phase error at the judged leaf | <= 3.0 ps | 1.35 | 0.81 | 0.36 | loop, settling run's mean over the lock qualification corrected by the stand-in bias, nominal devices; a mismatched chip's budget stands beside it in section 3.2 |
| Code dither in lock, deterministic (stretch) | <= 3.0 ps | 2.01 | 1.82 | 1.83 | loop, settling run, loop bench on the circuits of 4848a53 |
| Divider restart after a 1 us stop, low and high | 1 | 1 | 1 | 1 | div, schematic, sign-off run of d9a24fe |
| Power, replica tree excluded | <= 1000 uW at tt | 965.2 | | | power, schematic, lock codes of band 1, power bench on the circuits of 4848a53 |
| Cold lock | <= 2.0 us | 0.802 | 0.561 | 1.292 | model, worst of 64 starts, parameters from the corner's block runs, model bench on the circuits of 4848a53 |
| Relock after a 1 us reference loss | <= 0.2 us | 0.180 | 0.185 | 0.183 | model, worst of 8, model bench on the circuits of 4848a53 |
| Starts that locked past the first period | 0 | 0 (4 below code 1) | 0 (5) | 0 (4) | model, 64 initial phases, model bench on the circuits of 4848a53 |
| Tracking bandwidth | <= 5 MHz | 2.45 | 1.22 | 4.96 | model, simulated jitter transfer, model bench on the circuits of 4848a53 |
| Logic bench failures | 0 | 0 | | | logic, cocotb on Icarus, 20 cases |
| Reset test, unknown outputs | 0 | 0 | | | logic, Icarus |
| Added random jitter (stretch) | <= 0.8 ps at ss | | not built | | model |
| Model against transistors after a 20 ps step | <= 20 % | not built | not built | not built | loop |
| Routed logic slack and violations | >= 0 ns, 0 | not built | | | flow |

The count beside each first-period figure is the number of starts whose first alignment lay between coarse codes 0
and 1, each of which must lock at coarse 0 and did (section 2.1). The model bench kept one band from all 64 starts at
each corner (section 3.5). The specification judges the largest fine step at ss only, where it was taken to be largest.
The project's own row fine_step_all judges it at every corner. The select-edge, linearity, phase and excursion rows
use the line bench's measures of section 3.3, and the open-margin and duty rows the stdc bench's of section 3.4.
The line, divider and logic rows come from the sign-off run of d9a24fe (`.ci/run` on a clean clone with an empty
HOME, SIGNOFF OPEN), whose circuits differ from this release's only in the edge gate and the interchange. The
detector, loop, model and power rows come from `signoff sim` runs of their benches on the circuits of 4848a53, those
of this release, at each corner. Sections 3.6 and 3.7 still name the earlier runs that their divider and logic
figures come from, and those figures were printed again to the digit by the sign-off run of d9a24fe.

### 3.2 Closed loop

The closed loop runs in the specification's two-run form at every corner. The settling run has the line, the divider
and the code flops as Verilog stand-ins fitted at the corner, and the receivers, clock buffers, interchange, edge gate,
arbiters, output buffer and tree on transistors. The logic runs in d_cosim. A fit run of the loop bench ramps the
feedback delay by 0.25 ps a period into the receivers, interchange, transistor divider, edge gate and arbiters, and
brackets the delay at the pins where the decisions turn from late to early, the detector's ambiguous point. The
settling run starts from the band that the band rule keeps on the fit's probes, preset with its half period in fine
positions, and with the codes that place the feedback within half a fine step of that point. The coarse search
returns to code 0 one step a load and walks up, the fine search follows, and the run ends
four pairs after lock is declared. Its static error is the mean at the judged leaf over the 32 pairs of the lock
qualification.

The whole-transistor run then starts the whole top, `ce_dll` with the tree, one fine code beyond the settled code and
its dither partner, on the side away from the balance, with the lock detector's settled state deposited and the
filter's fraction set so that one saturated update passes and the second carries the code back. It judges the
divider's count, every filter update against the settled balance (judged where both detections lie beyond 1 ps of it,
and then of the correcting sign, at least two of them), that locked stays high and lol low, and the leaf error at
each code it holds. The difference between the two runs' leaf errors at the same code is the stand-in bias, held to
0.5 ps, and `phase_error_ps` is the settling run's static error corrected by it. In both runs en's count and its
synchroniser are deposited, so en rises at the divider's first whole count. Both runs also deposit the start codes in
the logic's sequencer, in tracking for the whole-transistor run's HOLD start, because they start the code flops at
those codes where rst_n would clear them.

The bench checks that the stand-in line's delay and the stand-in divider's win edge in the run match their transistor
fits within 0.5 ps, that a known Verilog delay comes back through the bridges within 0.5 ps, that the logic saw every
arbiter decision that the transistors made, and that the two runs' leaf errors agree within one fine step. The
whole-transistor run powers up at its start codes, so it starts every tap-mux select latch at the select that a walk
to those codes leaves (section 3.3), and every code latch at those codes, because with the line gate the code flops
get no clock before en rises. rst_n of the analog top is held inactive there, and the load synchroniser settles by
itself. The next table gives the figures of each run (schematic, nominal devices, with the line, divider and code
flops as stand-ins in the settling run and nothing behavioural but the logic in the whole-transistor run; loop
bench on the circuits of 4848a53, `signoff sim` at each corner, with up to three other benches on the machine).

| Figure | tt_0p70V_25C | ss_0p665V_125C | ff_0p735V_m40C | Run |
|---|---|---|---|---|
| Ambiguous point, feedback delay at the pins | 129.75 +- 1.00 ps | 134.00 +- 1.00 ps | 126.25 +- 1.00 ps | ambiguous-point fit |
| Band kept by the band rule, half period | 1, 71 fine positions (21.11 ps step) | 0, 71 (21.18 ps) | 3, 71 (21.20 ps) | probes and line fit |
| Band and start codes | 1, coarse 5, fine 9 | 0, coarse 1, fine 1 | 3, coarse 8, fine 11 | settling |
| Start probe against the fit | -0.70 ps | -0.89 ps | -0.27 ps | start probe |
| Start from the ambiguous point, against the larger of half a fine step and the bracket | 0.02 against 1.00 ps | 0.54 against 1.00 ps | 0.03 against 1.00 ps | settling |
| Filter counts per unit of E against CTRL.HALF_PERIOD | 71, 71 | 71, 71 | 71, 71 | settling |
| Lock declared after en | 75 pairs | 58 pairs | 62 pairs | settling |
| Final codes, first period | coarse 11, fine 7, yes | coarse 6, fine 7, yes | coarse 3, fine 0, yes | settling |
| Stand-in line in the run against the transistor fit | 396.29 against 396.26 ps | 355.69 against 355.32 ps | 175.39 against 175.25 ps | settling |
| Stand-in divider's win edge against the transistor fit | 59.06 against 59.05 ps | 83.15 against 82.80 ps | 42.67 against 42.53 ps | settling |
| Arbiter decisions the logic missed | 0 of 158 | 0 of 124 | 0 of 132 | settling |
| Mean at the judged leaf over the lock qualification | +1.17 ps | +0.44 ps | +0.47 ps | settling |
| Code dither, deterministic | 2.01 ps | 1.82 ps | 1.83 ps | settling |
| Start codes, one fine code beyond the settled pair | coarse 11, fine 8 | coarse 6, fine 6 | coarse 3, fine 2 | whole-transistor |
| Divider count of 8, locked high and lol low throughout | pass | pass | pass | whole-transistor |
| Arbiter decisions the logic missed | 0 of 11 | 0 of 11 | 0 of 11 | whole-transistor |
| Filter updates, judged beyond 1 ps of the settled balance, their signs | 4, 4 judged, - - - -, 4 correcting | 4, 2 judged, + +, both correcting | 4, 2 judged, - -, both correcting | whole-transistor |
| Stand-in bias (whole-transistor run less settling run at the same codes) | +0.18 ps over 2 codes | +0.37 ps over 2 codes | -0.10 ps over 2 codes | both |
| Leaf at the last code against the settled mean, limit one fine step | +1.31 against 1.90 ps | -0.37 against 1.75 ps | +0.87 against 1.85 ps | both |
| Static phase error, settled mean corrected by the bias | +1.35 ps | +0.81 ps | +0.36 ps | both |
| CPU: fits and start probe, settling, whole-transistor | 1046, 1697, 1343 s | 809, 1008, 1120 s | 1060, 1445, 1534 s |  |

The loop bench runs nominal devices, so its static phase error leaves out what mismatch adds. A mismatched chip that
dithers errs by up to the detector's interchanged offset plus half a fine step, and one that parks in the detector's
dead band by up to its rest (offset plus half the dead band). The static-error budget of architecture section 4 gives
the larger of the two 2.2 ps, and 0.5 ps and 0.3 ps to the receivers' residual and the filter. The next table sets the
nominal loop's figure beside those terms over seeds 1 to 20 (loop and stdc benches on the circuits of 4848a53,
schematic; the fine step is the loop fit's).

| Corner | Nominal loop, judged leaf | Detector rest | Offset plus half a fine step | Detector share | Share plus 0.8 ps | Limit |
|---|---|---|---|---|---|---|
| tt_0p70V_25C | 1.35 ps | 1.65 ps | 1.44 + 0.95 = **2.39 ps** | **2.39 ps** | **3.19 ps** | 3.0 ps |
| ss_0p665V_125C | 0.81 ps | **2.41 ps** | 2.14 + 0.87 = **3.01 ps** | **3.01 ps** | **3.81 ps** | 3.0 ps |
| ff_0p735V_m40C | 0.36 ps | 1.06 ps | 0.98 + 0.92 = 1.90 ps | 1.90 ps | 2.70 ps | 3.0 ps |

At tt and ss the offset plus half a fine step exceeds the 2.2 ps share, and at ss the rest does too, because the
interchanged offset itself (1.44 and 2.14 ps, pending as stdc_offset) is the uncancelled mismatch ahead of the swap
that the front of architecture section 1.1 is to remove. A mismatched chip's static error is therefore not shown
within 3.0 ps at tt and ss, although every nominal loop meets it. On the circuits of d9a24fe the tt column read
2.94 ps, under the limit, and most of the change is the new receiver draws of section 3.4.

At every corner the whole-transistor run's leaf at its last code and the settling run's settled mean agree within one
fine step (1.31, 0.37 and 0.87 ps apart, against 1.90, 1.75 and 1.85 ps), which the bench checks. The adc bridge that
feeds a stand-in fires at ngspice's first time point past its threshold, and at the settling run's 2 ps step that wait
was a fixed 1.99 ps at tt (sign-off run of da272a4) and 0.10 ps at ss (single-corner run of 25c8886), which put the
stand-in line 0.60 ps slow and 1.30 ps fast in those runs. The stand-ins' rising edges now come through a pick of the
line input that rises along a steep curve, so that ngspice steps finely across it; the bench measures its wait at the
run's step and tolerances (0.13 ps, every corner) and takes it out of the tables. The falling edges keep the plain
bridge, and the detector reads only rising edges.

The Icarus shim of d_cosim reports every analog time point that ngspice rejects after the logic has run to it
("time reversal in Icarus Shim VPI"). The logic keeps its time and the run goes on, so an input edge after such a
point reaches the logic up to the step back late. The runs keep steps back of up to 1 ps as a note with their count
and size and are void on a longer one, and the arbiter comparison shows that no decision was lost. The front fit and
the settling run use trtol=1 and reltol=1e-4. With the default tolerances the front fit lost its time step at ff on
the code flops' load toggle, and the ff settling run's window bridge stopped following the divider stand-in 109 ns
in, which the stand-in divider check caught (failure notes, section 10).

The plot shows the tt settling run of the loop bench on the circuits of 4848a53 (schematic, with the line, divider and code flops as
stand-ins). The coarse search returns from coarse 5 to code 0 one step a load, walks up to the change at coarse 12,
steps back and fine-searches, and lock is declared at coarse 11, fine 7. The plot is read from its recorded
waveforms by `doc/plots.py`. The tuning curves of section 3.3 are drawn by the same script from the line bench runs
of the sign-off run of d9a24fe at the three corners.

![Settling run at the typical corner](doc/lock.png)

### 3.3 Line

The line bench steps through every adjacent coarse and fine code, the carries and the band change at code 0 in the
band that the band rule selects, on transistors loaded by the tree. Its coarse run walks up and down through every
tap from code 0, and its fine run up and down through every fine code at coarse 7 with a carry and its return. Each
run starts at its first code with the code flops and every select latch set by initial condition to what a walk of
one step a load leaves there. Loads come 3.2 line clocks apart, and each code reaches the flops 1.1 clocks after its
load toggle, after the previous code's gate pulse has ended (at most 3.5 clocks after its toggle) and before its own
begins (at least 2 clocks after its toggle). A code run fails unless the flops held every loaded code once and in
order. The band rule of section 2.1 keeps the lightest band whose half period spans at most 78 fine positions, a
mean coarse step of at least 19.23 ps at 4 GHz, and the ladder keeps the kept band and the band below it at least 5 %
from that boundary. The table gives the mean coarse step of each band and its distance from the boundary.

| Corner | Band 0 | Band 1 | Band 2 | Band 3 | Band kept | Coarse step range in the kept band | Fine range |
|---|---|---|---|---|---|---|---|
| tt_0p70V_25C | 14.83 (-22.9 %) | 20.86 (+8.4 %) | 22.67 (+17.9 %) | 31.49 (+63.7 %) | 1 | 20.31 to 21.91 | 28.54 |
| ss_0p665V_125C | 21.02 (+9.3 %) | 30.51 (+58.7 %) | 33.09 (+72.0 %) | 45.90 (+138.7 %) | 0 | 20.01 to 21.71 | 26.19 |
| ff_0p735V_m40C | 10.64 (-44.7 %) | 14.44 (-24.9 %) | 15.57 (-19.0 %) | 20.94 (+8.9 %) | 3 | 20.44 to 21.96 | 27.69 |

All figures are in ps, from the line bench runs of the sign-off run of d9a24fe (schematic, nominal devices). The band
capacitors of the coarse cell (2.7 and 4.6 fF, 4-fin switches) put the kept band 8.4 to 9.3 % over the boundary at
every corner and the band below it at least 19 % under it. The ladder is no longer 1.34x a band, because band 2
lies only 1.08x over band 1 at tt and ff; an even ladder would need a much larger band-2 capacitor and would keep
band 2 at ff. The loop bench's own probes keep the same band at each corner (section 3.2).

Each pair of tap-mux inputs has a stage of two inverters, each with a transmission gate to the stage output, and
two latches. The shadow latch is shut while the pair's window stands (both inputs low at levels 0 and 2, both high
at levels 1 and 3, whose inputs are inverted taps) and the stage output has reached its rail, and it takes the code
from the code flops at any other time. The select latch writes the shadow's value through full transmission gates
once the window stands and the stage output has settled, and only while the shadow differs from the select, so the
writers stay still at a held code. Its timing comes from the pair's own inputs and output through gates of 2 fins or
more. A branch that is switched off is cut from the stage output, so a stage's delay does not depend on its other
input, and the coarse steps of the kept band span 20.0 to 22.0 ps at every corner. While en is low both latches are
open and follow the code flops. The code flops' clock is taken three stages after the mux output's falling edge.

The line bench judges the latched select move of every coarse change at the pair on its path against the pair's
inputs and against the stage output, which must have settled within 10 % of the supply of its rail before the move
starts and stay there until it ends. It prints, for every change, where the code arrived relative to the pair's
window. On the line bench runs of the sign-off run of d9a24fe the codes arrive 145 to 187 ps after their window opened at tt (0 of the 32 coarse
changes inside an open window), 99 to 138 ps at ff (4 inside, in the last few ps of the window) and anywhere from 1
to 250 ps at ss (10 inside). At ss a code that arrives near the window's start reaches the write enable through the
shadow and the compare about 27 to 38 ps after the stage output settled, so those writes end up to 17.1 ps after the
window shut, and select_edges stays in `signoff/pending` (failure notes, section 12.1). The select margin is +10.8 ps
at tt and +6.7 ps at ff. A latch that shuts each pair's shadow a coarse step before its window, and a faster clock
gate for the code flops, were not kept. On the second the line bench at ss (`signoff sim`, schematic, nominal devices
and wires) read -15.1 ps; on the first it stopped, because its selects wait a period, and a scratch reading of the
same runs with later clean edges gave -37.8 ps. At ss the stage output settles about 43 ps into a window of about 107
ps (later for a down change), and the sense, the enable and the 27.5 to 30 ps move after it fill the rest even when
the code is already waiting. The bench also judges each coarse change against the unchanged cycles beside it at the
leaf: a down change's low phase is the neighbouring low phase less that change's coarse step, an up change's the
neighbouring low phase plus its step, and every other phase stays with its neighbours, each within 3 ps. The worst is
1.66, 2.71 and 1.38 ps at tt, ss and ff. The narrowest pulse is judged at clk_out as well as at the leaf, and any
excursion of more than 10 % of the supply inside a phase fails its row.

The line bench was run once at ss_0p665V_125C with the local wire load doubled (`signoff sim ... line --corner
ss_0p665V_125C -D wire=0.30f` on d9a24fe). The table gives its figures beside the nominal ones.

| Figure | ss, nominal wires | ss, doubled wires | Limit |
|---|---|---|---|
| Select margin | -17.1 ps | **-121.3 ps** | >= 0 ps |
| Narrowest pulse | 41.02 % | **30.98 %** | >= 35 % |
| Largest fine step | 1.76 ps | 1.98 ps | <= 2.0 ps |
| Largest over mean fine step | 1.009 | 1.010 | <= 1.03 |
| Fine range over the largest coarse step | 1.206 | 1.275 | >= 1.2 |
| Leaf phases at a coarse change | 2.71 ps | **46.9 ps** | <= 3.0 ps |
| Line range | 343.9 ps | 363.7 ps | >= 280 ps |
| Band 0 step | 21.02 ps | 22.13 ps | |

With doubled wires every code arrives 2 to 38 ps into an open window, and its select is written after the window
shut, which also cuts the narrowest pulse. This stands in `signoff/pending` (line_wire2x_ss).

A latch whose pair's taps lie seven steps apart has almost no window when seven steps come near half a period, so a
latch cannot be trusted to load while the line runs. The line therefore has a defined power-up state. Its input
passes a glitch-free gate on en (`ce_line_gate`, a latch on en that is transparent while the clock is low, a NAND and
a driver), so the line stands low while en is low. Every tap is then low, every select latch is open and follows the
code flops, and rst_n clears the code flops and their load synchroniser to the logic's reset codes (band 0, coarse
0, fine 0). The gate's clock input carries the same fins as the first coarse cell and tap 0 did, so the clock
buffer's load is unchanged, and the divider keeps the ungated clock. The feedback's dummy load has its own gate.

The line bench's power-up run starts every select latch at its wrong select and the code flops at all ones (by
initial condition), with en low. rst_n is released, en rises, one load moves the code to coarse 1, and en then drops
for three periods and rises again. Every pulse and select edge from en's rise counts in the min_pulse and
select_edges rows, and the run fails if a latch is wrong when en rises, if a code flop is clocked before the first
load, or if the first edges after en's rise or its return lie more than half a band-0 step from their code's delay.
The table gives its figures (line bench power-up run, schematic, nominal devices, line bench of the sign-off run of d9a24fe).
The select margin counts every select edge from en's rise, and at ss its worst edge is written 4.8 ps after its
window shut, as in the code runs.

| Corner | Narrowest pulse | Select margin | First edges off | Edges after en's return off | CPU |
|---|---|---|---|---|---|
| tt_0p70V_25C | 49.38 % | 23.4 ps | 0.07 ps | 0.26 ps | 164 s |
| ss_0p665V_125C | 49.04 % | -4.8 ps | 1.04 ps | 0.80 ps | 164 s |
| ff_0p735V_m40C | 49.53 % | 17.0 ps | 0.12 ps | 0.06 ps | 170 s |

The line bench's strapped-start run takes the logic's own loads from an Icarus run of `ce_logic` with CTRL_RESET at
ENABLE | HOLD, the kept band, coarse 6 and fine 6 (two Gray bits from code 0). rst_n and en follow the power-up run,
the loads come one every 3.2 line clocks in the logic's order, and every code held from en's rise is judged against
the line's own delay at that code from the code runs, to half a band-0 step. The table gives its figures (line
bench, schematic, nominal devices, sign-off run of 4155acf, which read the same in that of f4be68c). At ss
the worst code is the reset codes' first edge, and every code of the walk lies within 0.16 ps.

| Corner | Strap | Loads | Worst departure | Limit | CPU |
|---|---|---|---|---|---|
| tt_0p70V_25C | band 1, coarse 6, fine 6 | 10 | 0.13 ps | 7.41 ps | 687 s |
| ss_0p665V_125C | band 0, coarse 6, fine 6 | 9 | 0.99 ps | 10.51 ps | 625 s |
| ff_0p735V_m40C | band 3, coarse 6, fine 6 | 10 | 0.04 ps | 5.32 ps | 718 s |

The fine line's units hang their band capacitors on the line nodes, each behind one n-type switch that is on only
while both the unit's bit and the band bit are set, so no capacitor sits behind a unit's transmission gate. The
largest fine step is 1.95, 1.76 and 1.90 ps at tt, ss and ff, and 1.022, 1.009 and 1.028 times the mean. With
doubled wires k_f rises about 7 % at ss, because every unit carries its own wires (failure notes, section 12.2).

The line bench drives line_in through a leaf's edge, the receiver and the clock buffer, because the receiver's
pick-off stage is skewed for the phase detector and the clock buffer is skewed back.

![Tuning curves of the line](doc/tuning.png)

### 3.4 Phase detector

The stdc bench drives the receivers with a leaf's edge, win and swap from bench drivers, and brackets each arbiter's
threshold in both orientations over seeds 1 to 20. Each seed's runs bisect the 8th and 9th of its 16 thresholds,
which bound the dead band (the interval where E = 0), until both edges are bracketed within 0.3 ps, with at most 9
pair runs and 2 more while the offset's bracket straddles 1.0 ps. An arbiter that contradicts itself over no more
than that tolerance, as a noiseless arbiter near its threshold can by its previous decision, has its bracket closed
there and the bench prints it. A wider contradiction fails the bench. The worst-rest seed then runs again with the
feedback source at 48 and 52 % duty, each until one arbiter's two thresholds are bracketed within 0.08 ps, and the
offset's shift per percent of duty is judged at the far end of its bracket. Every pair run also times the edge
gate's open signal, which must stand at 90 % of the supply before every edge that the gate passes. The table gives
the bench's figures on the circuits of 4848a53 (`signoff sim` at each corner, schematic).

| Corner | Interchanged offset | Widest dead band | Rest | sigma_T | Open margin | Duty shift | Ambiguous point | Detector power | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt_0p70V_25C | 1.44 ps (seed 20) | 2.14 ps | 1.65 ps (seed 10) | 2.71 ps | 53.4 ps | 0.019 ps/% | 126.5 ps | 94.0 uW | 765 s |
| ss_0p665V_125C | 2.14 ps (seed 20) | 3.25 ps | 2.41 ps (seed 20) | 4.02 ps | 32.4 ps | 0.038 ps/% | 126.5 ps | 88.4 uW | 750 s |
| ff_0p735V_m40C | 0.98 ps (seed 20) | 1.65 ps | 1.06 ps (seed 20) | 1.34 ps | 72.6 ps | 0.019 ps/% | 126.5 ps | 105.1 uW | 717 s |

Every figure over the seeds is judged at the far end of its bracket: the offset of a seed is its centre's magnitude
plus its half-width, the dead band runs from the lower edge's low end to the upper edge's high end, and a seed's rest
is the larger magnitude of those two ends. The rest is where a mismatched loop can park without an update, so the
own row detector_rest holds it to 2.2 ps, the detector's share of the static-error budget (section 3.2). sigma_T is
the spread of the arbiters' own thresholds under mismatch, not a noise figure. The one-orientation offset is
reported only from seeds whose 16 thresholds are all bracketed from both sides. The search brackets only those near
the dead band, so no seed qualifies and that stretch row is not measured. The model bench's ramp fits each
orientation's centre of its own 3 seeds (section 3.5).

Behind the swap every timed device that serves one side is strong, because its side-to-side mismatch splits the two
orientations' thresholds and opens the dead band. The interchange's output buffer has four stages, its first 8n/4p
on the pass gates and the three behind it 8n/8p. The edge gate's NAND has a 12-fin timed device over an 8-fin stack,
its g drivers have 16 p-fins, and a {10f*kcap} capacitor on each g sets the edge rate that gives sigma_T. The two
extra stages delay c by about 12 ps at ss, and the edge gate's retime replica is two stages shorter, so the retime
clock keeps its place against the reference edge while the passed edge comes later. With the open flop sized for
speed, open reaches 90 % of the supply 32.4 ps before the passed edge at ss, and the c-to-g delay no longer follows
the feedback's duty cycle. On the circuits of d9a24fe the same measures read -3.04 ps and 0.64 ps per percent at ss
(failure notes, section 13).

The receivers and the interchange's pass gates sit ahead of the swap, so their mismatch is not cancelled, and it sets
the interchanged offset. Three receivers have been tried (4-fin and 8-fin even pick-offs, then the 11n/5p pick-off
with a 20n/24p drive stage and 8-fin pass gates), and the row is met at ff and missed at tt and ss. The rest row has
had three attempts, the last the interchange's strong output stages, and at ss it is now set by one seed's offset
(-2.01 ps plus 0.40 ps of half dead band). The front that cancels the receivers' share, with the switch on the pins,
waits until the rest of the specification is built (architecture, section 1.1).

### 3.5 Model

The model bench measures the line's tap and fine delays, the detector from 3 mismatch seeds and the divider's delays
at its corner, fits the phase-domain model and runs it. No parameter is typed in. The fine line is measured in the
band that the band rule keeps, and the bands below it, which band search walks and fine-searches, take its fine
delays scaled by their coarse steps. The table gives the fitted parameters and the sweep of 64 initial phases (model
bench on the circuits of 4848a53, `signoff sim` at each corner).

| Parameter | tt_0p70V_25C | ss_0p665V_125C | ff_0p735V_m40C |
|---|---|---|---|
| Coarse steps of bands 0 to 3 (ps) | 14.83, 20.88, 22.69, 31.60 | 21.02, 30.57, 33.29, 47.83 | 10.64, 14.44, 15.58, 20.99 |
| Band kept, starts keeping it | 1, 64 of 64 | 0, 64 of 64 | 3, 64 of 64 |
| Half periods measured (fine positions) | 70 to 73 | 70 to 73 | 70 to 73 |
| Starts with the first alignment between code 0 and code 1, all locked in the first period | 4 | 5 | 4 |
| sigma_T, 3 seeds (ps) | 2.09 | 3.81 | 1.14 |
| Split carried, largest of 3 seeds (ps) | -2.67 (1.28 sigma_T) | -4.25 (1.12 sigma_T) | -1.33 (1.16 sigma_T) |
| Flat centre (E = 0) | 0.58 ps wide | 1.19 ps wide | 0.41 ps wide |
| clk_free, clk_logic after the reference (ps) | 39.6, 66.2 | 54.1, 91.5 | 29.3, 48.7 |
| Loop gain per update, at the largest half period kept | 0.056 | 0.029 | 0.104 |
| 20 ps step settled within 3 ps of the loop's rest (us) | 0.138 | 0.138 | 0.138 |
| CPU | 752 s | 740 s | 777 s |

The detector keeps the erf transfer of the stochastic TDC, with sigma_T as the spread around each threshold, and
adds the split between the two orientations that its own seeds measure. Orientation 0's thresholds sit half the
split above the interchanged centre and orientation 1's half the split below it. The model carries the largest split
of its 3 seeds, with its sign, because a chip parks only where its own split beats sigma_T. A split larger than about
2.6 sigma_T opens a flat centre in which E = 0, and a loop without dither parks there. The loop gain per update is
taken from the detector's slope at its rest point, which the split lowers by exp(-split² / 8 sigma_T²) against a
single erf.

The delay ramp of the 3 seeds spans 11.2 ps each side of zero in 23 points, 1.02 ps apart, so that every seed's
centre in each orientation lies inside it by more than sigma_T (the model bench's own centres reach 3.17 ps at ss on
the circuits of 4848a53) and the point spacing stays under sigma_T at ff. A fitted centre at or beyond the ramp's ends fails the fit. The model's
sigma_T comes from 3 seeds and a pooled erf fit, the stdc bench's from 20 seeds and per-arbiter brackets, so the two
differ.

At ff the loop gain is 0.104 per update, over the 0.08 of the budget (architecture, section 4), and the bandwidth
4.96 MHz, within the row's 5 MHz by 0.04 MHz. The stronger interchange outputs cut the split that the model carries
at ff from 2.91 to 1.33 ps, and the detector's slope at its rest point rose with it, while the logic sets its gain
from the half period alone (loop_gain_ff in `signoff/pending`). On the circuits of d9a24fe the gain was 0.056 at ff
and 0.040 at tt (model bench of its sign-off run). The model bench's CPU is above its 10-minute budget at every corner, because the finer
ramp has 23 points where 13 stood before (model_cpu in `signoff/pending`).

### 3.6 Logic

The logic synthesises with Yosys. The logic bench closes the loops of `ce_logic` around the model's plant, with line
steps and sigma_T swept over the range that the band rule admits, and checks every load against the one-step rule
(at most one coarse step of fine positions, one coarse code and one Gray bit). The table gives its 20 cases from the
logic bench of the sign-off run of a5ffacb.

| Case | Result |
|---|---|
| Cold lock, 7 line and detector cases (kept steps 19.97 to 25.50 ps, sigma_T 2 to 4 ps, k_f 1.2 to 1.36) | locked in 495 to 995 ns, the band kept one that the line allows |
| Band 0 at 19.90 ps, 75 positions, just inside the boundary | band 0 kept with HALF_PERIOD 75, locked at 515 ns |
| Band 0 at 18.6 ps, just outside the boundary | band 1 kept with HALF_PERIOD 60, locked at 685 ns |
| Bands 0 and 1 with one sign change each, band 2 qualifies | band 2 kept with HALF_PERIOD 70, locked at 985 ns |
| Eight start codes reached with HOLD, then a forced return and walk | every start in its first period; the start 10 ps above code 0 locked at coarse 0 |
| 20 ps step in lock, both signs | last detection outside 3.1 ps at 121 ns, against 140 ns |
| Drift of 45 ps at 10 ps/us each way | one carry each way, windowed error at most 1.41 ps |
| 1 us reference loss, saturated decisions in the two discarded pairs | codes held, filter fraction unchanged, relock 164 ns after the reference returns |
| Reference that never arrives, then arrives | REF_LOST and CAUSE 3, then lock 755 ns after its arrival |
| Steps too short for any band | CAL_FAIL with CAUSE 1 on the first read of ERROR |
| Heaviest band with one sign change | CAL_FAIL with CAUSE 2 on the first read of ERROR |
| SEARCH = 0 with a stuck detector | walk to code 15, CAL_FAIL with CAUSE 2 on the first read of ERROR |
| Disable while locked | parked at coarse 1, fine 0 after 5 loads, locked again 575 ns after enabling |
| Bus clock 10 ppm off with 20 ps of edge jitter, LIMIT 3 | no false REF_LOST in 8 us |

A gear comparison drives one E sequence (saturated runs of both signs, dither, carries, a lock and a restart) through
`ce_filter` in Icarus and the model's filter, and every pair's step, fraction and gear state agree at half periods of
28, 60, 72 and 78 positions. The planted encoder fault (`tests/faults/encoder_no_negate.patch`) fails the bench.

The Icarus testbenches of `make test` judge every load from rst_n on against the code flops' reset codes. With
CTRL_RESET at ENABLE | HOLD, band 0, coarse 6 and fine 6 or fine 8, the codes leave reset at band 0, coarse 0, fine
0, reach the strap in 8 loads within 10 pairs of en's rise with no load outside the one-step rule, and track from
there. A strap of ENABLE alone at band 2 changes the band at code 0 and then walks up in band 2.

### 3.7 Divider and power

The div bench stops the reference for 1 us low and then 1 us high, and judges the count, the gated pulses and the
power-up. The table gives its figures.

| Corner | Restart | clk_free | clk_logic | win rise, fall | Narrowest gated pulse | Power |
|---|---|---|---|---|---|---|
| tt_0p70V_25C | 1 | 40.8 ps | 68.6 ps | 59.4, 72.0 ps | 261.4 ps | 15.7 uW |
| ss_0p665V_125C | 1 | 56.3 ps | 93.0 ps | 82.6, 101.1 ps | 268.7 ps | 13.8 uW |
| ff_0p735V_m40C | 1 | 30.4 ps | 50.7 ps | 43.2, 51.3 ps | 258.1 ps | 18.3 uW |

The power row at tt totals 965.2 uW at the lock codes of band 1, coarse 8, fine 7 (power bench on the circuits of
4848a53, `signoff sim` at tt). The detector's four-stage interchange outputs and fast open flops add about 47 uW to
the 918.0 uW of d9a24fe (power bench of its sign-off run), and the detector takes 94.0 uW of its 100 uW budget (stdc
bench). The two-latch tap mux and the code flops' earlier clock add about 165 uW and the fine
line's band switch controls and the coarse cell's band capacitors about 41 uW (scratch supply decks), so the tap
mux is over its 80 uW budget (mux_power in `signoff/pending`). Before them the row totalled 712.4 uW (power bench of the sign-off run of
a5ffacb), 9.0 uW more than the 703.4 uW of the sign-off run of 779519a at the same codes. The circuits of the two
runs differ only in band 1's capacitors, 11 % larger in the coarse cell and the fine units (section 3.3). The 703.4
uW stood 35.9 uW above the sign-off run of f6afd23: the edge gate's and the interchange's strong devices added 12.3
uW (stdc bench, 37.3 to 49.6 uW), and the two line gates and the code flops' reset devices the rest. The power bench starts
the code flops and select latches at the lock codes by initial condition, averages two settled cycles and fails
unless their halves agree within 0.1 %; the 702.1 uW of the sign-off run of e0a060d read a last cycle without its
reference edge (failure notes, section 10). Receivers and clock buffers take 73.5 uW against their 50 uW budget,
because of the wide drive stages and pass gates that the offset asks for (stdc bench on the circuits of 4848a53).

### 3.8 CPU time

The table gives the ngspice CPU time of each bench at each corner. Each run's CPU time is read from that process's
own resource usage. The line, loop and div figures come from the sign-off run of d9a24fe, in which all bench runs
start at once on 8 cores and every bench but the loop and the logic runs at a lower priority. That run shared the
machine with other simulations for most of its length, at a load of up to 40 on 8 cores, so its figures read 15 to 35
% above those of earlier runs of the same circuits with the machine to themselves (line bench 2270, 2293 and 2444 s,
loop bench 57, 50 and 64 minutes, in the sign-off run of a commit that did not land). The stdc, model and power
figures come from `signoff sim` runs on the circuits of 4848a53, at a load of about 10. The strapped-start run was
added to the line bench after that run, and its figures come from the sign-off run of 4155acf, in which the whole
line bench read 4773, 4649 and 5038 s with every bench running at once on a machine on which every other bench also
took about twice its CPU time of the runs above (model 1605 to 1672 s, stdc 1727 to 1838 s, div 426 to 481 s).

| Bench | tt_0p70V_25C | ss_0p665V_125C | ff_0p735V_m40C | Budget a corner |
|---|---|---|---|---|
| line, power-up run included | **2668 s** | **2654 s** | **2826 s** | 1200 s, and 240 s for the power-up run |
| line, power-up run alone | 217 s | 217 s | 230 s | 240 s |
| line, strapped-start run alone | 687 s | 625 s | 718 s | |
| stdc | 765 s | 750 s | 717 s | 1500 s |
| loop: fits and start probe, settling, whole-transistor | 1269, 1666, 947 s | 1258, 1277, 921 s | 1639, 1608, 1216 s | |
| loop in all | **3882 s** | 3456 s | **4463 s** | 3600 s |
| model | **752 s** | **740 s** | **777 s** | 600 s |
| div | 255 s | 239 s | 272 s | 360 s |
| power | 386 s | | | 420 s |
| logic | 20 s of simulator CPU, no corner | | | 180 s |

The levers of architecture section 5 and their measured savings are these, each with the runs that measured it.

| Lever | Bench | Measured saving | Runs |
|---|---|---|---|
| Each line fit window sized from its band's probe | loop | the two fit halves 233 s to 170 s at tt | single-corner runs of the work that became 56f01e3 |
| en's count and synchroniser deposited, whole-transistor run | loop | en at 2.16 ns against 6.46 ns, the run 784 s to 654 s at tt | single-corner runs of the same work |
| The same in the settling run | loop | en at about 2.4 ns against 20.5 ns, about 18 ns of the run's 320 ns | single-corner runs of the same work |
| Default tolerances in the settling run | loop | 1578 s to 1350 s at tt, not kept: at ff the window bridge stopped following the divider stand-in 109 ns in | hand rerun of the tt settling deck; ff run of 56f01e3 |
| The divider started in a legal state by initial condition | loop | none: the supply ramp overwrites its dynamic nodes, and en already rises at its first whole count | hand rerun of the tt whole-transistor deck |
| Code flops and select latches started by initial condition, two settled cycles averaged | power | 483 s to 238 to 286 s at tt | single-corner runs of the work that became d2f1981 |
| Code runs started at their first code by initial condition | line | 1680 s to 1491 s at tt | sign-off run of 6a2cec3 and a single-corner run beside it |
| Loads 3.2 line clocks apart, each code between two gate pulses | line | 1491 s to 1177 s at tt (1192 s at ss, 1280 s at ff) | single-corner runs at the three corners side by side |

With both levers the line bench ended 27 to 28 % below the sign-off run of 6a2cec3 (1680, 1659 and 1781 s). The
two-latch tap mux and the fine line's band switch controls have since nearly doubled the devices of its code runs,
so it is above its budget at every corner (line_cpu). The loop bench's whole-transistor run now simulates the
two-latch tap mux, which takes it over its 60 minutes at ff, and the step run is still to come beside it
(loop_cpu).

The sign-off run of 4155acf (`.ci/run` on a clean clone with an empty HOME, `nproc` 8) ended in SIGNOFF OPEN after
119.5 minutes (7169 s), within CI's 120-minute limit but over the 80-minute target of architecture section 5. Every
bench's CPU time in it was about twice that of the earlier runs, the unchanged ones too, and the loop bench at ff,
the longest chain, ended last. A hand rerun of one loop deck shared the machine for its first 15 minutes. The
sign-off run of d9a24fe (`.ci/run` on a clean clone with an empty HOME) ended in SIGNOFF OPEN after 122 minutes (7314
s) on the shared machine, which is not a measure of CI's wall time. Earlier runs of the same circuits with the
machine to themselves took 59.5 and 76.4 minutes, in the sign-off runs of two commits that did not land. The whole
`.ci/run` took 46.4 minutes (2784 s) on 8 cores (`nproc` 8) on commit a5ffacb, with nothing else running on the
machine, against the 80-minute target of architecture section 5 and the 90 minutes that CI may take with the flow and
the faults. Build and tests took the first minute. The loop bench at ff, the longest chain, ended last, 45 minutes
after the run started, and the tt loop bench 18 s before it. On the scale of the sign-off run of f6afd23 the run
would take about 81 minutes. The earlier sign-off runs of 779519a (50.1 minutes), 0d42c17 (43.1 minutes) and dea34ec
(46.9 minutes) differ from each other only in the datasheet, so their spread, 10 to 16 % in every bench's CPU, is the
machine's. The sign-off run of c0a1d7e took 52.6 minutes (3157 s) with the same figures as that of a5ffacb, its div
bench at 229 s at tt, the line bench at 1340, 1342 and 1437 s, the model bench at 658, 650 and 667 s and the loop
bench at ff, again the last to end, 52 minutes after the run started. The power bench is within its budget; the line
bench (line_cpu) and the model bench (model_cpu) are above theirs. The specification aims CI at 30 minutes. That aim
is not met, because the two-run loop at three corners alone needs about 135 CPU minutes of BSIM-CMG transient on this
machine, with its longest chain at 45 minutes of wall time.

## 4. Open items

`signoff/pending` lists every row and part that is not met or not built, with its best figure and reason. The binding
rows still open are the interchanged STDC offset at tt and ss, the model agreement after a 20 ps step and the flow
rows. The own rows select_edges and detector_rest are missed at ss, and the line bench at ss with doubled wires
misses select_edges, min_pulse and change_phases. Beside them stand the CPU budgets of the line, loop and model
benches, CI's 30-minute aim, sigma_T at ff and ss, the loop gain at ff, the receivers' and the tap mux's power, the
one-orientation offset that no seed brackets, the stand-ins' own d_cosim instance, the leaf skew of the tree, the
model's clock path, and the parts not built yet: the loop bench's step run, the model's noise sources and jitter
estimate, the doubled-wire rerun, the crossings and three of the four planted faults.

## 5. Design rules

Every device carries source and drain junctions from one rule, because the kit's models simulate no junction
capacitance without them. Each fin owns one fin pitch (27 nm, FIN.S.1) by one gate spacing (34 nm, GATE.S.2) of
diffusion, from the ASAP7 PDK Design Rule Manual, release 1p7, sections 3.3 and 3.4. A device of n fins therefore gets
asej = adej = n x 918 nm² and psej = pdej = n x 122 nm. Diffusion shared with a neighbour is not credited.
`circuits/ce_junction.sp` holds the two values, and signoff's header includes it in every deck.

The area treats the fins of a device as one strip, but the perimeter treats each fin as an island of its own. A
merged strip of n fins would have a perimeter of 2 x (n x 27 + 34) nm, so the rule's perimeter is the same for one
fin and larger for more, as the table below shows. The perimeter term carries about 99 % of the junction
capacitance, so the rule errs towards slow edges and high power, and it is kept for that reason.

| Fins | Rule's perimeter | Merged strip's perimeter | Ratio |
|---|---|---|---|
| 1 | 122 nm | 122 nm | 1.00 |
| 2 | 244 nm | 176 nm | 1.39 |
| 8 | 976 nm | 500 nm | 1.95 |
| 20 | 2440 nm | 1148 nm | 2.13 |

Every local net carries 0.15 fF of wire, every ideal capacitor scales with kcap and every ideal resistor with kres.
Mismatch runs put delvtrand on every device, with a sigma of 20 mV x sqrt(2 / nfin), at fixed seeds 1 to 20.

The reference must reach its receiver with the edge of a tree leaf, because the receivers sit ahead of the interchange
and their delay depends on the input edge. The benches drive the reference pin through a copy of the tree replica
(loop bench) or through a tree unit and a leaf from a 15 ps source edge (stdc bench). The 20 to 80 % edge at the
receiver input is then 16.1 ps at tt_0p70V_25C, 26.2 ps at ss_0p665V_125C and 10.6 ps at ff_0p735V_m40C (stdc bench of
the sign-off run of 779519a, schematic).

## 6. Tools and set-up

The project needs `signoff`, the sign-off command installed on this machine, which judges every row of
`signoff/chosenedge.toml` against the specification's limits. Only a last line of `SIGNOFF PASS` is signed off. The
design ends in `SIGNOFF OPEN` today, with the open items listed in `signoff/pending`. It also needs ngspice 45 with
OSDI and its Icarus co-simulation library, Icarus Verilog, Yosys and Python 3. `make` installs NumPy, SciPy,
Matplotlib, pytest and cocotb into `build/venv`.

Two commands do all the set-up on a fresh machine. The first runs the closed loop at the typical corner and prints
its results, the second runs the tests.

```
make loop
make test
```

The table below lists the other targets.

| Target | What it does |
|---|---|
| `make` | Python environment, the logic compiled with Icarus and synthesised with Yosys |
| `make line`, `stdc`, `div`, `power`, `model`, `logic` | One bench at the typical corner |
| `make loop-behavioural` | The closed loop with every block as a behavioural stand-in |
| `make signoff` | `signoff run signoff/chosenedge.toml`, every bench at every corner |
| `make wire2x` | The same with local wire loads doubled, the layout stand-in |

## 7. Repository

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit a block, with `ce_dll.sp` as the analog top and `ce_junction.sp` as the junction rule |
| `rtl/` | The loop logic (`ce_logic` and its modules) |
| `loopmodel/` | The phase-domain model: plant, logic, chip with its register map, analysis |
| `benches/` | Command benches run by `signoff`, and behavioural Verilog stand-ins in `benches/models/` |
| `chosenedge/` | Deck building and measurements used by the benches |
| `tests/` | Tests of every measurement, the logic's Icarus testbenches, the cocotb logic bench (`tests/logic/`), its cases (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review table, design failures and the plot script |
