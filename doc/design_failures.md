# Design failures

Each entry is a failure met while building redramp, with its cause and the fix. Open ones say so.

## Ladder taps one segment off

The first whole-circuit run at typ (with early comparators) swung RAMP from 0.18 to 0.82 V. The ladder's taps
had been counted two and five segments down from VREF, which puts VH at 4/6 and VL at 1/6 of VREF. VH now sits
one segment below VREF and VL two segments above VSS (5/6 and 2/6, so 1.0 V and 0.4 V).

## First period twice as long after power-down

With VBP pulled to VDD in power-down, the first charge started 0.5 us after PD fell and the first period was
1.08 us against 0.50 us (typ, schematic, with early comparators). The PMOS reference has an estimated 10 pF of
array gates on VBP, and its 10 uA needed that long to bring VBP down by 1.05 V. One unit of the NMOS copy
(0.35 uA) now stays on in power-down and keeps VBP within 0.18 V of its working level. That left the first period 620 ns against a final 487 ns at typ (wake bench, schematic), still 25 to 28% long
over the corners, because the charge array's current started about 100 ns after CLK rose while its cascode gate
line came down from VDD.

Two changes closed it. The cascode units went from 8/1.5 to 2/0.5, which cuts the gate capacitance on the lines
by twelve, and that alone brought the first period to 11.8% long at typ. Then the latch gained HOLD. After PD
falls, HOLD keeps RAMP on the VL tap, CLK low and the charge array on its dump until READY rises. READY comes from
a replica charge unit in the bias that fills a 8 um MIM plate, so it rises only once VBP and VCP carry the arrays'
current (about 0.3 us). The first period is now 1.2 to 1.5% short of the final one, because the first ramp
starts at VL without the loop's undershoot (wake bench, schematic: -1.21% typ, -1.53% slow_cold, -1.29%
fast_hot), and the project's row first_period holds it within 3%.

## Power-down current of the logic at fast_hot

The pd bench gave 2.73 uA at fast_hot against 2 uA (schematic, with early comparators). A run with one supply
source per block showed 1.53 uA in the latch, 0.47 uA in the core and 0.52 uA in the bias, nearly all of it
leakage of minimum-length gates at ff and 105 C, apart from the bias's 0.35 uA keep-alive above. The logic of
the latch, the core and the bias now uses L = 0.35 um, and the same run gave 0.57 uA in all.

## Comparator offset with diode-loaded stages

Early comparators with push-pull stages on diode loads tripped 4 to 9 mV off their thresholds over the corners,
because the kit's devices lose about 3% of current per 0.3 V of drain voltage even at L = 1.5 um. The first stage
is now a pair with a mirror load and a gain of about 40, so the later stages' errors are divided by it. The
offset is within 1 mV at every corner (cmp_delay bench, schematic).

## Comparator leakage path in power-down

Pulling the first stage's output of cmp_h low in power-down opened a path from the mirror through the input
device whose gate sits at VL, 0.14 uA at fast_hot. That node is left undriven now, and the later stages hold HIB
high.

## Reversal step larger than its budget

The first core bench left a step on RAMP of -6.2 mV at the top reversal at typ, -15.1 mV at slow_cold and
+3.5 mV at fast_hot, and +1.4 to +2.7 mV at the bottom (make blocks, schematic), against the 2 mV budget of
the plan. The discharge array's output node carried about 130 fF of cascode drains. While the array is idle
that node rests at the dump level, which was VDD less a PMOS VSG, and it must jump to VH when the array rejoins
RAMP. The dump level is 0.57 V at slow_cold and 1.27 V at fast_hot, not the 0.4 and 1.0 V that the first notes
gave. The same node follows RAMP through the triode NMOS switch while discharging, which made the falling slope
5% shallower than the rising one at typ. Three attempts were made (core bench, top step at typ, slow_cold and
fast_hot):

1. Cascode units of 2/0.5 in place of 8/1.5, a quarter of the drain area: -1.6 and -6.8 mV at typ and slow_cold
   on the schematic, and -2.6, -11.0 and +3.6 mV on the extracted core, whose wiring adds 40 fF to the node.
   The two slopes now differ by 1.5%.
2. The dump node held by a low-Vt NMOS follower from VREF (W = 20 um) in place of the PMOS diode, so its level
   no longer moves with VDD: -3.2, -2.7 and -4.0 mV on the schematic.
3. The follower widened to 60 um for a smaller VGS: -2.5, -1.7 and -3.1 mV on the schematic.

The design keeps attempt 3. On the extracted core the top step is -4.4 mV at typ, -3.5 mV at slow_cold and
-5.4 mV at fast_hot, and the bottom step -0.3 to -2.0 mV (core bench, extracted core). That is still twice the
plan's budget, but it no longer changes sign between corners and its worst case fell from 11 to 5.4 mV, because
the dump level sits about 0.1 V under VH everywhere. The model takes the step from the core bench.

## Restart after a short PD pulse

The wake bench's second case takes PD high for 0.5 us just as RAMP turns at VH. The plan held RAMP at the VL tap
at once, and the review found that the first cycle then starts 60 to 95 mV above VL. PD now forces a discharge,
and the latch parks the blocks only once RAMP is below VL. The project's row holds the restart within 5 mV of the
VL tap as it stood before the pulse. These attempts were run at the three corners (schematic):

1. Parking with the charge array left on RAMP: +5.9 to +7.1 mV. Switching the array's cascode gates to VDD
   pushed about 0.1 pC from its output through the steering switch into RAMP and the tap.
2. The charge array steered to its dump while parked: -5.7 mV at typ.
3. As 2, with 6 pF on the VL tap in place of 2 pF: -4.2 to -5.6 mV, for 2,000 um² more MIM.
4. As 3, with the discharge array steered to its dump on PARK as well: -4.8 to -6.8 mV, and -5.6 to -9.1 mV
   with the tap back at 2 pF.

The first design kept attempt 2 (-5.7 mV at typ, -7.4 mV at slow_cold, -4.9 mV at fast_hot). The cause that
remained was the loop's own undershoot. Parking happens about 15 mV below VL, the tap (53 kOhm) takes that charge
from RAMP's 4.1 pF, and it recovers with 0.32 us, so 0.25 us after parking the start was still 5 to 7 mV low.

5. HOLD (see "First period twice as long after power-down") keeps RAMP on the tap for about 0.3 us more after PD
   falls, and the start is now taken where the first ramp really begins, at the first CLK rising edge. With a
   4.4 um READY plate the start was -6.1 mV at slow_cold, with 6.2 um -5.1 mV, and with an 8 um plate -2.7 mV
   at typ, -4.0 mV at slow_cold and -1.5 mV at fast_hot (wake bench, schematic).
6. On the drawn leaves, run G read -5.05 mV at slow_cold in the 4 MHz part, where the benches' earlier step
   setting had read -4.96 mV. With the restart's transient at a step cap of 1/(4000 fclk) it is -5.04 mV, and
   -5.12 mV with the 4 MHz core's earlier 13.7 um plates (run V): the row was missed before the plates moved,
   and the coarser setting hid it. When HOLD let go, RAMP still sat 3.7 mV low on the recovering tap, and the
   steering's charge at the CLK edge took 1.4 mV more. Square READY plates of 9 and 10 um gave -4.1 and
   -3.4 mV but reached the rail's via2 (DRC). The plate is now 12 um along the bias's rows by 8 um, which
   holds HOLD about 150 ns longer: -3.50, -4.07 and -3.44 mV at slow_cold in the 4, 1 and 2 MHz parts (run V),
   and the 1 MHz part's wake-up there takes 1.62 us against 2 us.

## Array units not the devices that would be drawn

Imin was one 208 um device and the branches 8, 16 and 32 um ones. The kit's current per um depends on W, so
the branches weighed 1.115, 2.108 and 4.098 units, and the largest code step reached 3.995% at tt, -40 C. Every
mirror source and cascode of the arrays and the bias stacks is now a repeated unit (8/3 source, 2/0.5 cascode),
typed out by cells/generate.py, and the bias's reference stack is 29 of the same units. Code 4 then runs at
2.064 MHz at typ (osc bench, schematic), the plan's ratio of 26 to 29 units.

`make sizes` still flags the 2/0.5 cascode unit, whose W is under the sizing rule's 7 um and whose L sits on a
model bin edge. That rule guards the ratio between mirror devices of unlike widths, and every cascode of the
arrays and the bias is the same unit, so the flag is left standing rather than the cascodes widened, which
would bring back their drain and gate capacitance.

## Headroom sweep stepping gmin at every point

Under the kit's compatibility mode (ngbehavior hsa), the headroom bench's DC sweep of RAMP fell back to gmin
stepping at nearly every point, and one sweep of 500 points took 221 s at slow_cold where the same deck without
that mode took 6 s. A shunt to every node made it worse, and a smaller gmin only stopped the stepping. The
sweep is now a 2 ms transient ramp of RAMP, linearized onto one voltage grid for all codes, and the whole bench
takes about 30 s a corner. The MIM's displacement current at that slope is 3 nA, 0.03% of Imin, and it cancels
in every branch current.

## Final window of the wake bench too short at slow_cold

With HOLD lengthened to about 0.3 us the wake bench failed at slow_cold, because its final window (4.5 to 6.5 us)
held three CLK rising edges, two whole periods of 544 ns, where the measurement needs three. Two microseconds
hold only 3.7 such periods, so the phase decides. The first case now runs to 7 us and the final window is 4.5 to
7 us, which holds three whole periods of up to 0.63 us at any phase.

## RAMP capacitance from the MIM's top plate contact

The first drawn core put 186 fF of wiring on RAMP, about 5% of the timing capacitor. Magic counts metal-4 over
the bottom plate as RAMP-to-VSS capacitance even where the capacitor layer lies between them, about 40 fF for
each fully covered plate. The top plates are now contacted at their inner corners only, with RAMP brought in
through the gap, and the extraction gives 15 fF on RAMP.

## Trim window moved by the new comparators

The comparators sized for 2 mV of random offset put a larger pair on RAMP (cmp_l's input is about 150 fF at its
trip point) and take 4.8 to 7.0 ns. Every frequency fell by about 3.5%, and slow_cold's best code (7) ran at
1.932 MHz, 3.4% low, while fast_hot's code 0 ran at 1.928 MHz (trim bench, extracted core). The window was still
symmetric, so the MIM plates went from 21.5 to 21.05 um, which takes about 0.15 pF off RAMP and raises every
frequency by 3.6%.

## Comparator offset over its budget (open)

The first landing's pairs (3.2/0.35 NMOS and 6/0.35 PMOS) gave about 9 mV of random offset each, and 20 osc
samples swung RAMP 0.606 to 0.651 V. The pairs are now 24/0.5 NMOS and 120/0.5 low-Vt PMOS a side, with longer
mirror loads, and the cmp_delay bench gives 2.5 mV (cmp_h) and 2.4 mV (cmp_l) sigma over 19 samples at typ
(schematic), against the 2 mV of the review's budget. The remainder comes from the later stages, whose share a
longer first-stage load would cut at the cost of delay, and cmp_l's delay already reaches 7.0 ns at ss, 1.62 V,
105 C. The swing rows hold over mismatch (3.3 mV sigma, 0.625 to 0.646 V at three sigma), so the budget is left
open for the 4 MHz variant's comparators.

## Comparator delay at the slow, hot crossing

At ss, 1.62 V, 105 C with high R and C, a crossing that the sign-off corners leave out, the cmp_delay bench
gives 6.43 ns for cmp_h and 6.88 ns for cmp_l on its 2.5 mV/ns ramp (`make crossings`, doc/crossings.md),
against the plan's 3.5 to 6 ns for each comparator. The tails take a fixed share of IBIAS, so nothing
speeds the stages up where slow devices meet a hot die and a low supply. The causes inside the comparators
were not separated by further runs. The loop is slower there but the trim absorbs it: the trim bench at the same crossing
meets every trim row (best code 7, 0.66% off 2.00 MHz, steps 2.98 to 3.60%, swing 0.634 to 0.642 V). The
period model takes each corner's delays from its own block runs, so the delay is carried where it acts. No
change was made; the 4 MHz variant needs faster comparators anyway and is listed as pending.

## Loop delay over the plan's budget

The model bench's delay runs time each code from RAMP crossing a threshold to the reversal of CHGB, with
RAMP at that code's own slope. That loop delay is 7.0 to 7.4 ns at typ, 7.9 to 8.3 ns at slow_cold and 5.7
to 6.7 ns at fast_hot, against the plan's 4 to 7 ns. The comparators alone take 4.8 to 6.1 ns on the
cmp_delay bench's 2.5 mV/ns ramp, and the latch adds the rest. The frequency
plan was re-centred on the measured frequencies after the comparators changed (Design failures, "Trim
window moved by the new comparators"), so the trim still brings every corner, crossing and mismatch sample
within 1.8% of 2.00 MHz, and the swing stays within 0.62 to 0.65 V. The delay is left as it is and carried
by the model, which takes it at each code's slope.

## Reversal step read low by a short fit

The core bench fits lines to RAMP 10 to 60 ns on each side of a reversal and gave a top step of -3.5 to
-5.4 mV. After a reversal the new array current takes tens of ns to settle, so the ramp's start is bent and
a fit that begins 10 ns after the reversal misses part of the step. The model bench instead takes the step
as the level from which the next ramp, at its steady slope, reaches the far threshold when it does. By
that definition the top step is -8.1 to -9.0 mV at typ, -2.7 to -2.9 mV at slow_cold and -8.4 to -10.0 mV
at fast_hot, and the bottom step +0.5 to +1.9 mV. The model puts the step into the period with that
definition, and model_match holds it to the whole circuit.

## Model temperature lost at each reset

The model bench repeats its block runs at -40, 27 and 105 C in one ngspice process per run, setting the
temperature with `option temp=` in the control block. ngspice's `reset` reloads the header's `.temp`, so
every analysis after the first ran at the corner's own temperature and the first tempco figures were
wrong. The bench now sets the temperature after each `reset` and checks the "Doing analysis at TEMP"
line of every log against the temperature that it asked for.

## Whole-circuit window too short at slow_cold

The model bench's whole-circuit runs first measured four full CLK periods between 1.5 and 4.2 us. At
slow_cold, code 0 runs at 1.60 MHz, so the window holds 4.3 periods and, with the wrong phase, only three
full ones, and the bench stopped with too few edges. Three full periods are now required; the period is
steady within about 0.06% from 1.2 us, so three give the mean to well under the model's 1%.

## Yield record without its nominal run

The first `make yield` asked signoff for the model bench's block runs over 30 samples at typ and took the
nominal typ run from the same call. A bench with no row of its own gets only its samples from `--samples`,
so it would have found no nominal run to read. The run was stopped once its folders showed this, and started again. The nominal runs of all three corners now come
from the second call, `--samples 0` at typ, slow_cold and fast_hot.

## Reversal step after the core was redrawn

The second landing's review found that the drawn core's nout and pout tracks (243 um, 41 fF each) doubled the
top reversal step on the extraction. The steering pairs, hold switch and dump holders were moved to the rows'
output end, which shortened nout to 163 um, but the top step at typ only went from -5.1 to -4.7 mV (core
bench, extracted core). The units' source and drain strips had been drawn 0.5 um wide where the schematic
gives them 0.29 um (ad = 0.58), and 33 cascode drains on each output node made up the difference in junction
capacitance. The strips are now drawn at the schematic's width, which also made the cell 20 um narrower.

Moving the cascode gate lines out of the track bank then put the middle-node track beside nout, whose
coupling to it rose from 3.6 to 12.0 fF, while nout as a whole only fell from 33.2 to 30.5 fF. Guard tracks
bought little (41.0 to 38.7 fF in a trial with one to three of them), because nout couples to whatever runs
beside it for 160 um. The middle nodes now run over the source units as the gate lines do, and nout carries
24.8 fF and pout 26.1 fF.

The top step is now -3.8 mV at typ, -2.2 mV at slow_cold and -4.7 mV at fast_hot, and the bottom step -1.0 to
-1.3 mV (core bench, extracted 2 MHz core). With nout's wiring deleted from the extraction the typ step is
-2.3 mV, so the rest comes from nout swinging about 0.25 V between the dump level and VH at each reversal,
which only a circuit change to the dump holder can remove. The model carries the step, and the 1 MHz part,
whose capacitor is twice as large, sees half of it.

## Drawing slips in the redrawn core

Three slips were caught by the checks while the core was redrawn. RAMP's met2 track stopped short of its new
met4 riser, so the via2 had no met2 under it (KLayout via2.4_a, Magic via2.4a) and LVS split RAMP from the
switch drains; the track now runs to the riser. The middle nodes' met1 landing pads were 0.26 by 0.305 um,
which broke the met1 minimum area and the via1 enclosure 66 times; they are 0.5 um long now. Two guard tracks
around RAMP moved it up the bank, so the drain stubs of XSNR and XHLD ran longer beside their own gate stubs
(CHGB from 0.3 to 0.7 fF onto RAMP, HOLD from 0.2 to 0.6 fF), and RAMP went back to one guard track.

## Comparators too slow for the 4 MHz part

With the 2 MHz comparators and latch the 4 MHz part swung RAMP 0.666 V at typ (osc bench, schematic), over
0.66 V, because the loop takes 5.7 to 8.3 ns and the ramp is twice as steep. In the first sizing runs for the 4 MHz
part the delay hardly fell with the slope (5.5 to 5.1 ns from 4.0 to 6.4 mV/ns). The cause
was that the comparators' resting nodes sat far from their trip points: cmp_l's first-stage output rested
near VSS and had to slew 0.6 V at each crossing, and the mirrors that the 2 mV offset budget makes large
swung from off to their trip current. The 4 MHz comparators keep each mirror at half the tail current at
rest, with a follower (keeper) whose drain is on the mirror node in cmp_h and on the tail in cmp_l. A keeper
fed from VDD in cmp_l first doubled its resting current, which is why its drain moved to the tail. The later
stages are loaded by 1/0.5 copies of a local diode instead of 8/1.5 bias units, about 1 fF of gate a node
in place of 6 fF, and the latch's set and reset paths became two complex gates with CHGB one gate after chg,
at L = 0.15 on the path devices only. The loop from a threshold crossing to CHGB is now 3.0 to 3.7 ns at typ,
3.6 to 4.4 ns at slow_cold and 2.5 to 2.9 ns at fast_hot at slopes of 4.0 to 6.4 mV/ns (the loop deck with the
bias, core, ladder, comparators and latch, schematic), and the comparators draw 90 uA together at typ.

## Offset of the 4 MHz comparators

Three slips came up on the way to 2 mV sigma. cmp_l's low-Vt pair was first sized from 30 samples at 7 uA,
which gave 1.44 mV for 45 um² a side, and 80 samples at 14 uA gave 2.27 mV; the pair is now 72 um² a side. A short stage-2 device against the long mirror gave +1.6 to +2.4 mV
of systematic offset and early trips at fast_hot, so stage 2 uses 1/1 devices whose VGS tracks the mirror.
A regenerative path from the third stage back to the second made the trip hysteretic by 7 to 50 mV and was
removed. With the keepers in place, the sizing decks' DC trip sweeps stepped gmin at every point, so the
offset was read there on a 0.02 mV/ns transient ramp, which adds about 0.2 mV. The cmp_delay bench still
takes the trip from its DC sweep, which takes about 4 minutes a corner with these cells.

## Comparator offset over its budget (closed for the 4 MHz part)

The 4 MHz comparators give 1.58 mV (cmp_h) and 1.90 mV (cmp_l) sigma over 20 samples at typ, within the 2 mV
budget (the offset deck of their sizing runs, schematic, which is not part of the project; 60 samples gave 1.54
and 1.73 mV). The project's own run, `make offsets PART=4m` (the cmp_delay bench over 20 mismatch samples at
each corner, schematic, commit 5d981b9), gives 1.74 / 1.80 mV at typ, 1.72 / 1.81 mV at slow_cold and
1.77 / 1.79 mV at fast_hot (cmp_h / cmp_l). The 2 MHz and 1 MHz parts keep the comparators of "Comparator offset over its budget (open)", whose
swing rows hold over mismatch.

## The 4 MHz offsets took seven minutes a sample

The first `make offsets PART=4m` (cmp_delay over 20 mismatch samples at the three corners) ran about seven
minutes a sample, so the 63 runs would have taken three hours on three cores. The cause was the DC sweep that
gives each comparator's trip point: 4000 points of 25 uV over 100 mV, each of which the 4 MHz comparators'
keepers make ngspice solve by gmin stepping. The sweep now spans 20 mV either side of the threshold (ten
sigma of the 2 mV budget) in 50 uV steps, 800 points, and a run takes about a minute. On the first two
samples at typ both sweeps gave the same offsets within 15 uV (1.541 against 1.533 mV and 3.113 against
3.125 mV for sample 1).

## Loop bench too short for the 1 MHz capacitor

The variants' loop bench (`benches/model.py --part 1m --blocks`, the period model's block runs) first failed at
all three corners of the 1 MHz part: "RAMP crosses the thresholds 1 and 0 times at code 0, charge". The ramp-time
runs stop once the most capacitance that they allow for would have ramped 80 mV past the swing, and that was
5 pF, set for the 2 MHz part's 4 pF; the 1 MHz part carries 7.4 to 9.3 pF. Each part now has its own allowance
(10 pF for 1 MHz, 5 pF for the others, so the 2 MHz model figures do not move), and the bench gives the 1 MHz
loop as 6.1 to 10.1 ns over codes 0 and 7 and the three corners (`make blocks`).

## Yield record reading every part's samples

When `make yield` was run again on the circuits of run C, its check against the whole circuit read 90 samples
from the mismatch record: the 2 MHz part's 30 and the 1 and 4 MHz parts' 60, which have come into the same
record since. The best-code mean came out as 3.122 against 3.067 for the 2 MHz samples alone. The reader now
takes the 2 MHz section only (tests/test_yield_record.py), and the record was written again from the same block
runs (`--read-only`).

## Ladder segments at the resistor pitch

The resistor primitive draws a p+ implant with each res_high_po segment, as the core's one resistor needs. At the
0.83 um pitch of the ladder's row the implants of neighbours came closer than psdm.1 allows, and KLayout's deck
flagged every gap. The ladder's script now adds one psdm over the whole row with its dummies
(signoff/redramp_ladder.toml, DRC clean).

## LVS compares the ladder's segments only as sums

We expected LVS to hold each segment's length. Netgen merges series resistors before it compares, and judges the
merged bodies within 1%, so a segment below VL drawn 0.5 um long passes LVS while it moves VL by 0.41%. The
ladder's configuration therefore holds each tap within 0.2% of its share of VREF on the extraction (the project's
rows tap_vh and tap_vl), and a planted segment drawn 0.5 um long is caught by tap_vl
(tests/faults/ladder_long_segment.patch).

## The 1 MHz comparators' first sizing

The first cut of the 1 MHz part's own comparators took the 2 MHz circuits with four and three tail units and as
many mirror units a side, so that each mirror unit kept its 2.4 uA. Over 20 mismatch samples of cmp_delay the
random offset came out at 2.4 / 2.6 mV sigma at typ, 4.5 / 2.6 mV at slow_cold and 2.6 / 3.2 mV at fast_hot
(cmp_h / cmp_l, schematic), against the plan's 2 mV, because a mirror of four small units matches worse than one
of seven. HIB also fell to 36 mV in the 100 ns after PD fell at fast_hot (4 mV in the worst of the 20 samples).
Read from the circuit, and not probed: with the tail halved, x comes down more slowly than the unchanged 4.8 uA
copy pulls y down, so the output stages trip before the pair has settled. HOLD would mask that edge in the whole
circuit, but a comparator should not need it to. The overshoot was only about 10 mV
a side, and the osc bench gave a swing of 0.615 to 0.621 V at the three corners.

The sizing that stands keeps the 2 MHz mirrors (seven and six units a side, now at 1.4 and 1.2 uA a unit) and
halves the two later stages with W = 4 copies of the tail device, so every stage runs at about half its 2 MHz
current. The offsets are 1.5 / 2.1 mV sigma at typ (1.5 / 2.1 at slow_cold, 1.5 / 2.2 at fast_hot), HIB stays
at VDD through the wake at every corner, and the osc bench over 20 samples at typ gives a swing of 0.614 V at the
mean less three sigma and 0.633 V at the mean plus three sigma (schematic comparators). cmp_l's sigma is
0.1 mV over the plan's 2 mV, and the swing rows hold with it.

## Loop bench window shorter than the 1 MHz loop

The loop bench drives RAMP 12 ns past each threshold before it turns. With the 1 MHz part's own comparators the
falling loop took over 12 ns at slow_cold on the dither's shallowest slope, so CHGB reversed after RAMP had
turned and the bench stopped on a window with two reversals. The overrun now follows the part (24 ns for 1 MHz,
12 ns as before for the others).

## Comparator delay on the extraction (open)

The plan allows drawing to add 10% to a comparator's delay at its part's code-4 slope. The drawn comparators add
far more, on every cell, corner and edge. The stage nodes of these comparators are small: y and z see the gates
and drains of 1.5 um devices, a few fF in all, and x is mostly the gate of X5 and the pair's drains. On the
extraction of cmp_h at typ, the delay grew about 1.3% for each fF of wiring on x, y and z together, so the
budget needs about 5 fF on the three nodes, and a run with the wiring on x, y and z removed from the extraction
gave 5.92 / 6.02 ns against the schematic's 5.83 / 5.86 ns. Five layouts were tried (cmp_delay, extraction
against the schematic, tdh / tdl at typ):

| Attempt | Layout | 2 MHz | 4 MHz | 1 MHz |
|---|---|---|---|---|
| 1 | every net in one track bank over the rows, the bias copies of the later stages in the tail row | +36% / +51% | +49% / +54% | not drawn |
| 2 | the later stages as a cluster with its own bank beside their mirror | +30% / +47% | +41% / +74% | +36% / +46% |
| 3 | the same, with each signal drain contacted only at the bank end (x of cmp_l 21.8 to 14.9 fF) | +27% / +37% | +39% / +71% | +33% / +37% |
| 4 | the same, with signal nets allowed on neighbouring tracks of the cluster's bank, so it needs fewer tracks | +26% / +39% | +39% / +73% | +31% / +38% |
| 5 | the later stages chained along the signal path, each stage node one shared diffusion with one stub to the bank | +22% / +34% | +30% / +68% | +26% / +33% |

Attempt 5 stands (x, y and z carry 15.7 fF of wiring in cmp_h, 22.1 fF in cmp_l, 18.5 fF in cmp_h_4m and 25.0
fF in cmp_l_4m). The trip points move by less than 1 mV, as the plan allows. The figure stays open. What is left
is a floorplan in which y and z never leave the cluster's two rows (the PMOS row over the NMOS row, facing
drains joined by short straps), and x comes from the mirror row on one strap; cmp_l's x also couples 4.1 fF to
the tail and 3.6 fF to RAMP where the pair's drain stubs cross the input tracks, which is the first stage's track
order. Sizing the comparators for their drawn wiring (more current in the later stages, whose nodes are the
smallest) is the other route; it spends power that the 4 MHz part does not have (230 uW of 250 at typ).

On attempt 3 the rows that were run held on the drawn leaves (the osc bench of each part at the three corners,
and the 4 MHz part's trim bench at slow_cold and osc bench over 20 samples at typ), but the 4 MHz margins shrank:
the swing's mean plus three sigma was 0.658 V against 0.66 V, and the frequency error at the best code 2.82%
against 3% at slow_cold. The 2 MHz loop is over the dither's ceiling (E2), as the README's loop row shows.

## Drawing slips in the comparators

Three slips of the comparator script were caught by DRC and LVS. Where the cluster's bank met the first stage's,
tracks ending and starting at neighbouring jogs broke met2 spacing (met2.2); the cluster's tracks now keep the
first stage's grid, the jogs stand 0.5 um apart, and a jog between two close tracks of one net is a met2 patch
(via.2 otherwise). The end of the cluster on an odd 0.005 um put the centred tap contacts off the manufacturing
grid (ct.1_b on cmp_h_4m); the end is now rounded to 0.01 um. In cmp_l_4m the chaining turned a device so that
its first strip lay under a stub to VDD, which LVS found as a short; a row's first island now starts on a rail
strip, and the stub-clash check counts strapped pins too.

## cmp_delay probing a device by name

The cmp_delay bench read the tail device's saturation voltage from its instance, which the extraction renumbers,
so the bench could not run on a drawn comparator. It now reads it from the bench's own bias diode, which has the
tail unit's size and VGS; the schematic figure moved by 1 uV (90.5243 to 90.5232 mV).

## Bias mirrors read on a capacitance-only extraction

The first drawn bias gave the arrays' code-4 current within 0.01% of the schematic's, because the default
extraction carries no wire resistance. With resistance extracted the currents were 2.3 to 3.7% high. IBIAS's
10 uA ran along the VBN gate track and the PMOS reference's current along VBP's, so the input stacks' gates sat
about 2 mV from the points the core copies. Each resistor head now lands on its net's bank track, so the gate
tracks carry no DC current (1.1 to 1.3% high). The rest came from the plain met1 rails, on which the stacks'
sources sat about 0.6 mV off; met2 and met3 now run along both rails with two rows of vias every 0.5 um, and the
currents are within 0.22% at the three corners. The bias's own configuration extracts wire resistance for this
reason; the part configurations simulate its capacitance-only extraction.

## 1 MHz trim window moved by its drawn comparators

The first CI run on the drawn leaves (commit a34a0c5) failed freq_trimmed of the 1 MHz part at slow_cold: code 7
gave 0.9651 MHz, 3.49% under the target, where the part had been within 0.54% on the 2 MHz comparators. Its own
comparators were made slower on purpose, and drawing slowed them by another 26 to 34%, so each reversal lost about
5 ns and each peak overshot about 7 mV further; the longer loop and the larger swing each lengthen the period,
by about 1% and 2% at slow_cold. The trim's range was centred for the old loop. The timing plates of the 1 MHz
core went from 22.05 to 21.75 um a side, which takes about 2.5% off the capacitance on RAMP and recentres the
range (fast_hot's lowest code had been 2.2% under the target, so there was room above).

## Comparator inputs wired unlike

The first drawn comparators put 1.5 fF more wire on one input than on the other, against the plan's 0.5 fF:
VH's stubs crossed RAMP's track, and the two input tracks had different neighbours. Each input track now runs
between two rail shields tied to the rail in the cell's margin, and every input stub runs past both input
tracks, so the two differ by 0.08 fF at most.

## Comparator leakage read as a missing unit prefix

signoff refused the pd row of cmp_l, whose power-down current is 0.28 nA printed in uA, as a figure that seems to
lack its unit's prefix. The comparators' pd benches now declare idd_ua as printed (`as_printed`), and the row
keeps its 2 uA limit.

## Trim bench window at the slow end

The first run of the trim bench with exactly 10 uA into IBIAS (run Q) failed at slow_cold on the 2 MHz part: at
code 1 (1.61 MHz) the fifth CLK edge of the window came 0.14 us before TRIM stepped, and RAMP's figures look a
quarter period past it, into data that the bench had cut at the step. Four periods and that quarter fit into the
6.4 target periods of a code's window only above about 0.82 of the target, and slow_cold's codes 0 and 1 run at
0.78 and 0.80, so the bench had passed on where each window's first edge fell. Each code's data now runs on into
the next code's settling, and the oscillation measurement takes only edges before the step.

## Trim range low at the slow end with the specified bias

With exactly 10 uA into IBIAS and a stiff reference, code 7 ran 3.63% under 2.00 MHz at ss, 1.62 V, 105 C with high
R and C, and the 4 MHz part's 3.83% under 4.00 MHz (freq_trimmed_exact, run Q). Every whole-circuit bench feeds
IBIAS through the characterisation fixture's 10 MOhm, which adds 0.8 to 1.5% to the bias, so no run had measured
the slow end without it. The range had been placed before the comparators were drawn, and drawing them lengthened
the loop by about 1.5 ns at the top and 2 ns at the bottom at slow_cold, about 1.5% of the 2 MHz period at code 7.
The slowest crossing is ss at 105 C, because the comparators are slower hot.

The fastest crossing, ff at 1.98 V and -40 C with low R and C, left room above: code 0 ran 0.98% under the target
in the 2 MHz part and 3.24% under it in the 4 MHz part (best code 1 there). The timing plates went from 21.05 to
20.75 um a side in the 2 MHz core and from 13.7 to 13.34 um in the 4 MHz core, which raises every frequency by
about 2.4% and 3.6% and centres each range between those two crossings: code 7 now runs 1.31% and 0.14% under the
target at ss, 1.62 V, 105 C with the exact inputs, and code 0 1.43% and 0.20% over it at the fastest crossing (run
R); in run H, on the benches' present time step, code 7 runs 1.21% and 0.12% under.

## CI past its hour, and the time step at its cap

The clean-clone CI of the repaired trim range (run P, commit d883d06) was stopped after 2 h 20 min on this machine,
where eight simulations side by side each run at about 0.6 of the speed of one alone, and the 2 MHz part's model
bench timed out at 30 minutes. The benches had left ngspice's trtol at its default of 7, so the step sat at its
cap, 1/(1000 fclk), almost everywhere, and the periods of a 2 MHz run still scattered by about 0.4 ns (run N). With
trtol = 1 the truncation error sets the step and the cap can open to 1/(500 fclk): the periods then agree within
0.01 ns whether the cap is 0.5 or 1 ns, and the 1 MHz osc bench gives the same figures at a cap of 0.5, 1 and 2 ns.
The default had read the 1 MHz part 0.4% fast and its swing 2 to 3 mV low, and the 4 MHz swing about 1 mV low. KLU,
in the whole circuit's transients only (it breaks .noise), takes off another third. A whole-circuit run is now
about twice as fast, the model bench and the flow get an hour and half an hour, and make test runs the parts on 6,
3 and 4 cores.

Run G, the CI of that commit (9fbd9e1), still took 5583 s. The 2 MHz model bench ran its block runs at three
temperatures and then the whole circuit, one after another, and ran whole again at three corners in the
model_coupling fault at the very end. Its five independent simulations now run four at a time, each in its own
folder, and its block decks use KLU (537 s at typ beside seven other simulations, same figures); a trim code
settles one period after a step instead of two (within 0.03%); and the 2 MHz part runs eight simulations at once.
Run H took 5794 s, with a first run of the corner crossings beside it at the lowest priority, no shorter: the
machine stayed loaded with 20 to 30 processes from start to end, so the total of the simulations, not the order,
sets the time, and the 1 and 4 MHz parts' rows (4743 and 4848 s on three and four at once) ended last. The osc
bench's 20 mismatch samples of each part and the fault that runs them again, the thirteen trim runs and the period
model are most of it. CI stays over its hour on this machine and stands in signoff/pending (ci_time).

## 4 MHz swing at ss with low R and C

Run W, the corner crossings on the drawn leaves, found the 4 MHz part's largest RAMP peak-to-peak over the eight
codes at 0.6631 V at ss, 1.62 V, -40 C with low R and C, over swing_max's 0.66 V; the 2 MHz part reaches 0.6573 V
there. That crossing pairs the slowest comparators with the smallest capacitor, so the steepest ramp meets the
longest loop. The drawn comparators lengthened the loop (Design failures, "Comparator delay on the extraction"),
and the 4 MHz core's smaller plates make the ramp about 5% steeper, an estimated 3 mV more overshoot. No run
measured this crossing on the drawn leaves before the plates moved. It is not mended here and stands in
signoff/pending (swing_crossing_4m).
