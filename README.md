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

RESULTS_TABLE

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
