* cmp_delay bench: active-edge delay, supply current, offset, kickback and input capacitance of the
* part's comparators, on a ramp as steep as the part's at code 4 (2.5 mV/ns at 2 MHz)

.param slope={1.25*fclk}
.param vhn={vref*5/6} vln={vref*2/6}
.param tstart=0.3u vtop=1.03 vbottom=0.37
.param trise={(vtop-vln)/slope} thalf={(vtop-vbottom)/slope}
.param tend={tstart+trise+3*thalf+50n}
.csparam slope={slope}
.csparam tend={tend}

VDD vdd 0 {vdd}
Vsupply_h vdd vdd_h 0
Vsupply_l vdd vdd_l 0

* power-down, high for the first 0.2 us
Vpd pd_in 0 PWL(0 {vdd} 0.2u {vdd} 0.201u 0)
Rpd pd_in pd 500
Vpdb pdb_in 0 PWL(0 0 0.2u 0 0.201u {vdd})
Rpdb pdb_in pdb 500

* bias stand-in: the 8/1.5 diodes of the bias block, each fed 14/29 of IBIAS as there (4.8 uA),
* and pulled to their rails in power-down
Ibias_n vdd vbnc {ibias*14/29}
Xdiode_n vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xoff_n vbnc pd 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ibias_p vbpc 0 {ibias*14/29}
Xdiode_p vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xoff_p vbpc pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ladder stand-in: 53 kOhm of res_high_po and 2 pF of MIM on each tap
Vtap_h vh_src 0 {vhn}
Xres_h vh_src vh 0 sky130_fd_pr__res_high_po_0p35 L=52.5
Xcap_h vh 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
Vtap_l vl_src 0 {vln}
Xres_l vl_src vl 0 sky130_fd_pr__res_high_po_0p35 L=52.5
Xcap_l vl 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* RAMP turns 30 mV past each threshold, about where the loop's overshoot turns it
Vramp ramp_in 0 PWL(0 {vln} {tstart} {vln} {tstart+trise} {vtop} {tstart+trise+thalf} {vbottom}
+ {tstart+trise+2*thalf} {vtop} {tstart+trise+3*thalf} {vbottom})
Rramp ramp_in ramp 500
Cramp ramp 0 200f

* the deck adds the part's comparators: Xcmp_h and Xcmp_l on ramp, Xstatic_h and Xstatic_l on the second pair
Chib hib 0 5f
Clob lob 0 5f

* second pair for the quasi-static trip point and input capacitance, always on
Vzero pd_on 0 0
Ibias_n2 vdd vbnc2 {ibias*14/29}
Xdiode_n2 vbnc2 vbnc2 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Ibias_p2 vbpc2 0 {ibias*14/29}
Xdiode_p2 vbpc2 vbpc2 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vth_h vh2 0 {vhn}
Vth_l vl2 0 {vln}
Vin_h ramp_h2 0 DC {vhn} AC 1
Vin_l ramp_l2 0 DC {vln} AC 1
Chib2 hib2 0 5f
Clob2 lob2 0 5f

.control
set num_threads=1
tran 0.05n $&tend 0 0.1n

* thresholds and edge times; the numbers follow the .param lines above
let half = v(vdd)[0]/2
let vh0 = v(vh_src)[0]
let vl0 = v(vl_src)[0]
let t0 = 0.3u
let tup = t0 + (1.03 - vl0)/slope
let tdown = tup + 0.66/slope
let tup2 = tdown + 0.66/slope
set half = $&half
set vh0 = $&vh0
set vl0 = $&vl0

* active edges: HIB falls after RAMP rises through VH, LOB falls after RAMP falls through VL
meas tran ramp_h_up when v(ramp)=$&vh0 rise=1 from=$&t0
meas tran hib_fall when v(hib)=$&half fall=1 from=$&ramp_h_up
meas tran ramp_l_down when v(ramp)=$&vl0 fall=1 from=$&tup
meas tran lob_fall when v(lob)=$&half fall=1 from=$&ramp_l_down
let tdh_ns = (hib_fall - ramp_h_up)*1e9
let tdl_ns = (lob_fall - ramp_l_down)*1e9
echo "tdh_ns = $&tdh_ns"
echo "tdl_ns = $&tdl_ns"

* return edges, not timed in the loop but bounded
meas tran ramp_h_down when v(ramp)=$&vh0 fall=1 from=$&tup
meas tran hib_rise when v(hib)=$&half rise=1 from=$&ramp_h_down
meas tran ramp_l_up when v(ramp)=$&vl0 rise=1 from=$&tdown
meas tran lob_rise when v(lob)=$&half rise=1 from=$&ramp_l_up
let return_h_ns = (hib_rise - ramp_h_down)*1e9
let return_l_ns = (lob_rise - ramp_l_up)*1e9
echo "return_h_ns = $&return_h_ns"
echo "return_l_ns = $&return_l_ns"

* supply current over one whole triangle period
meas tran iavg_h avg i(vsupply_h) from=$&tup to=$&tup2
meas tran iavg_l avg i(vsupply_l) from=$&tup to=$&tup2
let idd_h_ua = iavg_h*1e6
let idd_l_ua = iavg_l*1e6
let idd_ua = idd_h_ua
if idd_l_ua > idd_h_ua
  let idd_ua = idd_l_ua
end
echo "idd_h_ua = $&idd_h_ua"
echo "idd_l_ua = $&idd_l_ua"
echo "idd_ua = $&idd_ua"

* power-down current and HIB while the bias settles after PD falls
meas tran ipd_h avg i(vsupply_h) from=0.1u to=0.19u
meas tran ipd_l avg i(vsupply_l) from=0.1u to=0.19u
let pd_idd_na = (ipd_h + ipd_l)*1e9
echo "pd_idd_na = $&pd_idd_na"
meas tran hib_wake_min min v(hib) from=0.2u to=$&t0
echo "hib_wake_min_v = $&hib_wake_min"

* kickback at each tap, peak to peak over the run and at the crossing
meas tran vh_max max v(vh) from=$&t0 to=$&tend
meas tran vh_min min v(vh) from=$&t0 to=$&tend
meas tran vl_max max v(vl) from=$&t0 to=$&tend
meas tran vl_min min v(vl) from=$&t0 to=$&tend
let kick_h_mv = (vh_max - vh_min)*1e3
let kick_l_mv = (vl_max - vl_min)*1e3
echo "kick_h_mv = $&kick_h_mv"
echo "kick_l_mv = $&kick_l_mv"
meas tran vh_cross find v(vh) at=$&ramp_h_up
meas tran vl_cross find v(vl) at=$&ramp_l_down
let tap_h_mv = (vh_cross - vh0)*1e3
let tap_l_mv = (vl_cross - vl0)*1e3
echo "tap_h_mv = $&tap_h_mv"
echo "tap_l_mv = $&tap_l_mv"

* input capacitance at the trip point
ac lin 1 1meg 1meg
let cin_h_ff = abs(imag(i(vin_h)))/(2*pi*1e6)*1e15
let cin_l_ff = abs(imag(i(vin_l)))/(2*pi*1e6)*1e15
echo "cin_h_ff = $&cin_h_ff"
echo "cin_l_ff = $&cin_l_ff"

* quasi-static trip points, swept 20 mV either side (ten sigma of the 2 mV offset budget) in 50 uV steps;
* the 4 MHz comparators' keepers make every DC point step gmin, so the sweep is kept short
let sweep_lo = $vh0 - 0.02
let sweep_hi = $vh0 + 0.02
dc Vin_h $&sweep_lo $&sweep_hi 50u
meas dc trip_h when v(hib2)=$half cross=1
set trip_h = $&trip_h
let offset_h_mv = (trip_h - $vh0)*1e3
echo "offset_h_mv = $&offset_h_mv"
let sweep_lo = $vl0 - 0.02
let sweep_hi = $vl0 + 0.02
dc Vin_l $&sweep_lo $&sweep_hi 50u
meas dc trip_l when v(lob2)=$half cross=1
set trip_l = $&trip_l
let offset_l_mv = (trip_l - $vl0)*1e3
echo "offset_l_mv = $&offset_l_mv"

* tail headroom with each input held at its trip point; tail_margin is VDS less Vdsat
* A tail unit is a copy of its bias diode at the same VGS, so the diode's Vdsat stands for the unit's:
* an extracted comparator's devices are renumbered and cannot be probed by name.
alter Vin_h dc = $trip_h
alter Vin_l dc = $trip_l
op
let tail_vds_h_mv = v(xstatic_h.tail)*1e3
let tail_vdsat_h_mv = @m.xdiode_n2.msky130_fd_pr__nfet_01v8[vdsat]*1e3
let tail_margin_h_mv = tail_vds_h_mv - tail_vdsat_h_mv
let tail_vds_l_mv = (v(vdd) - v(xstatic_l.tail))*1e3
let tail_vdsat_l_mv = abs(@m.xdiode_p2.msky130_fd_pr__pfet_01v8[vdsat])*1e3
let tail_margin_l_mv = tail_vds_l_mv - tail_vdsat_l_mv
echo "tail_vds_h_mv = $&tail_vds_h_mv"
echo "tail_vdsat_h_mv = $&tail_vdsat_h_mv"
echo "tail_margin_h_mv = $&tail_margin_h_mv"
echo "tail_vds_l_mv = $&tail_vds_l_mv"
echo "tail_vdsat_l_mv = $&tail_vdsat_l_mv"
echo "tail_margin_l_mv = $&tail_margin_l_mv"
.endc
