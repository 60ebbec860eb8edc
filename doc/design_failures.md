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
(0.35 uA) now stays on in power-down and keeps VBP within 0.18 V of its working level. The first period is now
620 ns against a final 487 ns at typ (wake bench, schematic), still 25 to 28% long over the corners, and
settling ends at 0.99 to 1.23 us against the 2 us limit. This is open for the 1 MHz variant.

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

## Reversal step larger than its budget (open)

The core bench leaves a step on RAMP of -6.2 mV at the top reversal at typ, -15.1 mV at slow_cold and
+3.5 mV at fast_hot, and +1.4 to +2.7 mV at the bottom (make blocks, schematic), against the 2 mV budget of
the plan. The discharge array's output node carries an estimated 130 fF of cascode drains. While the array is
idle that node rests at the dump level, VDD less a PMOS VSG (about 0.4 V at slow_cold and 1.0 V at fast_hot by
the sizing tables), and it must jump to VH when the array rejoins RAMP. The same node follows RAMP through the
triode NMOS switch while discharging, which adds its capacitance to the ramp and makes the falling slope 5%
shallower than the rising one at typ. Narrower cascodes, or a steering switch biased as a second cascode, would
both cut it. The trim rows are met at every corner with it, and the model will take the step from this bench,
so it is left for the corner work.

## Restart after a short PD pulse (open)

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

The design keeps attempt 2 (-5.7 mV at typ, -7.4 mV at slow_cold, -4.9 mV at fast_hot). The cause that remains
is the loop's own undershoot. Parking happens about 15 mV below VL, the tap (53 kOhm) takes that charge from
RAMP's 4.1 pF, and it recovers with 0.32 us, so 0.25 us after parking the start is still 5 to 7 mV low.
