redramp comparators: active-edge delay against the ramp slope
* The generator puts the corner's .lib, .temp and vdd in place of the marker below.
* @corner

.param slope=2.5e6 vref=1.2 ibias=10u
.param vhn={vref*5/6} vln={vref*2/6}
.param tstart=0.3u vtop=1.03 vbottom=0.37
.param trise={(vtop-vln)/slope} thalf={(vtop-vbottom)/slope}

.include ../cells/redramp_cmp_h.spice
.include ../cells/redramp_cmp_l.spice

VDD vdd 0 {vdd}
Vpd pd_in 0 PWL(0 {vdd} 0.2u {vdd} 0.201u 0)
Rpd pd_in pd 500
Vpdb pdb_in 0 PWL(0 0 0.2u 0 0.201u {vdd})
Rpdb pdb_in pdb 500

* bias stand-in
Ibias_n vdd vbnc {ibias/2}
Xdiode_n vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xoff_n vbnc pd 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Ibias_p vbpc 0 {ibias/2}
Xdiode_p vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xoff_p vbpc pdb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ladder stand-in
Vtap_h vh_src 0 {vhn}
Xres_h vh_src vh 0 sky130_fd_pr__res_high_po_0p35 L=52.5
Xcap_h vh 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
Vtap_l vl_src 0 {vln}
Xres_l vl_src vl 0 sky130_fd_pr__res_high_po_0p35 L=52.5
Xcap_l vl 0 sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5

* one rise through VH, then one fall through VL
Vramp ramp_in 0 PWL(0 {vln} {tstart} {vln} {tstart+trise} {vtop} {tstart+trise+thalf} {vbottom})
Rramp ramp_in ramp 500
Cramp ramp 0 200f

Xcmp_h vdd 0 pd vbnc ramp vh hib redramp_cmp_h
Xcmp_l vdd 0 pd vbpc ramp vl lob redramp_cmp_l
Chib hib 0 5f
Clob lob 0 5f

.control
set num_threads=1
foreach rate 1.5e6 2e6 2.5e6 3e6 3.5e6
  alterparam slope = $rate
  reset
  let tstop = 0.3u + 0.63/$rate + 0.66/$rate + 20n
  let tup = 0.3u + 0.63/$rate
  tran 0.05n $&tstop 0 0.1n
  let mid = v(vdd)[0]/2
  let vh0 = v(vh_src)[0]
  let vl0 = v(vl_src)[0]
  meas tran ramp_h_up when v(ramp)=$&vh0 rise=1 from=0.3u
  meas tran hib_fall when v(hib)=$&mid fall=1 from=$&ramp_h_up
  meas tran ramp_l_down when v(ramp)=$&vl0 fall=1 from=$&tup
  meas tran lob_fall when v(lob)=$&mid fall=1 from=$&ramp_l_down
  let tdh = (hib_fall - ramp_h_up)*1e9
  let tdl = (lob_fall - ramp_l_down)*1e9
  echo "row $rate $&tdh $&tdl"
  destroy all
end
.endc
.end
