redramp ladder: cycle jitter from the ladder's own noise on VH and VL
* This is an estimate from .noise, because ngspice's devices make no noise in a transient. Each tap's noise
* is divided by the 2 MHz part's ramp slope, 2 fclk (VH - VL), and the two thresholds add once a period.
* The reference's 1 kOhm is noiseless, so only the ladder counts.

.csparam fclk={fclk}

Vref vref_src 0 DC {vref} AC 1
Rref vref_src vref 1k noisy=0
Xladder vref 0 vh vl redramp_ladder

.control
set num_threads=1

* taps and slope
op
let slope = 2*fclk*(v(vh) - v(vl))
set slope = $&slope

* output noise, 1 kHz to 10 GHz
noise v(vh) Vref dec 20 1k 10g
let vn_h = onoise_total
set vn_h = $&vn_h
noise v(vl) Vref dec 20 1k 10g
let vn_l = onoise_total
set vn_l = $&vn_l

let vn_h_uv = $vn_h*1e6
let vn_l_uv = $vn_l*1e6
let rms_ps = sqrt($vn_h^2 + $vn_l^2)/$slope*1e12
echo "vn_h_uv = $&vn_h_uv"
echo "vn_l_uv = $&vn_l_uv"
echo "rms_ps = $&rms_ps"
.endc
.end
