* headroom bench: branch currents of both arrays against a forced RAMP
* codes 0, 1, 2 and 4 in both directions; RAMP swept from 0 V to VDD
.param t0=0 t1=0 t2=0 chgb=0

* bias and control stay schematic in the drawn core's own run, which lists the core alone
.include cells/redramp_bias.spice
.include cells/redramp_control.spice

.include benches/arrays.spice
* the deck adds the part's core

* RAMP forced as a fraction x of VDD, swept by a 2 ms transient; i(vramp) is the current into the core.
* A DC sweep takes about 30 times longer here, because it steps gmin at nearly every point under the
* kit's compatibility mode. The MIM's displacement current at this slope is 3 nA, 0.03% of Imin.
Vx x 0 pwl(0 0 2m 1)
Eramp rforce 0 x 0 {vdd}
Vramp rforce ramp 0

.control
set wr_singlescale
set wr_vecnames
foreach dir 0 1
  foreach code 0 1 2 4
    if $code = 1
      alterparam t0 = 1
    else
      alterparam t0 = 0
    end
    if $code = 2
      alterparam t1 = 1
    else
      alterparam t1 = 0
    end
    if $code = 4
      alterparam t2 = 1
    else
      alterparam t2 = 0
    end
    alterparam chgb = $dir
    reset
    tran 4u 2m 0 4u
    linearize v(ramp) i(vramp)
    let vr = v(ramp)
    let ir = i(vramp)
    set name = headroom{$dir}x{$code}
    wrdata $name vr ir
  end
end
.endc
