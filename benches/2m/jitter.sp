redramp comparators: cycle jitter estimate from .noise at each trip point
* This is an estimate from .noise, because ngspice's devices make no noise in a transient.
* Each comparator is biased at its own trip point, its noise is taken at the input of its
* third stage, referred to RAMP by the low-frequency gain, and divided by the ramp slope of
* 10 uA into 4.1 pF. CLK rises at the bottom decision. A top decision late by e lengthens the rise by e
* and, with matched currents, the fall by e, so it moves the period between CLK rising edges by 2e. A
* bottom decision late by e moves a CLK rising edge itself, so it enters the two periods on either side.
* The period's rms change is therefore sqrt(4 vn_h^2 + 2 vn_l^2) over the slope.
* The ladder is the real one, so its resistors' noise is in the figure.

.param vhn={vref*5/6} vln={vref*2/6}

VDD vdd 0 {vdd}
Vpd pd 0 0

* bench inputs
Vref vref_src 0 {vref}
Rref vref_src vref 1k
Ibias_n vdd vbnc {ibias/2}
Xdiode_n vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Ibias_p vbpc 0 {ibias/2}
Xdiode_p vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* threshold ladder
Xladder vref 0 vh vl redramp_ladder

* RAMP held at each trip point through the 500 Ohm of the bench drive
Vin_h ramp_h_src 0 DC {vhn} AC 1
Rin_h ramp_h_src ramp_h 500
Cin_h ramp_h 0 200f
Vin_l ramp_l_src 0 DC {vln} AC 1
Rin_l ramp_l_src ramp_l 500
Cin_l ramp_l 0 200f

Xcmp_h vdd 0 pd vbnc ramp_h vh hib redramp_cmp_h
Xcmp_l vdd 0 pd vbpc ramp_l vl lob redramp_cmp_l
Chib hib 0 5f
Clob lob 0 5f

.control
set num_threads=1

* trip points against the loaded taps
op
let half = v(vdd)/2
let vh0 = v(vh)
let vl0 = v(vl)
set half = $&half
set vh0 = $&vh0
set vl0 = $&vl0
let sweep_lo = $vh0 - 0.01
let sweep_hi = $vh0 + 0.01
dc Vin_h $&sweep_lo $&sweep_hi 10u
meas dc trip_h when v(hib)=$half cross=1
set trip_h = $&trip_h
let sweep_lo = $vl0 - 0.01
let sweep_hi = $vl0 + 0.01
dc Vin_l $&sweep_lo $&sweep_hi 10u
meas dc trip_l when v(lob)=$half cross=1
set trip_l = $&trip_l
alter Vin_h dc = $trip_h
alter Vin_l dc = $trip_l

* low-frequency gain from RAMP to each third-stage input
ac lin 1 1k 1k
let gain_h = abs(v(xcmp_h.y))
let gain_l = abs(v(xcmp_l.y))
set gain_h = $&gain_h
set gain_l = $&gain_l
echo "gain_h = $gain_h"
echo "gain_l = $gain_l"

* output noise, 1 kHz to 10 GHz
noise v(xcmp_h.y) Vin_h dec 20 1k 10g
let vn_h = onoise_total/$gain_h
set vn_h = $&vn_h
noise v(xcmp_l.y) Vin_l dec 20 1k 10g
let vn_l = onoise_total/$gain_l
set vn_l = $&vn_l

let vn_h_uv = $vn_h*1e6
let vn_l_uv = $vn_l*1e6
let rms_ps = sqrt(4*$vn_h^2 + 2*$vn_l^2)/(10u/4.1p)*1e12
echo "vn_h_uv = $&vn_h_uv"
echo "vn_l_uv = $&vn_l_uv"
echo "rms_ps = $&rms_ps"
.endc
.end
