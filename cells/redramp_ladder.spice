* redramp_ladder: threshold ladder from VREF
.subckt redramp_ladder VREF VSS VH VL

* six equal res_high_po_0p35 segments, 39.24 um each (995 Ohm/um + 960 Ohm of ends = 40 kOhm),
* 240 kOhm in all so the 1 kOhm reference source drops 0.4%
XR1 VREF VH VSS sky130_fd_pr__res_high_po_0p35 l=39.24 $ 40 kOhm segment
XR2 VH t4 VSS sky130_fd_pr__res_high_po_0p35 l=39.24 $ 40 kOhm segment
XR3 t4 t3 VSS sky130_fd_pr__res_high_po_0p35 l=39.24 $ 40 kOhm segment
XR4 t3 VL VSS sky130_fd_pr__res_high_po_0p35 l=39.24 $ 40 kOhm segment
XR5 VL t1 VSS sky130_fd_pr__res_high_po_0p35 l=39.24 $ 40 kOhm segment
XR6 t1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=39.24 $ 40 kOhm segment

* tap decoupling, 1.94 pF each: holds comparator kickback under 1 mV
XCH VH VSS sky130_fd_pr__cap_mim_m3_1 W=31 L=31 $ 1.94 pF
XCL VL VSS sky130_fd_pr__cap_mim_m3_1 W=31 L=31 $ 1.94 pF
.ends redramp_ladder
