redramp ladder: each tap against its share of VREF
Vref vref 0 {vref}
Xladder vref 0 vh vl redramp_ladder

.control
set num_threads=1
op
let vh_err_pct = (v(vh)/v(vref)*6/5 - 1)*100
let vl_err_pct = (v(vl)/v(vref)*6/2 - 1)*100
echo "vh_err_pct = $&vh_err_pct"
echo "vl_err_pct = $&vl_err_pct"
.endc
.end
