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
is part of a tree leaf's load. The reference's clock buffer feeds the coarse line and the divide-by-8, and the
feedback's clock buffer drives an identical dummy load. The feedback is an ordinary leaf of one branch of the tree
replica, and the static phase error is judged at an ordinary leaf of another branch, which carries an identical
pick-off stage.

```
 ref ── rx ─┬─ clkbuf ─┬─► coarse line ─► tap mux ─► fine line ─► out buffer ─► tree replica ─┬─ leaf (judged)
            │          │   band[1:0]      coarse      fine[3:0]                              │
            │          │        ▲            ▲            ▲                                  │
            │          │        └──── code-retiming flops ◄── codes, load ── logic ◄── bus   │
            │          │                                                  ▲     ▲            │
            │          └─► TSPC ÷8 ─► clk_free, clk_logic, win (gated by en)┘     │ arb[7:0]  │
            │                                                                     │           │
            └─► interchange (swap) ─► edge gate (win) ─► 8 arbiters ─────────────┘           │
                     ▲                                                                        │
 fb ◄───────── rx ───┴─ clkbuf (dummy load) ◄──────────────────────────────── out (feedback) ─┘
```

## 2. Operation

### 2.1 Calibration and lock

Every load moves the line by at most one coarse step (|12 x coarse change + fine change| <= 12), and the band changes
only at coarse and fine code 0. Band search starts in the lightest band and walks the coarse code up from 0, two
pairs a code, until E has changed sign twice. The code distance n between the two changes is the half period in
coarse steps. The lightest band with n at most 6 is kept. A walk with fewer than two changes rejects its band, the
codes walk back to 0 and the next band is tried. When no band qualifies, CAL_FAIL is set with its cause.

The coarse search then returns to code 1 one step a load and walks up to one code below the first change of E from
negative to positive. A binary search over the four fine bits follows, and the loop tracks. Lock is declared after
32 pairs whose positions (12 x coarse + fine) stay within a window of width 2, tracked by their lowest and highest
value.

The first period is the smallest line delay at or above coarse code 1 that aligns the tree end. Code 0 is kept for
drift, so a start whose first alignment lies between code 0 and code 1 locks one period higher. The model's sweep of
initial phases counts such starts and prints them beside `period_misses`.

### 2.2 Tracking

The filter integrates E with a gain of n x 2^-10 fine codes a unit of E, so the loop gain per update stays at or
below 0.08 in every band (0.025 to 0.077 over the corners, model bench). An acquisition gear steps the fine code by one a pair after 4 saturated pairs of one sign. In lock it
acts only after a saturated one-sign run longer than twice one code step's pairs (2 x 1024 / (16 x n)), because plain
dither holds E saturated for about one code step. Fine overflow and underflow move the coarse code by one and
re-centre the fine code by 12 codes. Loss of lock is declared after 256 pairs of one sign or at either end of the code
range. The sequencer then returns to code 1 and searches again.

### 2.3 Loss of reference and enable

A heartbeat toggles every 8 clk_free cycles and is sampled on the 100 MHz bus clock. When it has not toggled for
WATCHDOG.LIMIT bus cycles (at least 3), REF_LOST is set, `en` drops at once, and the codes hold in the retime flops
because no load toggle arrives. When the heartbeat has been back for 2 bus cycles, REF_LOST clears, `en` rises after
8 clean clk_free cycles, the first 2 pairs are discarded, and lock is requalified in 16 pairs with the held codes.
LOCKED in the bus domain is masked by REF_LOST. rst_n is for power-up only. Clearing CTRL.ENABLE walks the codes back
to coarse 1, fine 0 one step a load and parks them.

### 2.4 Ports

The analog top `ce_dll` has the ports below.

| Port | Direction | Function |
|---|---|---|
| ref | in | 4 GHz reference |
| fb | in | feedback from an ordinary tree leaf |
| en | in | divider gate enable from the logic |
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

### 2.5 Registers

The register block holds 32-bit registers at word addresses. Unused bits read 0. Multi-bit status crosses from
clk_logic as a snapshot every 32 logic cycles with a toggle, since a handshake would hang while the reference is
lost.

| Address | Name | Fields (bits) | Access |
|---|---|---|---|
| 0x00 | CTRL | ENABLE (0), HOLD (1), SEARCH (2), BAND (5:4), COARSE (11:8, binary), FINE (15:12), HALF_PERIOD (19:16) | RW |
| 0x04 | STATUS | LOCKED (0), LOL (1), REF_LOST (2), CAL_FAIL (3), CAL_DONE (4), LOL_EVENT (8), REF_LOST_EVENT (9) | RO, events W1C |
| 0x08 | CODES | BAND (1:0), COARSE (7:4, binary), FINE (11:8), MODE (14:12) | RO |
| 0x0C | ERROR | CAUSE (3:0), E (13:8, last pair, signed) | RO |
| 0x10 | CONFIG | HALF_PERIOD (3:0), GAIN (13:8) | RO |
| 0x14 | WATCHDOG | LIMIT (3:0, reset 4, writes below 3 read 3) | RW |

MODE reads 0 in band search, 1 in the coarse walk, 2 in the fine search, 3 in tracking, 4 while the codes walk back,
5 when parked and 6 on a calibration failure. CAUSE reads 1 when no band has n at most 6, 2 when even the heaviest
band's walk shows fewer than two sign changes (a stuck detector or no feedback), and 3 while the reference has never
arrived. With SEARCH = 0 the band and n come from CTRL, and HOLD starts tracking from the CTRL codes.

## 3. Results

Each figure names the bench, the corner and whether it comes from the schematic on transistors, from a behavioural
stand-in or from the model. Limits are the specification's. Unless a figure says otherwise it comes from the sign-off
run of commit 827addd (`signoff run signoff/chosenedge.toml` as `.ci/run` runs it, on a clean clone), which ended
in SIGNOFF FAIL, because the rows lock (at ss and ff) and phase_error (at ff) missed and were not yet in its
pending list (section 3.2). They are listed now. The final commit was not run through a whole sign-off run.

### 3.1 Rows

The table gives every row of the specification at every corner. A figure in bold misses its limit and stands in
`signoff/pending` with its reason.

| Row | Limit | tt_0p70V_25C | ss_0p665V_125C | ff_0p735V_m40C | Bench and run |
|---|---|---|---|---|---|
| Line range | >= 280 ps | 326.3 | 348.5 | 356.3 | line, schematic, band of the band rule (1, 0, 3) |
| Fine range over the largest coarse step | >= 1.2 | **1.188** | **1.153** | **1.191** | line, schematic |
| Largest fine step | <= 2.0 ps at ss | 1.92 | 1.82 | 2.23 (not judged) | line, schematic |
| Narrowest pulse during a code change | >= 35 % | **34.48** | **33.08** | 37.52 | line, schematic, every adjacent code, the carries and the band change |
| Select-edge margin in both taps' low windows (own row) | >= 0 ps | **-98.8** | **-30.5** | **-122.3** | line, schematic |
| Interchanged STDC offset, worst of seeds 1 to 20 | <= 1.0 ps | **1.56** | **1.88** | 0.94 | stdc, schematic, delvtrand mismatch |
| One-orientation STDC offset (stretch) | | 7.79 | 13.79 | 5.38 | stdc, schematic |
| Lock reached and held | 1 | 1 | **0** (count check, section 3.2) | **error** (section 3.2) | loop, settling run and whole-transistor run |
| Static phase error at the judged leaf | <= 3.0 ps | 1.83 | 0.46 | **error** | loop, whole-transistor run |
| Code dither in lock, deterministic (stretch) | <= 3.0 ps | 1.61 | 1.80 | not measured | loop, settling run |
| Divider restart after a 1 us stop, low and high | 1 | 1 | 1 | 1 | div, schematic |
| Power, replica tree excluded | <= 1000 uW at tt | 625.1 | | | power, schematic, lock codes of band 1 (coarse 8, fine 7) |
| Cold lock | <= 2.0 us | 0.841 | 0.521 | 1.091 | model, worst of 64 starts, parameters from the corner's block runs |
| Relock after a 1 us reference loss | <= 0.2 us | 0.179 | 0.177 | 0.182 | model, worst of 8 |
| Starts that locked past the first period | 0 | 0 (5 below code 1) | 0 (6) | 0 (5) | model, 64 initial phases |
| Tracking bandwidth | <= 5 MHz | 2.03 | 1.24 | 3.47 | model, simulated jitter transfer |
| Logic bench failures | 0 | 0 | | | logic, cocotb on Icarus, 17 cases |
| Reset test, unknown outputs | 0 | 0 | | | logic, Icarus |
| Added random jitter (stretch) | <= 0.8 ps at ss | | not built | | model |
| Model against transistors after a 20 ps step | <= 20 % | not built | not built | not built | loop |
| Routed logic slack and violations | >= 0 ns, 0 | not built | | | flow |

The count beside each first-period figure is the number of starts whose first alignment lay below coarse code 1,
which lock one period higher by the definition of section 2.1.

### 3.2 Closed loop

The closed loop runs in the specification's two-run form at every corner. The settling run has the line, the divider
and the code flops as Verilog stand-ins fitted at the corner, and the receivers, clock buffers, interchange, edge gate,
arbiters, output buffer and tree on transistors. The logic runs in d_cosim. The run starts from the band preset with
the codes that place the feedback half a period (within one fine step) from the reference, where the detector's sign
is ambiguous. The coarse search returns to code 1 one step a load and walks up, the fine search follows, and the run
ends once lock has been declared and held for twice one code step's pairs. The whole-transistor run then starts the
whole top, `ce_dll` with the tree, from the settling run's final codes and filter state, and judges the divider's count,
the sign of every filter update and the static error at the judged leaf against the reference pin.

The bench checks that the stand-in line's delay in the run matches the transistor fit within 0.5 ps, that a known
Verilog delay comes back through the bridges within 0.5 ps, and that the logic saw every arbiter decision that the
transistors made. The next table gives the figures of each run.

| Figure | tt_0p70V_25C | ss_0p665V_125C | ff_0p735V_m40C | Run |
|---|---|---|---|---|
| Band and start codes | 1, coarse 7, fine 6 | 0, coarse 2, fine 5 | 3, coarse 9, fine 9 | settling |
| Feedback from the reference at the start | +124.68 ps | +123.52 ps | +124.38 ps (fit) | settling |
| Lock declared | 228.4 ns (52 pairs) | 268.5 ns (62 pairs) | stopped at 46.7 ns | settling |
| Final codes | coarse 1, fine 3 | coarse 8, fine 5 | no figure | settling |
| Stand-in line in the run against the transistor fit | 157.59 against 157.96 ps | 366.30 against 366.54 ps | no figure | settling |
| Arbiter decisions the logic missed | 0 of 112 | 0 of 132 | no figure | settling |
| Settled error at the judged leaf | +1.38 ps | -0.08 ps | no figure | settling |
| Code dither, deterministic | 1.61 ps | 1.80 ps | not measured | settling |
| Divider count of 8 | pass | **win after reference edge 3** | no figure | whole-transistor |
| Filter updates of the right sign | 2 of 2 | 2 of 2 | no figure | whole-transistor |
| Static phase error at the judged leaf | +1.83 ps | +0.46 ps | no figure | whole-transistor |
| CPU: fits, settling, whole-transistor | 1081, 2143, 1200 s | 755, 2290, 1245 s | fits 1406 s, settling stopped after about 2100 s | |

The ff column comes from `signoff sim signoff/chosenedge.toml loop --corner ff_0p735V_m40C` on the final code, because the
sign-off run's loop at ff stopped in its front fit with "timestep too small" on the code flops' load toggle. The bench
now runs that deck once more with trtol=1 and reltol=1e-4, and the front fit passes. The settling run at ff then stops
46.7 ns in, because the Icarus shim of d_cosim reports a time reversal ("XSPICE time is behind vtime", then "time
reversal in Icarus Shim VPI"), so neither run gives a figure at ff.

At ss the whole-transistor run counts ten cycles of 8 and judges both updates right, but its count check places win
after reference edge 3 of its cycle. The check counts reference edges from half a period before each clk_logic rise,
and at ss clk_logic comes 135 ps after its reference pin edge (49 ps to the line input and 86 ps through the
divider, from the bench's own fits), so the launching edge fell outside the count. The check now counts from the
launching edge and passes on that run's recorded waveforms, which is not a sign-off figure. The ss loop has not been
rerun with it.

![Settling run at the typical corner](doc/lock.png)

### 3.3 Line

The line bench steps through every adjacent coarse and fine code, the carries and the band change at code 0 in the
band that the band rule selects, on transistors loaded by the tree. The table gives the coarse step of each band.

| Corner | Band 0 | Band 1 | Band 2 | Band 3 | Band kept | Coarse step range in the kept band | Fine range |
|---|---|---|---|---|---|---|---|
| tt_0p70V_25C | 15.05 | 19.93 | 26.02 | 32.81 | 1 | 18.94 to 21.61 | 25.68 |
| ss_0p665V_125C | 21.39 | 29.07 | 38.57 | 49.18 | 0 | 19.88 to 23.02 | 26.55 |
| ff_0p735V_m40C | 10.76 | 13.85 | 17.59 | 21.76 | 3 | 21.05 to 22.98 | 27.36 |

All figures are in ps. The fine range over the mean coarse step is 1.28, 1.24 and 1.25, inside the 1.2 to 1.36
window, but the tap-mux paths differ by up to 1.6 ps a tap, so the largest step is 5 to 8 % above the mean and the row,
judged against the largest step, is missed. The select edges of the code flops miss both taps' low windows at every
corner, because the six-stage clocked-inverter mux (134 ps at ss) and the retime path (116 ps) scale by about 1.9
times from ff to ss. This is the cause of the narrowest pulses of 33.1 % (ss) and 34.5 % (tt).

![Tuning curves of the line](doc/tuning.png)

### 3.4 Phase detector

The stdc bench drives the receivers with a leaf's edge, win and swap from bench drivers, and finds each arbiter's
threshold with at most 8 pair runs a seed. The table gives its figures over seeds 1 to 20.

| Corner | Interchanged offset | One orientation | sigma_T | Resolution | Ambiguous point | Detector power | CPU |
|---|---|---|---|---|---|---|---|
| tt_0p70V_25C | 1.56 ps (seed 7) | 7.79 ps | 4.95 ps | 0.78 ps | 125.3 ps | 35.7 uW | 1801 s |
| ss_0p665V_125C | 1.88 ps (seed 7) | 13.79 ps | 6.96 ps | 1.09 ps | 125.3 ps | 31.5 uW | 1656 s |
| ff_0p735V_m40C | 0.94 ps (seed 7) | 5.38 ps | 3.45 ps | 0.54 ps | 125.3 ps | 41.4 uW | 1782 s |

sigma_T is the spread of the arbiters' own thresholds under mismatch, not a noise figure. The receivers sit ahead
of the interchange, so their mismatch is not cancelled, and it sets the interchanged offset. It is above the 2 to
4 ps budget at tt and ss because the edge gate's side-to-side offset adds to every arbiter.

### 3.5 Model

The model bench measures the line's tap and fine delays, sigma_T from 3 mismatch seeds and the divider's delays at
its corner, fits the phase-domain model and runs it. No parameter is typed in. The table gives the fitted parameters.

| Parameter | tt_0p70V_25C | ss_0p665V_125C | ff_0p735V_m40C |
|---|---|---|---|
| Coarse steps of bands 0 to 3 (ps) | 15.05, 19.93, 26.03, 32.82 | 21.39, 29.08, 38.62, 49.52 | 10.76, 13.85, 17.59, 21.76 |
| sigma_T, 3 seeds (ps) | 2.78 | 4.42 | 1.74 |
| clk_free, clk_logic after the reference (ps) | 38.8, 65.4 | 52.8, 90.1 | 28.8, 48.1 |
| Loop gain per update | 0.038 to 0.047 | 0.025 to 0.030 | 0.064 to 0.077 |
| 20 ps step settled within 3 ps (us) | 0.170 | 0.150 | 0.134 |

The model's sigma_T comes from 3 seeds and a pooled erf fit, the stdc bench's from 20 seeds and per-arbiter
brackets, so the two differ. The bandwidth row holds with either.

### 3.6 Logic

The logic synthesises with Yosys (1722 generic cells, 263 flip-flops). The logic bench closes the loops of `ce_logic`
around the model's plant, with line steps and sigma_T swept over the range that the band rule admits, and checks every
load against the one-step rule. The table gives its cases.

| Case | Result |
|---|---|
| Cold lock, 7 line and detector cases (steps 17.96 to 27.87 ps, sigma_T 2 to 4 ps, k_f 1.2 to 1.36) | locked in 435 to 665 ns |
| Bands 0 and 1 with one sign change each, band 2 qualifies | band 2 kept, locked at 825 ns |
| Eight initial phases, one of them 10 ps below code 1 | every start in its first period |
| 20 ps step in lock, both signs | settled in 129 ns, no loss of lock |
| Drift of 45 ps at 10 ps/us each way | 2 carries, error at most 1.46 ps, no loss of lock |
| 1 us reference loss | codes held, relock 155 ns after the reference returns |
| Reference that never arrives | REF_LOST stays set, CAUSE 3 |
| Steps too short for any band | CAL_FAIL, CAUSE 1 |
| Heaviest band with one sign change | CAL_FAIL, CAUSE 2 |
| Disable while locked | parked at coarse 1, fine 0 after 14 loads |
| Bus clock 10 ppm off with 20 ps of edge jitter, LIMIT 3 | no false REF_LOST in 8 us |

The planted encoder fault (`tests/faults/encoder_no_negate.patch`) raises the bench's failures to 88.

### 3.7 Divider and power

The div bench stops the reference for 1 us low and then 1 us high, and judges the count, the gated pulses and the
power-up. The table gives its figures.

| Corner | Restart | clk_free | clk_logic | win rise, fall | Narrowest gated pulse | Power |
|---|---|---|---|---|---|---|
| tt_0p70V_25C | 1 | 40.2 ps | 67.8 ps | 59.1, 71.4 ps | 262.2 ps | 15.7 uW |
| ss_0p665V_125C | 1 | 54.9 ps | 92.0 ps | 81.0, 100.9 ps | 270.0 ps | 13.7 uW |
| ff_0p735V_m40C | 1 | 29.8 ps | 49.6 ps | 42.0, 50.9 ps | 258.6 ps | 18.3 uW |

The power row at tt totals 625.1 uW at the lock codes of band 1. Receivers and clock buffers take 55.2 uW against
their 50 uW budget, because of the 8-fin pick-off stages (stdc bench).

### 3.8 CPU time

The table gives the ngspice CPU time of each bench at each corner in the sign-off run, where all 17 bench runs start
at once on 8 cores.

| Bench | tt_0p70V_25C | ss_0p665V_125C | ff_0p735V_m40C |
|---|---|---|---|
| line | 2949 s | 3050 s | 3100 s |
| stdc | 1801 s | 1656 s | 1782 s |
| loop | 4424 s | 4290 s | stopped (fits 1406 s, settling about 2100 s until it stopped, separate run) |
| model | 563 s | 475 s | 494 s |
| div | 422 s | 395 s | 473 s |
| power | 825 s | | |
| logic | under 1 minute, no corner | | |

The whole `.ci/run` took 89.5 minutes (5371 s) on 8 cores on commit 827addd, in which the loop bench at ff stopped
after its front fit, against a target of 80 minutes. The specification aims CI at 30 minutes. That aim is not met,
because the two-run loop at three corners alone needs about 220 CPU minutes of BSIM-CMG transient on this
kit, and the line bench another 50 minutes a corner.

## 4. Open items

`signoff/pending` lists every row and part that is not met or not built, with its best figure and reason. The binding
rows still open are the interchanged STDC offset at tt and ss, the fine range over the largest coarse step and the
narrowest pulse (both caused by the tap mux's path spread and select timing), the project's own select-edge row, the
model agreement after a 20 ps step and the flow rows. The lock row missed at ss in the sign-off run, where the whole-transistor
run's count check was off by one edge (mended, not rerun), and lock and the static phase error are open at ff, where the settling run stops on
a co-simulation time reversal (section 3.2). The fine range over the largest coarse step and the narrowest pulse were
met by the first line, which had no junction areas, and are missed by the line re-centred with them.

## 5. Design rules

Every device carries source and drain junctions from one rule, because the kit's models simulate no junction
capacitance without them. Each fin owns one fin pitch (27 nm, FIN.S.1) by one gate spacing (34 nm, GATE.S.2) of
diffusion, from the ASAP7 PDK Design Rule Manual, release 1p7, sections 3.3 and 3.4. A device of n fins therefore gets
asej = adej = n x 918 nm² and psej = pdej = n x 122 nm. Diffusion shared with a neighbour is not credited.
`circuits/ce_junction.sp` holds the two values, and signoff's header includes it in every deck.

Every local net carries 0.15 fF of wire, every ideal capacitor scales with kcap and every ideal resistor with kres.
Mismatch runs put delvtrand on every device, with a sigma of 20 mV x sqrt(2 / nfin), at fixed seeds 1 to 20.

The reference must reach its receiver with the edge of a tree leaf, because the receivers sit ahead of the
interchange and their delay depends on the input edge. The benches drive the reference pin through a copy of the tree
replica (loop bench) or through a tree unit and a leaf from a 15 ps source edge (stdc bench). The 20 to 80 % edge at
the receiver input is then 14.5 ps at tt_0p70V_25C, 23.9 ps at ss_0p665V_125C and 9.6 ps at ff_0p735V_m40C (stdc
bench, schematic).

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
