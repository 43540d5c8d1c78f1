# chosenedge

chosenedge is a digital deskew delay-locked loop for the 4 GHz fabric clock of a network-on-chip router tile, on the
ASAP7 predictive FinFET kit at 0.7 V. It delays the incoming reference through a digitally controlled line so that the
end of the tile's clock tree lines up with the reference. A stochastic time-to-digital converter with edge
interchange compares the reference with the tree end, and the loop logic moves band, coarse and fine codes of the line
once per interchanged pair of detections (250 MHz). The circuits are hand-written SPICE, the logic is SystemVerilog,
and every figure below comes from ngspice runs of the schematic (no layout is drawn).

## 1. Block diagram

The reference and the tree end pass identical receivers. The reference's clock buffer feeds the coarse line and the
divide-by-8, and the feedback's clock buffer drives an identical dummy load.

```
 ref ── rx ─┬─ clkbuf ─┬─► coarse line ─► tap mux ─► fine line ─► out buffer ─► tree replica ─┐
            │          │   band[1:0]      coarse      fine[3:0]                              │
            │          │        ▲            ▲            ▲                                  │
            │          │        └──── code-retiming flops ◄── codes, load ── logic           │
            │          │                                                  ▲     ▲            │
            │          └─► TSPC ÷8 ─► clk_free, clk_logic, win (gated by en)┘     │ arb[7:0]  │
            │                                                                     │           │
            └─► interchange (swap) ─► edge gate (win) ─► 8 arbiters ─────────────┘           │
                     ▲                                                                        │
 fb ◄───────── rx ───┴─ clkbuf (dummy load) ◄─────────────────────────────────────────────────┘
```

## 2. Results

Each figure names the bench, the corner and whether it comes from the schematic on transistors or from a behavioural
stand-in. Sign-off limits are the specification's. CPU time is the ngspice CPU time of the run on this machine.

The first table gives the rows of the specification. Line, divider, power, STDC and logic figures come from
`signoff run signoff/chosenedge.toml` as `.ci/run` runs it, on schematic netlists at all three corners. The loop
figures come from `signoff sim signoff/chosenedge.toml loop` at each corner, with the line fit described in 2.1.

| Row | Limit | tt_0p70V_25C | ss_0p665V_125C | ff_0p735V_m40C | Bench and run |
|---|---|---|---|---|---|
| Line range | >= 280 ps | 321.5 | 331.4 | 346.8 | line, transistors, band by the band rule (1, 0, 3) |
| Fine range over coarse step | >= 1.2 | 1.328 | 1.308 | 1.337 | line, transistors |
| Largest fine step | <= 2.0 ps at ss | 1.81 | 1.89 | 2.03 (not judged) | line, transistors |
| Narrowest pulse during a code change | >= 35 % | 40.5 | 37.1 | 40.9 | line, transistors, every adjacent code, the carries and the band change |
| Divider restart after a 1 us stop | 1 | 1 | 1 | open | div, transistors, 5 ps step; at ff the run stops with "timestep too small" at 672 ps |
| Power, replica tree excluded | <= 1000 uW at tt | 269.4 | | | power, transistors, lock codes (band 0, coarse 8, fine 7) |
| Lock reached and held | 1 | 1 | 1 (see 2.1) | 0, not declared in 264 ns | loop, settling run (behavioural line and divider) and ten-cycle run (every block on transistors) |
| Static phase error, magnitude | <= 3.0 ps | 2.51 (feedback early) | 4.36 (early) | 4.93 (early) | loop, ten-cycle run, transistors |
| Code dither in lock, peak to peak (stretch) | <= 3.0 ps | 0.001 | 1.79 | not locked | loop, settling run, deterministic (not random jitter) |
| Interchanged STDC offset | <= 1.0 ps | open | open | open | stdc, transistors, seeds 1 to 20; the bench stops at its 60-minute limit (section 2.2) |
| Reset test, unknown outputs | 0 | 0 | | | logic, Icarus |

Rows not in the table (the 20 ps step agreement, cold lock, relock, first period, bandwidth, jitter, the logic bench
and the flow) are not built yet and stand in `signoff/pending`.

### 2.1 Closed loop

The closed loop is simulated in the specification's two-run form. The settling run starts from reset with the band
preset, at coarse code 1 and fine code 0, which is close to half a period off. It runs the coarse walk, the fine
search and tracking with the line and divider as Verilog stand-ins fitted at the same corner, and every other block
on transistors (receivers, clock buffers, interchange, edge gate, arbiters, code-retiming flops, output buffer and
tree). The ten-cycle run then starts the whole transistor top, `ce_dll` with the tree, at the settling run's final
codes, and checks the divider's count of 8 and the sign of every filter update. The table gives the figures of each run.

The next table gives the typical corner's loop figures and the run that made each. The settling run starts at
coarse code 1 and fine code 0, with the feedback 93 ps early, walks to coarse 6, steps back to 5 and searches the
fine code to 10. Lock is declared at 228.5 ns (52 pairs) and held to the end at 264 ns. The ten-cycle run then shows a
clk_free and clk_logic period of 8 reference periods with one win pulse a cycle, and five filter updates of +96
(fraction units) against a measured phase error of -2.78 ps, each of the sign that an early feedback calls for.

| Figure | Value | Run |
|---|---|---|
| locked | 1 | settling run and ten-cycle run |
| phase_error_ps | 2.51 ps (signed -2.51, feedback early) | ten-cycle run, every block on transistors, mean of the last 4 cycles |
| phase_error_settled_ps | +3.21 ps | settling run, last pairs, behavioural line and divider |
| dither_pp_ps | 0.001 ps | settling run, held part, deterministic |
| lock_pairs | 52 | settling run |
| Line fit | band 1, coarse step 19.58 ps, fine range 27.04 ps | loop bench's own fit run at tt |

The settling run and the ten-cycle run disagree on the balance point by 5.7 ps. The behavioural line and the
settling run's 2 ps maximum step are the likely causes, and the difference is not yet explained. At ss_0p665V_125C the settling run declares lock at 212.6 ns with the
fine code dithering between 2 and 3, and the ten-cycle run shows five updates of +128 against -5.25 ps. That run
first reported a wrong-sign update, because the VCD reader took the filter's step of +1, written as "1" without its
leading zero, as -1. With the reader mended the same waveforms give five right-sign updates, so the figure of 1 in
the table is from the mended reader on the recorded run. At ff_0p735V_m40C the fine code wanders over three codes
and lock is not declared within the run. The static error at ss and ff and the lock at ff stay open in
`signoff/pending`.

![Settling run at the typical corner](doc/lock.png)

![Tuning curves of the line](doc/tuning.png)

### 2.2 CPU time

The table lists the ngspice CPU time of each bench at each corner on this machine.

| Bench | tt_0p70V_25C | ss_0p665V_125C | ff_0p735V_m40C | Devices |
|---|---|---|---|---|
| line | 1157 s | 1126 s | 1202 s | 706 |
| div | 388 s | 395 s | stops at 672 ps | 124 |
| power | 406 s | | | ce_dll and drivers |
| stdc | stopped at 60 min (12 of 20 seeds) | stopped at 60 min | stops at 906 ps (swap start-up) | about 430 a seed |
| loop | 4513 s (fit 380, settling 2742, ten-cycle 1391) | 4116 s (213, 2593, 1310) | 4942 s (707, 2829, 1406) | 496 fit, 606 settling, 1128 ten-cycle |

A whole sign-off run takes about 100 minutes on 8 cores, led by the loop bench at the fast corner, whose line fit tries all four bands.

The STDC bench brackets each arbiter's flip points with 6 runs a seed, so 20 seeds take about 85 CPU minutes a corner
against the 26 minutes planned. It stops at its 60-minute limit in CI, and the offset row stays open until the bench
is cut to its budget. Seeds 1 to 3 at tt gave interchanged offsets of +0.23, 0.00 and -0.08 ps and one-orientation
offsets of 2.1 to 5.1 ps (schematic, hand-stopped sign-off run). The ambiguous point sits at 124.5 ps at tt.

### 2.3 Blocks

The next table gives each block's first-cut figures at tt from its own sizing decks (schematic).

| Block | Devices | Delay | Power at 4 GHz | Notes |
|---|---|---|---|---|
| ce_rx | 4 | 7.3 ps | 9.0 uW | 16 fins each stage, estimated delay sigma 0.18 ps |
| ce_clkbuf | 4 | 9.6 ps | 6.8 uW | drives the line input and the divider |
| ce_coarse_cell | 12 | 19.4 ps in band 1 | 166 uW for the line | bands 14.9, 19.4, 24.0 and 30.0 ps |
| ce_tap_mux | 112 | | 25.5 uW | one buffer a tap, Gray pass-gate tree |
| ce_fine_line | 110 | 26.5 ps range | 67 uW | 15 unit copies of the coarse node load |
| ce_code_retime | 198 | codes settle 62 ps after the clock's fall | 5.1 uW idle | two-flop load synchroniser, latched codes |
| ce_out_buf | 4 | 8.8 ps | 2.4 uW | |
| ce_tree_replica | 26 | 34.2 ps | 96.7 uW (not in the power row) | fan-out-4, 60 fF over 64 leaves |
| ce_div8 | 92 | clk_logic 48 ps after clk | 9 uW | self-correcting Johnson counter with keepers |
| ce_interchange, ce_edge_gate, 8 x ce_arbiter | 22, 82, 176 | | 26.9 uW together | |

The logic synthesises to 826 cells with Yosys. Its closed-loop RTL testbench locks in 54 pairs from half a period off.

## 3. Tools and set-up

The project needs `signoff`, the sign-off command installed on this machine, which judges every row of
`signoff/chosenedge.toml` against the specification's limits. Only a last line of `SIGNOFF PASS` is signed off; the
first loop ends in `SIGNOFF OPEN`, with the open items listed in `signoff/pending`. It also needs ngspice 45 with
OSDI and its Icarus co-simulation library, Icarus Verilog, Yosys and Python 3 with NumPy, SciPy and Matplotlib, which
`make` installs into `build/venv`.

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
| `make line`, `stdc`, `div`, `power` | One bench at the typical corner |
| `make loop-behavioural` | The closed loop with every block as a behavioural stand-in |
| `make signoff` | `signoff run signoff/chosenedge.toml`, every bench at every corner |
| `make wire2x` | The same with local wire loads doubled, the layout stand-in |

## 4. Repository

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit a block, with `ce_dll.sp` as the analog top |
| `rtl/` | The loop logic (`ce_logic` and its modules) |
| `benches/` | Command benches run by `signoff`, and behavioural Verilog stand-ins in `benches/models/` |
| `chosenedge/` | Deck building and measurements used by the benches |
| `tests/` | Tests of every measurement and of the logic |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review table and design failures |
