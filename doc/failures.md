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

## 3. Phase detector

**No operating point with flops and latches.** The operating point failed with "timestep too small". STDC runs start
from zero with the supplies ramped over 40 ps, and detection windows that open before 600 ps are ignored.

**Two edges passed per cycle.** win stays high about 5 ps longer than a period (41 ps rise delay, 46 ps fall delay).
When the retime sample fell just after win rose, two samples saw it high and the gate passed two edges. A second flop
now closes the gate one retime clock after it opens.

**Interchange mismatch not cancelled.** A NAND-NAND switch put two gate delays of mismatched devices ahead of the swap,
and seed 1 gave -0.63 ps. The interchange is now four pass gates ahead of buffers that sit behind the swap.

**Swap disturbed by clock edges.** Clock edges coupled through the pass-gate overlap capacitance, and swap dipped to
0.52 V. Strong internal drivers for the pass-gate controls fixed it.

**Ambiguous point too early.** It measured 118.5 ps and then 120.5 ps, because the win-delay replica was about 5 ps too
long. Wider replica stages brought it to 124.5 ps at tt.

**Arbiter memory.** The latch gates loaded the arbiter's internal nodes according to the held state, which biased each
decision towards the previous one. Inverters now isolate the latch.

**Arbiter spread too small.** With 2-fin drivers ahead of the arbiters sigma_T was about 1.9 ps, under the 2 ps the loop
gain assumes. 1-fin drivers give 1.4 to 3.4 ps over seeds 1 to 4 at tt.

## 4. Divider

**No operating point at the cold corner.** At ff_0p735V_m40C ngspice found no operating point with the divider in the
deck. Every divider deck ramps the supply from 0 over 200 ps and starts with `uic`.

**A gate alone does not hold the count.** An enable latch that opens only in one counter state cannot keep a decayed
TSPC state from reaching the outputs on restart, and an asynchronous clear would cut a pulse short. Each TSPC flop now
has a keeper that is off while the clock is high, so the count is held while the reference rests low.

## 5. Logic

**Integrator sign.** The first filter added E times the gain where it had to subtract it, so a late feedback raised
the code and the loop ran away. The closed-loop RTL testbench caught it.

**Gear firing in the dither.** The acquisition gear counted four saturated pairs straight after the fine search. A
noiseless detector saturates within one code of the crossing, so the gear fired needlessly and lock took 65 to 68
pairs instead of 54. The gear is now armed only after the integrator has moved the code once.

**Icarus limits.** An enum assigned from a conditional needs an explicit cast, constant part-selects inside
`always_comb` are not supported, and `$countones` gave wrong results in a testbench. The RTL uses casts, continuous
assignments and a counting loop instead.

## 6. Closed loop

**Co-simulation output delay.** Every Verilog output came a nanosecond late, because d_cosim defaults to a 1 ns output
delay. The model card sets `delay=1e-12`, and every bridge has explicit 1 ps delays.

**One Icarus simulation per ngspice.** A second d_cosim instance is refused ("This VVP simulation has already run and
can not be reused"). One wrapper module per deck holds every Verilog part.

**`$isunknown` in Icarus.** It returned 1 for a known concatenation, so the line model dropped every edge. The model
tests for unknown bits with a reduction XOR.

**Asynchronous reset never ran.** rst_n starting low at time 0 gives no falling edge, so the logic stayed unknown. The
wrapper starts it high and drops it at 10 ps. Icarus also ignores `$dumpvars` after time 0, so every dump starts there.

**No operating point at full supply.** Gmin and source stepping failed with the detector and divider latches. The
supply ramps from 0 over 200 ps and the reference starts at 400 ps.

**Reference edge unlike the feedback's.** A 3 ps reference edge against the tree's 20 ps edge at the feedback pin
moved the receivers' balance point and gave -4.8 ps of static error. The bench now drives the reference pin through a
copy of the tree replica.

**Wrapper port order.** The settling run's wrapper listed its Verilog ports out of d_cosim's positional order once the
retime flops moved to transistors, which scrambled tap, line, win and swap, so E was 0 in most pairs and the coarse
walk overran. The port list is now generated from the d_cosim vectors and checked after compiling.

**Wire loads counted twice.** The analog top and the loop's line-fit deck put a wire capacitor on nets that the driving
block already loads with its own. Only nets driven inside the top now get one.

**Settling run over its CPU budget.** At a 1 ps maximum step the settling run of 606 devices over 265 ns needed about
72 CPU minutes at tt. It now takes a 2 ps maximum step, which moved a 64-inverter chain's delay by 0.43 % against 1 ps
at tt. The ten-cycle run, from which the static phase error is taken, keeps 1 ps.

**Behavioural line short of fine range.** The first line fit took each fine delay at the fine line's own output, and
the stand-in drove the output buffer with one fixed edge. The fine line's edge slows as units switch in, and the
buffer's delay grows with it, so the stand-in's fine range was 18.4 ps against a 19.6 ps coarse step at tt (the line
bench gives 26.5 ps at the buffer). The fine search could then end in a gap between coarse codes. The fit now takes
each fine delay at the buffer's output, less the buffer's delay at fine 0, and the stand-in drives the buffer with the
fine-0 edge. The fitted range is 27.0 ps at tt.

**Signed VCD values without their leading zeros.** A VCD writes a 2-bit step of +1 as "1", and the reader took it
as -1, so a fine-code carry in the ten-cycle run at ss_0p665V_125C showed as an update of -1920 of the wrong sign.
Signed values are now extended to their declared width before the sign is read.

**Static phase error printed with its sign.** The row judges the magnitude, and a negative error passed a lone maximum
by its sign. The bench prints the magnitude as the judged figure and the signed error beside it.

## 7. Benches

**Divider bench at the cold corner.** At ff_0p735V_m40C the div bench stopped with "timestep too small" at 672 ps
on the clock driver's internal node, with the supply ramped over 200 ps, and the same failure appeared at tt and ss at
20 to 50 ps maximum steps. Gear, KLU, a longer itl4, gmin, rshunt and a source resistor did not help, and the root
cause was not found. The supply now steps up in 1 ps and the deck runs with trtol=1 and reltol=1e-4, which passes at
every corner. Its clock source also wrote edge times past 1 us with six significant digits, which moved those edges
by up to 5 ps. Times are now written through one formatting helper with a test.

**CPU time of side-by-side runs counted twice.** The ngspice runner took each run's CPU time from the bench process's
child times before and after the run. Where runs go side by side in threads, as in the loop bench's fits and the line
bench, a run's figure also held every other child that ended meanwhile, so the fits' total (929 s in a tt loop run of
2d65e2b) and the line bench's CPU counted some runs twice. The runner now reads each child's own resource usage, with
a test of two runs side by side, and the model bench's block runs use the same call.

**Bench time-outs shorter than a shared run.** A CI run of 2d65e2b took 103 minutes (6201 s), against 71 and 84
minutes for the same benches in the two runs before it, and ended in SIGNOFF FAIL, because the div bench at two
corners and the power bench passed their time-outs (30 and 40 minutes) and gave no figure. Those benches run at the
lower priority behind the loop, whose fits take six of the eight cores for their first minutes, so a div run of
about 7 CPU minutes waited over 30 minutes for its share. The time-outs had been set from the benches' CPU times. The
lower-priority benches now time out at 100 to 120 minutes, near CI's limit, and their CPU times are tabled against
their budgets as before.

## 8. Second loop

### 8.1 Divider

**State lost in a stop high.** With the reference stopped high for 1 us at ss_0p665V_125C, the TSPC y nodes decayed,
because y is dynamic while the clock is high and the keepers were off then. clk_free toggled 418 ns into the stop and
the cycle across it counted 13 edges instead of 8. Clocked keepers now hold y and x, switched on by a four-inverter
late clock 43 to 56 ps after the clock rises at ss, after y has evaluated (17 to 21 ps).

**Gated pulses at power-up.** At ss the enable latch kept whatever state it powered up in until the counter's first
0001 state, so clk_logic rose at 0.54 ns and win at 1.52 ns with en low. The latch is now static
(en_q = en & (open | en_q)), set only in state 0001 and cleared at once by en low. A pulse that is running when en
falls is cut, which is safe because en falls only after the watchdog's limit of at least three bus cycles.

### 8.2 Delay line

**Band 0 too slow with junctions.** The first coarse cell gave 30.8 ps at ss_0p665V_125C once the junction areas were
added. The cell now has 8-fin inverters, no gate load, and band switches sized with their capacitors (1.8 fF and
5.0 fF), which gives 21.39 ps with bands at 1.36, 1.80 and 2.30 times band 0.

**Fine range unequal on the two edges.** With every unit on the output node the fine range at ss was 15.4 ps on
rising edges and 9.7 ps on falling ones, so the duty cycle moved with the code. Each code now adds half a unit on each
inverter node.

**Pass-gate tap mux at the slow corner.** At 0.665 V and 125 C its internal nodes reached only 0.53 to 0.6 V, and it
added 10.4 ps (4.2 %) of duty distortion. It is now a tree of clocked inverters, which gives 1.1 % in sizing decks
at ss.

**Bench windows too short at ss.** The line bench's 200 ps output-edge window and its step deck's stop time were set
at tt. The window is now 40 to 280 ps, and the step deck's stop time follows a 60 ps step limit.

**Select edges outside the taps' low windows.** The new check found every select edge outside the old or the new
tap's low window, by 30.5 ps at ss to 122 ps at ff, and the narrowest pulses (33.16 % at tt, 34.85 % at ss in the
sign-off run of da272a4) were high times at level-1 and level-2 down steps cut by those edges. The code flops were
clocked from the mux output, and the six-stage mux (134 ps at ss) and the retime path (116 ps) both scale about 1.9
times from ff to ss, so the landing point spread over 115 ps against a window of 75 to 100 ps and no fixed delay
could keep it inside at every corner. Each pair of mux inputs now has its own select latch, open only while both
inputs of the pair carry low taps, so each select reaches its stage inside its own window at every corner. The code
flops' clock gained two stages so that their edge lands after the windows close, and each level's select clock
follows by one mux level. The line bench now judges each latched select edge against its pair's window, and gave
margins of 15.9 to 21.3 ps and narrowest pulses of 38.5 to 43.6 % (line bench of the sign-off run of f6afd23,
schematic).

**One select clock for every level.** In the first latch sizing decks every select bit reached its latches at once,
but a level-k pair's window lies about 36 ps a level behind the taps at ss and 18 ps at ff, so the level-1 to level-3
moves landed near their windows' ends (-6.5 ps at tt, -8 to -19 ps at ff). Each select bit now has its own clock, one
mux level later than the bit below, and the flops' clock gained a stage.

**Slow latch writes at ss.** A 6-fin q_s0 driver writing up to eight open latches against their keepers took about
50 ps to cross, and latched moves took up to 80 ps, with 0.8 ps of margin left (sizing deck at ss). The q_s0 driver and
its complement went to 12 fins and the access devices back to twice the keeper, which gives moves of 38 to 50 ps.

**Select check on latches off the path.** The first version of the check judged every latch, and a latch off the
path of a change that closed while its code arrived half-wrote and fell back, which the check took for a bad edge.
Such a latch passes no edge to the output, so only the pair on the path of each change is judged now, and its select
must move exactly once within 1.5 periods of the code change.

**Select latch without a window at power-up.** At ff_0p735V_m40C in band 2 both level-2 pairs see taps seven steps
(125 ps) apart at coarse 7, so their inputs are never low together. A line bench run that powered up there kept a
latch's power-up value, and the mux put out tap 15 for code 7. Once a select bit changes in a walk of one step a load,
both inputs of every pair of that level are mirror taps one step apart, so every latch of the level opens within a
period. The line bench's runs now start at coarse 3, where every pair has a window, and walk to their first code. The
chip still needs every latch loaded at power-up (select_latch_powerup).

**Weak select complements.** The s1b to s3b inverters (2 fins for 16 to 48 gate fins) and s0b (4 fins) held their
enables more weakly than the 6-fin code drivers hold the true selects, so output edges kicked one polarity of enable
and the two inputs of a mux stage differed by up to 2.6 ps. That made the largest coarse step 5 to 8 % above the mean
and the fine range over it 1.15 to 1.19 against 1.2, and the slow complements left a dead time that cut pulses. Every
complement now has 6 fins, and the fine inverters go from 40 to 38 fins for 5 % more fine range. The largest step is
then 1.9 to 2.7 % above the mean, and the fine range over it is 1.27 to 1.32.

**Mux falling edge late at ss (R27).** The mux, fine line and output buffer stretched a 126.8 ps tap high time to
129.7 ps at clk_out at ss. The mux's output pull-down goes from 20 to 23 fins, which leaves +0.8 ps at ss and -0.5 ps
at tt. An 8-fin pull-up with a 24-fin pull-down overcorrected (122.4 ps against 128.7 ps at ss).

**Line bench without the receiver.** Once the receiver and the clock buffer were skewed against each other for the
phase detector, the line bench's buffer alone ran line_in at 114/136 ps at ss and read a 31.5 % narrowest pulse. The
bench now drives the line through a leaf edge, the receiver and the clock buffer, as on the chip.

### 8.3 Phase detector

**Crossing search stopped on its own check.** The edge gate's side-to-side offset puts each orientation's crossing
several picoseconds from zero, so the first search stopped with "the points of orientation 0 do not straddle its
crossing". The bench now brackets each arbiter's threshold, takes the offset from mirrored threshold pairs and fits
each orientation's centre with a censored fit.

**Ambiguous point moved with the junction areas.** It moved to about 131 ps at tt and ff and 133.5 ps at ss. The
edge gate's win-delay replica was retrimmed (three-high stack from 3 to 2 fins, clock p-device from 4 to 2 fins), which
brings it to 124.1 ps at every corner.

**Window placed a period early at ss.** The retime edge comes more than one period after its source edge at
ss_0p665V_125C, so the bench placed win at -90 ps. The delay is now taken from the falling edge that makes the retime
edge.

**Slow latch outputs read as ties.** At ss the arbiter latches were still moving 110 ps after g, and the reader found
arbiters that disagreed. The decisions are read 180 ps after the later g edge, and pair runs end 20 ps later than the
decision so that mismatch cannot push g past the end.

**Swap edge on the input edges.** At ss the bench's swap edge fell on the inputs' rising edges. It now falls 90 ps
after the source edge, in the middle of the high phase.

**Interchanged offset over its row.** With 4-fin pick-off stages the receivers alone gave 0.97 ps rms over 8 seeds,
and with 8-fin stages (the most that a leaf's load allows) 0.70 ps, so 20 seeds reach 1.56 ps at tt and 1.88 ps at
ss against 1.0 ps. The receivers sit ahead of the interchange, so their mismatch is not cancelled.

A sensitivity deck then showed that the rising leaf edge is timed almost wholly by the pick-off n-device's threshold
over the edge slope (0.038 ps/mV at tt, against 0.0065 ps/mV for the p-device). The third receiver spends the same
16 fins of gate on an 11n/5p pick-off with a 20n/24p drive stage, and the interchange's pass gates go from 4 to 8
fins, whose own uncancelled share falls from 0.28 to 0.19 ps rms. The offset is then 1.09 ps at tt, 1.56 ps at ss
and 0.63 ps at ff over 20 seeds. The row stays open with three attempts recorded, and the receivers now take
71.7 uW at tt against their 50 uW budget.

**Skewed pick-off stretched the high phase.** An 8n/2p pick-off into a 40-fin drive stage ran the receiver output at
62 % duty, and its falling edge, on which the edge gate retimes win, came 31 ps late. The pick-off is now a moderate
11n/5p, and the clock buffer and the interchange's output stages are skewed back, which keeps the line clock at
49.8 to 50.2 % duty.

**Extreme skew left the pick-off near threshold.** With 8n/1p and 14n/2p the weak p-device still pulled the internal
node up late in the low phase, which gave 1.7 ps rms and up to 6 ps on one seed. Those sizes were not used.

**Wide pass gates slowed the receivers.** With 12-fin pass gates their load on the receiver outputs raised the
receivers' share more than the interchange's own share fell, so the pass gates have 8 fins.

### 8.4 Logic

**False loss of reference at power-up.** The bus-side heartbeat synchroniser left reset two bus cycles late, the
heartbeat toggled twice meanwhile, and the silence count reached LIMIT 66 ns after reset. The synchroniser is now
released by rst_n itself.

**Reset test hung.** It waited for a clk_free edge while the reference was stopped. Every wait now has a cycle limit,
and none waits on a stopped reference.

### 8.5 Closed loop

**Start-in-lock check against the pins.** The ten-cycle run compared its first detection (+2.24 ps) with zero,
where it had to compare with the balance point that the settling run found (+2.03 ps), so the tt run printed
locked = 0. The check now uses the settled balance.

**Dither inflated by the bridge.** The settling run's line stand-in is clocked through an adc bridge that fires at
ngspice's next time point, which moves each edge by -1.23 to +0.54 ps while the mean still matches the fit. The dither
of 3.38 ps at tt included it, and 1.67 ps with it taken out. The bench now reports the dither of the codes.

**Code flops a clock fall late.** The transistor code flops take a new code one falling edge later than the first
stand-in assumed. The stand-in now uses the fitted latency.

**Divider count check off by one edge at ss.** The whole-transistor run at ss_0p665V_125C counted 10 cycles of 8,
but placed win after reference edge 3 of its cycle instead of 4, so the run printed locked = 0. The check counts
reference edges from half a period before each clk_logic rise, and at ss clk_logic comes 135 ps after its reference
pin edge (49 ps to the line input and 86 ps through the divider), so the launching edge falls outside the count. The
check now counts from the launching edge, found from the bench's own fits (reference pin to line input plus line
input to clk_logic), and passes on the recorded ss waveforms. The ss loop has not been rerun with it.

**Front fit stopped at the cold corner.** At ff_0p735V_m40C the loop bench's front fit stopped with "timestep too
small" 285 ps after the code flops' load toggle, on the load source's branch. A second run with trtol=1 and
reltol=1e-4, as in the div bench, passed, but the sign-off command still voids a run whose output names an ngspice
error, even one run again. The front fit now uses those tolerances at every corner from the start.

**Co-simulation time reversal at the cold corner.** The settling run at ff_0p735V_m40C printed five "time reversal
in Icarus Shim VPI" lines, the first 46.7 ns in, and the bench took them as a failed run. They come when ngspice
rejects a time point after the Verilog has already run to it. The Verilog keeps its time, ngspice goes on and
finishes the run, and an input edge after that point reaches the logic up to the step back late (0.21 ps at most
here). A run now keeps steps back of up to 1 ps as a note with their count and size and is void on a longer one, and
the loop bench's comparison of every arbiter decision with the logic's input shows any decision lost. The ff settling
run then locked at the first period.

**Settling run lost its time step at tt.** With the third receiver the tt settling run stopped 131.8 ns in with
"timestep too small" on the swap output's bridge, at a clk_logic edge where every arbiter had switched. The settling
run now uses trtol=1 and reltol=1e-4 at every corner, as the front fit and the div bench do. With them ngspice
rejects many more time points after the logic has run to them: the tt settling run of the sign-off run stepped the
logic back 461 times (at most 0.83 ps), and the run failed its stand-in check (0.60 ps against 0.5 ps) although it
locked at the first period. The steps back were first taken for the cause; the next note gives the one found in the
waveforms.

**Stand-in line off by the adc bridge's wait.** The settling run's stand-in line took its input edge from an adc
bridge, which fires at ngspice's first time point past its threshold. At the run's 2 ps step the line input crossed
the threshold between time points that fell at the same place in every period, so the wait was a fixed 1.99 ps in the
tt settling run of the sign-off run of da272a4 and 0.10 ps in the ss run of 25c8886 (read from their recorded
waveforms), against the 1.4 ps that the tables took out. That put the stand-in 0.60 ps slow at tt and 1.30 ps fast at
ss, the size of both failed stand-in checks, and left the ss run's start 2.7 ps short of half a period. The
stand-ins' rising edges now come through a pick of the line input that rises along a steep curve, so that ngspice
steps finely across its rise, and the bench measures the pick's wait at the run's step and tolerances (0.13 ps in a
plain deck, with a test) instead of typing it. In the sign-off run of 1beb27a the stand-in line then matched its fit
within 0.19 ps (tt), 0.06 ps (ss) and 0.04 ps (ff), every start lay within a fine step of half a period, and the loop
locked at the first period at every corner. The line and divider stand-ins still share the logic's d_cosim instance
(stand_ins_apart).

**Whole-transistor run with a select latch at its power-up value.** In a single-corner loop run of f92080a with the
select latches merged, the ss whole-transistor run started at coarse 7, where both level-2 pairs see taps 153 ps
apart, and a latch kept its power-up select. The mux then put out a tap seven steps early, and every detection read
the feedback +98.7 ps from the reference (152 ps early, modulo the period), in a run whose settling run had locked at
the first period. The run starts in the middle of operation, where the walk to the settled code has loaded every
latch, so the deck now starts every latch at the select that such a walk leaves, with an initial condition on its two
nodes. ngspice's gmin and source stepping then fail on the operating point at zero supply, and its transient operating
point succeeds.

**KLU solver tried for the loop decks.** The first 4 ns of the tt settling deck of c60db63 took 16 % less CPU with
ngspice's KLU solver than with its default (29.7 s against 35.2 s). The loop runs of 00d856c on KLU, stopped after
126 ns of settling at ss and 82 ns at ff, took 9.8 and 12.4 s of CPU per simulated nanosecond, against 9.4 and 12.0
over the whole default-solver settling runs of c60db63 on the same machine, and the tt front fit of 00d856c lost its
time step 4.2 ns in on the code flops' load source. The loop decks keep the default solver.

**Time reversal on a shared log line.** The ss settling run of the sign-off run wrote one time reversal as
"XSPICE 1.Error: time reversal ...", because ngspice's two output streams shared the line, and the log parser, which
read such lines only from their start, took it as a failed run. The parser now finds the report anywhere in a line,
with a test.

**Fit window too short at the slow corner.** Code 15 of band 0 leaves the line about 800 ps after its window opens at
ss_0p665V_125C, so the 750 ps windows of the line fit lost its output edge. The windows are now four reference periods.

**Model tap deck too short at ss.** The power-up edge held the late taps high in the heaviest band at ss_0p665V_125C,
so the first clean line edge reached tap 15 only 1.37 ns in, after the deck had stopped, and the model bench failed
with "no edge after the first reached tap 15". The tap deck then ran one period longer. With the select latches on
the taps the same failure came back: in that band the high time of the deck's clock (114 ps) shrinks by about 5 ps a
cell, the first pulses die along the line, and the first clean edge reached tap 15 1.87 ns in. The deck now runs two
periods longer again. The band is never kept at ss, and the line bench judges the narrowest pulse in the band that
is.

**Model STDC ramp too narrow with the third receiver.** At ss_0p665V_125C seed 2 crosses near -7.7 ps in one
orientation, at the edge of the model's 7 ps delay ramp, so that orientation showed no count of the other sign and
the fit stopped. The ramp now spans 10.5 ps each side in 8 points.

**Model decks through the receiver.** Driving the model's tap, fine and divider decks through a leaf's edge, the
receiver and the clock buffer, as the line bench now does, moved every line edge later by the chain's delay against the
decks' fixed code-change and first-edge times, and the tap fit stopped at every corner. The decks keep their
two-inverter driver, and the clock path stays open (model_clock_path).

## 9. Detector rest and line power-up

### 9.1 Delay line

**Select latch kept its power-up select with the line running.** The line bench's power-up deck at ss_0p665V_125C (a
hand run of the deck of 74b28a0) with reset applied but the line gate held open left the level-2 latch of pair 0 (taps
0 and 7, a 27 ps window) at its wrong select for the whole run. The mux put out tap 7 for code 0, 364.5 ps against
212.9 ps. Without the reset, the code flops also kept their start of all ones, and the output was 400 ps late at tt.
The line's input now passes a gate on en, so the line stands low while every latch loads, and rst_n clears the code
flops.

**First edge after a stop comes late.** After the line gate opens, the first output edge is 6.3 ps late at ss, 2.4 ps
at tt and 1.3 ps at ff (line bench power-up run of the sign-off run of e0a060d, schematic), and the edges are back on
time from the second one. At ss each mux level adds 1.4 to 1.8 ps on that edge alone. The cause was not isolated. The
edge is a whole pulse, and the power-up run holds both first edges to half a band-0 coarse step.

### 9.2 Closed loop

**Start check found no feedback.** The loop bench's half-period start check read the feedback between 2 and 6 ns, but
with the line gate the line runs only from en's rise, about 17 ns into the settling run. The check now reads the 4 ns
after en, and the whole-transistor run counts detections from the first feedback edge after en.

**Loop band probe jumped from code 0 to code 15.** With the line gate in place, the loop bench's band-0 probe at
ss_0p665V_125C (single-corner run of e76bd51) read a coarse step of 17.53 ps against 21.8 ps, and the band rule
rejected band 0, so the run went on in band 1. The probe held code 0 and then code 15 in one run, a jump that no load
makes. The level-3 select latch, whose pair's inputs then lie fifteen taps apart, reached 0.3 V in each of its short
windows and never flipped, so the mux put out code 12 in place of code 15. Without the gate the same jump had just
loaded. Each probe code now has a run of its own that powers up at that code with en low, and every fit deck holds
en low until two periods before its first window, so every latch loads while the line is stopped. The band-0 step at
ss then reads 21.78 ps.

### 9.3 Phase detector and model

**Ambiguous point moved with a lighter first stage.** Turning the interchange's first output stage from 2p/1n into
1p/2n, to keep the pass gates' load while strengthening the n side, delayed the falling edge that clocks the edge
gate's retime path. The ambiguous point moved to 112.4 ps at tt and 117.2 ps at ff, and below 108.8 ps at ss, where a
window then passed two g1 edges (reduced-seed stdc runs outside the benches, before bcee3ef). The first stage is now
2n/2p and the replica's clock p-device 4 fins, which gives 126.5 ps at every corner.

**Open flop glitched at ss.** Widening the open flop's output stack from 1 to 2 fins deepened the dip on its output
while win is low. With seed 1 at ss_0p665V_125C the open signal pulsed on every retime edge, the close flop lost its
state, and the second window passed no edge (reduced-seed run before a000736). The output stack stays at 1 fin, and
the internal discharge (3 fins) and the open inverter (3p/2n) are widened instead.

**Retime margin shrank with the faster g path.** The stronger NAND and drivers left the open signal settling only
11.5 ps before the passed c1 edge at ss (30 ps before), which made the open path a side-specific timed path of up to
0.5 ps a sigma. The 8-fin stack, the wider open path and the replica's 4-fin clock p-device were taken to bring the
margin to 15 to 21 ps on reduced-seed runs before a000736. Over seeds 1 to 20 at ss the open signal of those circuits
crossed mid-supply only 10.0 to 28.6 ps before the passed edge and reached 90 % of the supply between 16.0 ps before
it and 3.0 ps after it (scratch decks built from the stdc bench's pair deck and draws, feedback at zero delay). The
stdc bench with its open-margin measure read -3.04 ps there (circuits of d9a24fe, `signoff sim` at ss_0p665V_125C,
seed 15, side 2). Section 13.1 gives the repair.

**First stage cannot be made strong.** The interchange's first stage sees the pass gates' slow edge, so its n-device
stays the largest side-specific term. At 3 fins the ss offsets over seeds 1 to 20 got worse (interchanged rms 0.93
against 0.81 ps, side offset rms 2.12 against 1.59 ps, scratch runs on a000736), so it stays at 2 fins.

**Orientation sign invisible in E.** E is the same for a split and for its negative, so a test on E alone cannot see
a swapped orientation sign in the model's detector. The model's tests check each orientation's count and compare the
split fit with the model's detector directly.

**Model flat centre too narrow.** The first placement of the two orientations' thresholds gave a flat centre of 0.26
ps at a split of 3.8 sigma_T (single-corner model run of 71c868a at tt), against the 2 to 3 ps that eight random
thresholds a side give. The orientation with the higher centre now takes the upper sixteenths of the Gaussian.

**Band search shifted by a flat centre.** The logic counts E = 0 as negative, so a flat centre moves the measured half
period by up to its half-width. In a synthetic model case with a 15 ps split (a unit test on 71c868a), band search
kept a band that had no fine run, and the model stopped. The fit now allows for that shift when it chooses the bands
for fine runs.

**Step settling against a wide flat centre.** The model judged a 20 ps step settled within 3 ps of the detector's rest
point, which a loop parked at the near edge of a wider flat centre never reaches. It is now judged against the loop's
own rest, and that offset is printed.

**Model ramp too coarse for the new edge gate at ff.** With the edge gate's strong devices the model bench at
ff_0p735V_m40C (single-corner run of e76bd51) fitted sigma_T at 0.43 ps from its 3 seeds, against 1.35 ps over 20
seeds in the stdc bench, because each orientation's eight thresholds fell between two points of the 3.25 ps ramp.
Against a split of 4.3 ps the detector's slope at its rest point was then zero and the bandwidth search stopped. The
ramp now spans 11.2 ps each side in 23 points, 1.02 ps apart: the stdc bench's largest one-orientation offset (7.3 ps
at ss) and sigma_T at ss beyond it.

**Metastable arbiter at the model's read.** With the ramp 1 ps apart, a point at ss_0p665V_125C (single-corner model
run of 0e389aa) fell close enough to one arbiter's threshold that its output still stood at 0.551 V when the model
deck read it, 550 ps after the window, and the fit stopped. Such an arbiter is now read as a tie, which adds nothing
to E, and the bench prints the count of ties. A level outside the supplies still fails.

**Whole-transistor run found no start at ff.** With the code flops' load synchroniser and clock-gate latch also set by
initial condition, the ff whole-transistor run (single-corner loop run of e76bd51) failed at its first time step with
"Too many iterations without convergence", after gmin and source stepping had failed on the operating point. The run
now sets only the code latches, which got past that step in a hand rerun of the same deck, and leaves the synchroniser
to settle. A load that it may pass at the start carries the same codes.

## 10. Loop figures and CPU time

The runs named below are single-corner loop runs at tt_0p70V_25C of the work that became 56f01e3, and hand reruns of
their decks.

**Stand-in bias read from the previous code.** The first bias check compared the two runs' leaf errors at each code
from 2 ns after the logic set it. At coarse 12, fine 4 it read the settling run at +4.33 ps against +3.10 ps in the
whole-transistor run, a bias of -1.23 ps, and failed. The load toggles one clk_logic cycle after a code is set and the
code flops take it two line clocks later, so for about 3.3 ns the leaf still carries the previous code (fine 8 of the
fine search, +9.96 ps). With a 4 ns margin the settling run reads +2.85 ps at that code and +1.14 ps at fine 3, each
within 0.01 ps over every run of the code.

**Settling run at the default tolerances.** The settling deck of the first tt run, rerun by hand at the default
tolerances, locked at the same 302.4 ns with the same codes in 1350 s of CPU, against 1578 s with trtol=1 and
reltol=1e-4, and the time-step failure on the swap bridge, met with the third receiver, did not come back. In the
single-corner runs of 56f01e3 at the default tolerances the tt and ss settling runs locked, but at ff the window
bridge's analog output stopped high 109 ns in while the divider stand-in's win kept toggling, so the edge gate held
its window open, E stayed 0, and the lock detector declared lock on a frozen code. The new check of the stand-in
divider's win edge failed there ("no win edge in the second half of the run"). The settling run keeps trtol=1 and
reltol=1e-4 at every corner, with which the ff run of the sign-off run of e0a060d followed win to its end.

**Start away from the ambiguous point.** In the ss run of 56f01e3 the fit put the start 0.42 ps from the ambiguous
point (132.00 +- 1.00 ps), and the settling run started 1.28 ps from it, because the stand-ins and their bridges
moved the feedback 0.92 ps earlier than the fit at coarse 12, fine 7 (0.53 ps at tt, 0.27 ps at ff). A short deck of
the settling run, held at the fitted start codes for four cycles, now measures that offset, and the start codes are
chosen again with it.

**Divider start by initial condition.** A whole-transistor deck started with the divider's four flops at state 0000
by `.ic` still put its first clk_free edge at 232 ps and its first whole count at 2.41 ns, as without it, because the
supply ramp from zero overwrites the dynamic nodes. With en's count and synchroniser deposited, en already rises at
that first whole count (2.16 ns against 6.46 ns), so the initial condition saves nothing and is not used.

**Power window without its last reference edge** (power bench). The reference source of the power deck wrote only
pulses that end before the run's stop, so the last cycle of the average had no reference edge at 13.9 ns and read
697.97 uW against 703.41 uW in each settled cycle, which pulled the figure down to 702.05 uW. The source now runs
past the stop, and the two halves of the average must agree within 0.1 %.

**Line bench over its CPU budget.** The line bench took 1680 s of CPU at tt in the sign-off run of 6a2cec3 against its
1200 s, nearly all of it in the coarse and fine code runs. Those runs walked from coarse 3 to their first code (three
loads in the coarse run and four in the fine run), so that every select latch had loaded, and spaced the loads 3.8
clock cycles apart with each code changing 20 ps after its own toggle. A first attempt to load a code every two clock
edges, timed from the step runs, could not pair the output edges with their mux inputs where the mux delay exceeded
half a period, and was not kept. Each code run now starts at its first code with the code flops and select latches set
by initial condition, as the power bench and the whole-transistor run start, which took the tt bench to 1491 s in a
single-corner run beside that sign-off run. The flops' gate pulse for a load starts two to three clock cycles after
its toggle and ends half a cycle later, so the loads now come 3.2 cycles apart, and each code changes 1.1 cycles after
its toggle, between the previous pulse and its own. In single-corner runs at tt, ss and ff side by side this gave
1177, 1192 and 1280 s, and 1311, 1315 and 1395 s in the sign-off run of 779519a, against 1680, 1659 and 1781 s in that
of 6a2cec3. Each code now holds 2.6 to 4.2 line clocks, and at ss a few codes have a single clean edge over both their
visits, so the delays moved by up to 0.05 ps and the narrowest pulses by up to 0.01 points between the two sign-off
runs, and the worst select margin at ss is now the change from coarse 2 to 1 at level 1 (13.33 ps against 13.83 ps). A
check now fails a code run unless the flops held every loaded code once and in order. The bench stays above its 1200
s.

## 11. Band rule, first period and status

**Fine search in a band without fine delays** (model). The first model run of the band search in fine positions
stopped at its first sign change with "fine code 8 in band 0, whose fine line was not measured", because band search
now fine-searches each change in every band that it walks, while the model bench measures the fine line only in the
bands that can be kept. A band whose fine line was not measured now takes the nearest measured band's fine delays,
scaled by the ratio of the coarse steps, since the fine units copy the coarse cell's band load. Only the rejected
bands' change positions use them, and a rejected band lies at least 5 % from the boundary, several positions away.

**Reference loss at every model power-up** (model, found by the bring-up tests). The model's heartbeat first toggled
after 8 clk_free edges, which with the synchroniser comes after the shortest watchdog limit of 4 bus cycles, so every
model start set REF_LOST and REF_LOST_EVENT at about 31 ns and read CAUSE 3 for a moment. The RTL toggles the heartbeat
once its reset synchroniser has released, on the third clk_free edge. The model now does the same, and a model test
requires no reference loss in the first 40 bus cycles.

**Filter testbench without a reset edge.** The first run of the filter comparison printed an unknown fraction from
the first pair on, because rst_n was initialised to 0 and so never fell. It now starts unknown and is driven low.

**Gear comparison without a lock gear at a small gain.** At a half period of 28 positions the lock gear needs a
saturated run of 56 pairs, and the sequence's 30-pair runs never fired it, so the check that the sequence exercises
both gears failed. The locked runs are now sized from ceil(1536 / h) + 8 pairs.

**Band 1 within 5 % of the boundary at tt** (line bench of the sign-off run of 779519a). With the boundary at 19.23 ps,
band 1's mean step of 20.17 ps lay 4.9 % above it, short of the 5 % that the ladder keeps. The band-1 capacitors of
the coarse cell went from 1.8 to 2.0 fF on each node, and each fine unit's band-1 part from 0.9 to 1.0 fF with them.

**Checks that must fail, run on scratch copies.** The encoder fault (`tests/faults/encoder_no_negate.patch`) applied to
a copy of 24309c4 made the revised logic bench fail, among others the two band-boundary cases (CAL_FAIL read 1 where
lock was due) and the third-band case. The bring-up tests were run against twelve copies of the library, each with
one slip (a wrong wait budget, a swapped event bit, no sign extension of E, a field or shift off by one, an off-by-one
or doubled time-out, no park before the start), and each copy failed them. The gear comparison fails on a model whose
gear count is one short and on an E sequence of the wrong sign, both run in its own tests.

**Checks of the band rule, the first period and the status, run on scratch copies of bd26fc4.** Each copy carried one
slip and ran its bench once at one corner; none of them is kept.

| Slip in the copy | Bench and corner | Check that failed |
|---|---|---|
| ce_filter's gain taken from HALF_PERIOD[5:0], so 69 reads 5 | loop, ss_0p665V_125C | filter gain (5 counts per unit of E against 69), and the hold window |
| ce_encoder subtracts the orientations the wrong way round, so E changes sign | loop, ss_0p665V_125C | first period (lock at coarse 1, fine 3 against coarse 6, fine 7) |
| a walk that reaches coarse 15 starts a new walk, as before R48 | logic | walk_fail_stuck_detector (no CAL_FAIL, MODE walk) |
| CAL_FAIL driven from the clk_logic domain, ahead of the snapshot | logic | both cal_fail cases and walk_fail_stuck_detector (CAUSE 0 on the first read) |
| pairs measured during a restart counted as usable | logic | reference_loss (codes loaded in reply to the discarded pairs) |
| the return after loss of lock aims at coarse 1 | logic | initial_phases (walk not from 0/0, start 0 locked one period late) |
| HALF_LIMIT typed as 84, seven whole steps | logic | band_boundary_rejected (band 0 kept) and three cold-lock cases |
| the model's walk returns to coarse 1 | model sweep of the typical fit case | period_misses 6 of 64, where the product reads 0 |

The loop runs were stopped after their settling runs, once the checks above had printed.

## 12. Select timing and the fine line

### 12.1 Select timing

The tap mux was redesigned in scratch copies with a shadow latch per pair: the shadow takes the code while its pair's
window is shut, and the select latch takes it through full transmission gates once the window stands and the stage
output has settled. The line enable opens both latches while the line is stopped. Each attempt ran the coarse run's
first 16.5 ns (15 up changes and 4 down changes) on transistors at ss, at ss with doubled wires, at tt and at ff, and
was judged with the line bench's new measures. This first series kept the clocked inverters, and the figures below
are the worst select margin over those changes.

| Attempt | ss | ss, doubled wires | tt | ff | Cause |
|---|---|---|---|---|---|
| Select clock from the window delayed by two 1-fin inverters | not judged by the bench's measure; coarse 3 to 2 written 3 ps before its window shut | not judged | not judged | not judged | the window's 1-fin NOR rises 26 ps after its input and the delay stages take 63 ps more |
| Select clock from the stage output, code flops' clock two stages earlier | -7.8 ps | -32.3 ps | -2.1 ps | -3.8 ps | down changes wrote before the stage output settled and level-1 writes ended after the window shut, because the level-0 stage outputs rise in 62 ps (10 to 90 %) under the next level's gates |
| As above, data devices next to the stage output and 4-fin select writers | -19.6 ps | -117.2 ps | +21.3 ps | not run | the level-1 and level-2 windows stay short on the slow stage outputs, and the select move takes 29 ps at ss |
| As above, two repeater inverters after every stage of levels 0 to 2 | -4.2 ps | -24.1 ps | +25.3 ps | +24.2 ps | the window NOR still carries two gates and a delay stage, and the select move takes 29 ps at ss and up to 49 ps with doubled wires |

A fifth attempt, with the window NOR driving one inverter only and a three-stage sense of the stage output, did not
run: its deck still probed a window net that the new cell no longer has. The code arrivals of the fourth attempt lay
0 of 19 inside an open window at tt, 3 at ff, 10 at ss and 16 at ss with doubled wires, so the code flops' clock also
has to move about 40 ps earlier at ss.

A second series ran a shorter slice of the coarse run (codes 0 up to 8 and back to 0, 16 changes through every level in
both directions, in the band of the band rule) on transistors with nominal devices, judged with the line bench's own
measures in scratch decks. The figures are the worst select margin over those changes (ps).

| Attempt | tt | ss | ss, doubled wires | ff | Cause of the worst figure |
|---|---|---|---|---|---|
| Clocked inverters with the enables at the rails, a 1-fin window NOR, three sense inverters and a NOR write enable | +1.7 | -124.9 | -122.0 | +10.8 | the select moves in 42 to 48 ps at ss behind the slow NOR, and one level-2 write came after its window shut |
| A NAND and a 4-fin inverter for the write enable, 2-fin sense inverters, 3- and 4-fin writers | +8.7 | -32.8 | -126.6 | not run | the moves still take 33 ps at ss, and the stage outputs need 70 ps to settle at levels 0 and 2 |
| 2-fin shadow latch, 4- and 6-fin writers, the code flops' clock two stages earlier | +10.7 | -30.8 | -127.7 | +8.7 | the rising select has a long tail through its p writers; a switched-off branch still connects its inner nodes to the stage output through its data devices, so coarse steps spread from 19.6 to 24.1 ps at ff and leaf phases moved 4.5 ps at tt |
| The p writers opened by the enable's first gate, wider p writers, plain keepers | not judged | not judged | not judged | not judged | a junction expression without brackets gave the writers areas of square metres |
| One inverter and one transmission gate for each branch | +7.7 | -5.5 | -21.2 | +5.3 | level 2 at ss, whose window is 90 ps while its output settles 69 ps into it; leaf phases within 1.0 ps at tt and ff |
| 2-fin window gates above level 0, a faster sense at level 2, an 8-fin enable | +3.8 | -0.6 | -20.2 | +2.3 | down changes at ff start 2 to 5 ps after their output settled, and level 2 at ss ends after its window |
| 6- and 8-fin writers, 2-fin keepers, a 10-fin enable | +5.9 | -2.4 | -21.2 | +4.4 | the move takes 25 ps at ss whatever the writers; the power row read 981 uW at tt |
| 3-fin inverters at level 0, faster senses at levels 0 to 2, 5-fin level 2 | not run | +0.6 | not run | +2.8 | met, but the enables and writers switch every cycle in every pair with a window, and with smaller writers (+2.3 ss, +1.7 ff) the power row read 978.9 uW at tt before the fine line's 41 uW |
| As above, the enable gated by a compare of the shadow with the select | +10.6 | -123.8 | not run | +7.6 | the compare read the shadow's buffered output, so a code arriving near the window's start at ss reached the enable 40 ps after the stage output settled, and one write came after its window shut |
| The compare reading the select two gates late and the shadow node itself | +10.6 | -18.9 | see the line bench | +6.6 | kept: power 918.0 uW at tt with the fine line; a code arriving near the window's start at ss still reaches the enable about 27 ps after the stage output settled |

The design that is kept is the last one. Its line bench figures are in the datasheet (section 3.3).

A third series changed how the shadow and the write enable take their timing, on the kept design's sizes, and was
judged first on the same short slice of the coarse run (nominal devices, schematic):

- Each stage exposes its two inverted inputs, and the level-0 and level-2 latches read those instead of the taps.
  The shadow is open only while both of the pair's inputs stand at the level opposite to the window (an OAI gate,
  or while en is low), so it shuts one gate after the first input leaves that level, a coarse step before the
  window; a code that comes later waits one period. The write enable is a NAND of the settling sense, an armed
  signal (an AND of the window inputs) and the compare. On the slice this read -9.2 ps at ss (up changes +4.7 to
  +16.1 ps, down changes -9.2 to +2.0 ps; narrowest pulse 40.0 to 40.8 %).
- The same with every stage's p devices widened against its n devices, so that the stage output settles earlier:
  +8.7 ps at tt and +5.3 ps at ff, but the narrowest pulse fell to 36.6 % at ss, because every widened device serves
  the same edge of the tap.
- The first of these at ss with doubled wires latched no edge at level 1, pair 0: the shadow gate's two series 1-fin
  p devices never lifted the shadow clock above 0.38 V inside level 1's short window of both inputs low.
- With 2- and 3-fin series p devices in the shadow gate, a 12-fin enable NAND and a 6-fin enable inverter, the whole
  line bench at ss_0p665V_125C (`signoff sim`, nominal wires) failed to measure: the bench takes an edge as clean
  half a period after its code changed, and 12 of the 32 coarse changes now wait a period for their select, so the
  old tap's edge was taken for the new code's. Reading the same runs in a scratch script with clean edges 50 ps
  later gave -37.8 ps (2-fin, coarse 12 to 11, level 2) and -37.6 ps (3-fin, coarse 4 to 5, level 0), writes that
  ended after their windows shut, and the level-0 down changes ended from 0.5 ps after to 2.8 ps before their
  windows shut. With doubled wires the fine run's
  carry left no clean edge at fine 15 that came from the right tap, and with 3-fin devices the power-up run's edges
  after en's return departed 13.01 ps from their code's delay against 10.33 ps.

None of these was kept. On the line bench runs of the sign-off run of d9a24fe the codes arrive about 118 ps after their window opened at ff,
165 ps at tt and 250 ps at ss, nearly in proportion to the gate delay, because the code flops are clocked from the
mux output's falling edge and the period does not scale. A further attempt moved them earlier on the kept mux: the
code flops' clock gate became a transmission gate on a 6-fin clock inverter instead of a NAND and an inverter. The
line bench (`signoff sim`, schematic, nominal devices) read -15.1 ps at ss, +10.8 ps at tt and +6.7 ps at ff, and at
ss with doubled wires the flops held coarse 12 where 13 was loaded, so it was not kept. Its ss run shows what limits
the slow corner besides the arrival:

- The up changes, whose codes arrived 15 to 49 ps before their window, started their selects 21 to 38 ps after the
  stage output had settled (about 43 ps into a window of about 107 ps at coarse 0 to 1), and every move took 27.5 to
  30 ps, so they ended from 1.8 ps late to 8.6 ps early.
- A down change settles later, because the old branch is the later tap: codes that arrived 6 to 27 ps before their
  window started their selects 14 to 23 ps after the settling and ended from 6.9 ps after to 0.5 ps before the
  window shut.
- The 4 codes that arrived 2 to 7 ps into an open window were written in it and ended 10.6 to 15.1 ps late.

At ss the stage output's settling, the sense and enable after it and the move itself fill the window even when the
code is already waiting, so codes that arrive earlier remove only the third case. The next attempt is a stage output
that settles sooner after its later input and a shorter move, together with codes that arrive before the window.

### 12.2 Fine line

A first redesign of the fine line found the cause of R74. Each unit's band capacitor sat behind the unit's
transmission gate and then its band switch, so the fast edges of the low codes saw less of it than the slow edges of
the high codes (ff band 3 steps 1.13 to 2.19 ps in a scratch deck). Band 0, which has no band capacitor, measured
1.009. Moving each band capacitor behind a single band switch on the node, with three half units always on, gave
1.008 to 1.013 at every corner, but added about 79 uW to the coarse line and 106 uW to the fine line at tt, and with
doubled wires the path from the tap to the output buffer passed the line bench's 280 ps pairing limit at fine codes
13 to 15 at ss. It was not kept. A version with one half unit always on read 1.019 at tt and saved about 30 uW.

The design that is kept hangs each half unit's band capacitors on the line node behind one n-type switch, on only
while both the unit's bit and the band bit are set. The attempts on the way are below. Each was run on a scratch deck
(the fine line behind a copy of the mux output stage, static codes, the output buffer and the tree as load,
schematic, nominal devices), which gave 1.124, 1.029 and 1.207 at tt, ss and ff on the circuits of 8766d8f against the
bench's 1.122, 1.028 and 1.217.

| Attempt | Figure | Cause |
|---|---|---|
| Band capacitors on one node only, behind the gate | 1.086 and 1.100 at tt | the extra capacitance behind the gate hides the whole unit, not only the capacitor |
| Gate load as MOS varactors | 3.2 ps of fine range at ss band 0, 1.107 at tt | too little capacitance for the range |
| Capacitors on the node, 2- and 3-fin switches | 1.045 tt, 1.056 ff, 1.020 ss, path 7.6 ps longer at ss | the narrow switches hide part of the capacitor at fast edges |
| Same with 4- and 6-fin switches | 1.026 tt, 1.027 ff, 44 uW more | the switch junctions load band 0 |
| Complementary band switches | 1.051 at tt, no clean edge at ff | the p device adds a slow branch |
| 6-fin unit gates | 1.0074 at ss, path 13.5 ps longer | |
| 6-fin gates and 4- and 6-fin switches | 1.014 tt, 1.010 ss, path 20.8 ps longer at ss (over 280 ps), 62 uW more | |
| 4-fin gates with a 4-fin junction device | 1.031 at tt, largest step 2.009 ps at ss with doubled wires | |
| Unit without a junction part | k_f in band 0 of 1.00 at tt and 0.97 at ss | the coarse node's drains are not copied |
| Band-2 unit capacitor 0.77 fF | k_f 1.373 at ff band 2 | |
| Coarse band switches of 3 and 5 fins | tt band 1 at -2.2 % (2.0 fF) and +1.2 % (2.8 fF) from the boundary | |
| Coarse 4- and 4-fin switches with 2.4 fF | tt band 1 at +5.0 % | too close to the band rule's margin |
| Line bench at ff with 2-fin band-1 switches in the units | fine_linearity 1.0309 | the narrow switch hides part of band 1's capacitor at ff |

With doubled wires at ss the fine range grows 12.6 % against the coarse step's 5.4 %, because every unit carries its
own wires, so k_f rises about 7 % there and the largest fine step read 1.975 ps in the scratch deck. A smaller unit
would put k_f at ss below 1.2 with nominal wires.

### 12.3 Runs in which the new checks must fail

The line bench's new measures were applied to the recorded line runs of the sign-off run of 8412089, whose circuits
are the ones in the product. Each of them fails there as the review found: select_edges -38.4, -68.5 and -27.3 ps at
tt, ss and ff (every coarse 3 to 2 change written before its stage output settled), change_phases 3.59, 13.71 and
2.42 ps (every down change at ss cut by 4.5 to 13.7 ps), and fine_linearity 1.122 and 1.217 at tt and ff. The
line bench of the sign-off run of 8766d8f printed the same figures. The excursion measure reads 0.10 to 0.19 % there
and fails on the test's runt to 40 % of the supply. A scratch copy of 8766d8f with the output buffer's pull-up cut
from 4 fins to 1 (line bench at ff_0p735V_m40C, `signoff sim`) did not make the excursion or the root's pulse fail:
the root still reached its rail in every phase (0.26 %, narrowest pulse 43.4 %). A planted run in which they must
fail is still to be found, and stands in the pending list. The tests of the new measures were run against 19 slips in the measuring code (a sign, a factor of 2, a swapped rail, window or edge), and
each slip failed a test.

### 12.4 Loop bench line fit at ss

A sign-off run of these circuits from a commit that did not land stopped the loop bench at ss in its band probe: band
1's code 15 left the tree 2016 ps into a 2000 ps probe run, because the 3-fin level-0 inverters of the tap mux load
every tap and band 1 now steps 30.5 ps at ss. The probe's default window was raised from four reference periods to
five. The failing probe deck, rerun alone with the longer stop, read 645.4 ps from the line input to the tap and 65.4
ps from the buffer to the feedback pin. The sign-off run of d9a24fe ran the whole loop bench on this change, and the
band probe passed at every corner.

### 12.5 Loop bench whole-transistor start at ff

The sign-off run of the circuits of d9a24fe before this change, from a commit that did not land, failed the lock row
at ff_0p735V_m40C on the loop bench's own check: the whole-transistor run made 3 filter updates and judged none. The
settling run had settled at band 3, coarse 3, fine 0, with its mean below the balance, so the start went to the other
side of the dither pair and landed on the partner code 3/3/1, 0.97 ps from the balance, inside the 1 ps within which
an update is not judged. The start is now one fine code beyond the settled code and its dither partner, on the side
away from the balance (3/3/2 at ff), also where the settled code is at the end of the fine range, and the start-code
tests cover those ends. The loop bench alone at ff (`signoff sim`) then judged 2 of 4 updates, both correcting, and
so did the sign-off run of d9a24fe at every corner.

## 13. Detector repairs

### 13.1 Edge gate open margin

The open signal has to stand at its rail before the edge that the gate passes, or the c-to-g delay follows the open
margin (-0.15 ps per ps) and whatever moves that margin reaches the offset uncancelled. On the circuits of d9a24fe
the feedback at 52 % duty took the worst-rest seed's open margin at ss to +0.94 and -1.74 ps, and that seed's offset
moved from +2.430 ps at 48 % to +0.118 ps at 52 %, 0.64 ps per percent of duty (stdc bench with its duty runs,
`signoff sim` at ss_0p665V_125C, seed 17).

The repair takes the time from the interchange. Its output buffer now has four stages, which delay c by about 12 ps
at ss, and the edge gate's replica drops its two plain inverters, so the retime clock stays where it was against the
reference edge while the passed edge comes later. The open flop's output stack, discharge and open inverter are
widened for speed, and a 1-fin copy of open clocks the close flop, so that open's fast edge and its glitch stay away
from that flop. The stdc bench on the circuits of 4848a53 reads an open margin of 53.4, 32.4 and 72.6 ps at tt, ss
and ff, a duty shift of 0.019, 0.038 and 0.019 ps per percent, and the ambiguous point at 126.5 ps at every corner.

The attempts below were judged in scratch decks built from the stdc bench's pair deck and mismatch draws at ss, by
open's 90 % crossing against the passed edge over seeds 1 to 20, before the bench had the measure.

| Attempt | Figure at ss | Cause |
|---|---|---|
| Faster open flop, replica unchanged | ambiguous point below the ramp's start at 119 ps | the heavier clock load delayed ck by 7 ps |
| Four-stage interchange with a 2-fin first p-device | ambiguous point under 120.5 ps, 84 uW | c's low time fell from 110 to 81 ps |
| Weak untimed devices and a five-stage replica | -3.6 ps on nominal devices, 97 uW | c's low time fell to 92 ps |
| Three-stage replica, 1-fin flop input | 18.6 ps, ambiguous point 121.7 ps | the flop itself still took most of the half period |
| As above with a 3-fin flop input and an 8-fin output stack | 22.3 ps, ambiguous point 125.3 ps | the flop's output node leaked, so open stood at 14 % while the clock was low |
| A keeper on the flop's output node | about 10 ps less than without it | the keeper fought every write |
| A 12-fin output stack | not judged | open stood at 48 % of the supply while the clock was low |
| A 4-fin flop input | about 2.5 ps less once the ambiguous point was re-trimmed | the heavier load on win delayed win |
| 16-fin clock drivers, 24-fin open driver, 6- or 8-fin first p-device | 2 ps less or no gain once re-trimmed | clock and pass-gate loads grew with them |
| A 3-3-3 replica stack | ambiguous point 131.3, 128.9 and 126.5 ps at ss, tt and ff | only the 3-3-2 stack tracks the divider over the corners |

The kept gate glitches open to about 60 % of the supply at each retime edge that samples win low, while c is low,
and at 125 C open leaks up to about 15 % while the clock is low. Neither reaches the NAND while c is low.

### 13.2 Interchange output stage and the rest row

The interchange's first output stage was 2n/2p on the pass gates. On a mismatch draw outside the project's seeds its
two n-devices put c1 and c2 4.8 ps apart in both swap states, a dead band of 12.07 ps at ss (design review, R68).
Its timed n-device now has 8 fins and its p-device 4, so the pass gates carry 12 fins of gate where they carried 4,
and the three stages behind it are 8n/8p. This is the third attempt at the rest row. The first was the edge gate's
12/8/8-fin NAND with 16-fin g drivers and 6 fF on g (2.19 ps at tt and 2.50 ps at ss by the earlier brackets), the
second 10 fF on g (1.64, 2.41 and 0.90 ps at tt, ss and ff by the edge bisection, sign-off run of d9a24fe). The
table gives the stdc bench before (sign-off run of d9a24fe) and after (circuits of 4848a53, `signoff sim` at each
corner).

| Corner | Offset before, after | Rest before, after | sigma_T before, after | Detector power before, after |
|---|---|---|---|---|
| tt_0p70V_25C | 1.19, 1.44 ps | 1.64, 1.65 ps | 2.63, 2.71 ps | 49.6, 94.0 uW |
| ss_0p665V_125C | 1.65, 2.14 ps | 2.41, 2.41 ps | 3.88, 4.02 ps | 44.9, 88.4 uW |
| ff_0p735V_m40C | 0.76, 0.98 ps | 0.90, 1.06 ps | 1.52, 1.34 ps | 56.4, 105.1 uW |

The side split fell. On these circuits the censored one-orientation fit, which the bench no longer reports, gave
4.21 ps at ss against 7.29 ps before (stdc bench before its bracketing rule, `signoff sim` at ss). The rest did not
gain, because at ss it is now set by seed 20's offset of -2.01 ps plus 0.40 ps of half dead band. With every other
block's mismatch set to zero on that draw, the receivers alone give 1.58 ps and the pass gates 0.51 ps (scratch
decks at ss).

The offset got worse by 0.25, 0.49 and 0.22 ps at tt, ss and ff. The bench draws each seed's mismatch instance by
instance in name order, and the edge gate and the interchange come before the receivers, so their new device counts
gave the receivers new draws: seed 20 is now the worst at every corner. With the receivers' draws held fixed in
scratch decks at ss, the heavier first stage moved the receiver-only offset from 0.64 to 0.70 ps rms, about a tenth
of the change. The offset and the rest stay in the pending list, and the front with the switch on the pins
(architecture, section 1.1) is what removes the receivers' share.

### 13.3 Runs in which the new checks must fail

The stdc bench with its open-margin measure and duty runs was run on the circuits of d9a24fe. At ss_0p665V_125C it
stopped on an edge passed before open stood at 90 % (-3.04 ps, seed 15, side 2) after printing a duty shift of
0.64 ps per percent, so both open_margin and duty_shift fail there. At tt it read +32.37 ps and 0.019 ps per percent.
No arbiter contradicted itself in any run, so the closing of a narrow contradiction is covered by the stdc tests
alone, with the review's own sequence (a flip 0.009 ps wide closes and is printed, one 0.43 ps wide fails).

## 14. Strapped start

### 14.1 One load from the reset codes

With CTRL_RESET at ENABLE | HOLD, band 0, coarse 6, fine 6 (32'h0047_6603), the sequencer reset its codes to the
strap and marked them changed, while rst_n cleared the code flops to band 0, coarse 0, fine 0. The first clk_logic
edge after en's rise therefore loaded coarse 6 and fine 6 in one load, two Gray bits and 78 fine positions from the
flops' codes. At ss_0p665V_125C the level-0 select took its bit, but the level-2 pair's inputs then lay five taps
apart, low together for about 20 ps a period against the 43 ps a stage output needs to settle, so the write never
fired and the line kept the delay of coarse 1. The benches had not seen it. The RTL testbenches forgot the line at
power-up and expected the strap on the outputs after reset, the loop bench starts its flops and latches at the start
codes by initial condition, and the line bench's runs start at their first code.

The sequencer now resets its codes to band 0, coarse 0, fine 0 whatever CTRL_RESET holds, and every strap starts by
walking to its target one step a load (the preset codes for HOLD, then tracking). The loop bench's wrappers deposit
the sequencer's codes where they start the flops at the start codes, and tracking for a HOLD start, so its runs start
as before. The model's bandwidth and step analyses deposit tracking at their codes in the same way, and their figures
on a typical plant are unchanged to the last digit (one run of each on the parent commit and on the repair).

### 14.2 Runs in which the new checks must fail

The RTL testbenches' line model now holds the code flops' reset codes from rst_n, and tb_reset also judges every
load. On the logic of bb1a816 five tests fail: the reset test with both HOLD straps (coarse 6 with fine 8 and with
fine 6), the held start with both, and the preset start at band 2, coarse 9, fine 13, each on the one-step rule. On
the repaired logic all pass.

The line bench's strapped-start run was run at ss_0p665V_125C (`signoff sim`) on a scratch clone with the logic of
bb1a816. The logic made one load to 0/6/6, and the line's edges there came 249.0 ps after the line input against the
line's own 353.96 ps, 105.03 ps off against a limit of 10.51 ps, so the bench failed on the departure and on the step
rule. With the repaired logic the same bench held all nine codes of the walk within 0.99 ps.

### 14.3 Loop bench starts through reset

The sign-off run of f4be68c failed the loop bench at every corner. The wrapper deposited the sequencer's codes only
when rst_n rose, so from the reset at 60 ps to its release the logic drove band 0, coarse 0, fine 0. At tt and ff the
settling run's band check saw band 0 beside the start band (bands 1 and 3). At ss, where the start band is 0, the
whole-transistor run stopped with no feedback edge near the detection at 5604 ps. That run ties the analog top's
rst_n inactive, starts the code flops at the start codes by initial condition, and leaves their load synchroniser to
settle by itself, so a load that the synchroniser passes while it settles takes whatever codes the logic drives. The
flops' codes were not probed in that run, so this cause is inferred from the failure and the deck. The wrapper now
holds the sequencer's codes at the start codes from time 0 through reset and releases them just after rst_n rises,
and the wrapper's Icarus test reads the codes in the middle of reset. On a scratch copy whose wrapper deposits the
codes only at rst_n's release, that test fails in both of its cases (band 0, coarse 0, fine 0 in reset against the
start codes 2/9/5).