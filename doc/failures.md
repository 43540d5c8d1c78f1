# chosenedge design failures

Each entry is a failure met while designing the blocks and benches, with its cause and the fix now in the design.
Figures come from schematic runs at the corner named.

## 1. Front end and output

**Retime clock too late.** The first code-retiming cut derived its gated clock after the synchroniser's clock chain.
The gated clock came 45 ps after the tap-mux output's falling edge and the codes settled 85 to 88 ps after it at tt,
past the neighbour taps' low window at the slow corner. The gated clock is now taken from the first inverter after
the input, and each output has a two-stage driver: 25 ps and 62 ps at tt, 34 ps and 83 ps at ss_0p665V_125C.

**Receiver mismatch too large.** An 8-fin receiver behind a 2-fin tree leaf saw 29 ps edges at tt, and its estimated
delay sigma of 0.47 ps would have given about 1.2 ps over 20 seeds against the 1.0 ps offset row. The receivers now
use 16 fins and the feedback branch of the tree is tapered, giving 15.6 ps edges and an estimated 0.18 ps sigma at tt.

**Tree taper added duty distortion.** A 6-fin leaf on a 2-fin level-3 stage made that node slow and lopsided, and the
tree moved the duty cycle by 1.24 % at ss_0p665V_125C. The level-3 stage of the feedback path now has 4 fins, which
brings it to 0.41 %.

## 2. Delay line

**No operating point with switched capacitors.** A capacitor behind an open band or unit switch has no DC path, and
at -40 C the operating point failed even with the switches closed. Every deck that holds the coarse cell, the fine
line, the divider or the interchange starts from `uic` under a supply ramp.

**Wire load dominated a 1-fin coarse cell.** Doubling the wires raised the slow-corner step from 23.2 to 34.6 ps. The
cell now uses 5-fin inverters with a gate-capacitance load, and doubled wires move band 0 by 8.8 % (21.8 ps).

**NMOS-only unit switches hid the unit load.** A unit capacitor charged only to vdd less a threshold, so the fine range
fell as the band rose. Each unit now has a full pass gate.

**Shared code inverter coupled into the units.** One 1-fin inverter drove every unit of a fine bit, node edges
coupled into its output and the 7 to 8 step moved only 0.28 ps. Each bit now has its own buffer sized to 2^k, and the
steps are 1.75 to 1.83 ps at tt.

**Units split over both fine nodes.** Steps alternated between about 1.2 and 2.4 ps. All units now sit on the output
node.

**Coarse step moved with the select code.** The tap load depended on which pass gates were on, so the step varied by
about 8 % with a period of 4 taps. Each tap now has its own 1-fin buffer ahead of the mux.

**Lost first edge broke edge pairing.** At the slow corner with doubled wires the start-up edge died before the last
tap, and pairing edges by index gave a 63 ps band 3 step where the true step is 47 ps. The line measurement now traces
each edge from cell to cell.

## 3. Divider

**No operating point at the cold corner.** At ff_0p735V_m40C ngspice found no operating point with the divider in the
deck. Every divider deck ramps the supply from 0 over 200 ps and starts with `uic`.

**A gate alone does not hold the count.** An enable latch that opens only in one counter state cannot keep a decayed
TSPC state from reaching the outputs on restart, and an asynchronous clear would cut a pulse short. Each TSPC flop now
has a keeper that is off while the clock is high, so the count is held while the reference rests low.

## 4. Logic

**Integrator sign.** The first filter added E times the gain where it had to subtract it, so a late feedback raised
the code and the loop ran away. The closed-loop RTL testbench caught it.

**Gear firing in the dither.** The acquisition gear counted four saturated pairs straight after the fine search. A
noiseless detector saturates within one code of the crossing, so the gear fired needlessly and lock took 65 to 68
pairs instead of 54. The gear is now armed only after the integrator has moved the code once.

**Icarus limits.** An enum assigned from a conditional needs an explicit cast, constant part-selects inside
`always_comb` are not supported, and `$countones` gave wrong results in a testbench. The RTL uses casts, continuous
assignments and a counting loop instead.
