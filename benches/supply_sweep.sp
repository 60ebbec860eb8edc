redramp supply sweep: code-4 charge and discharge currents at RAMP = 0.7 V
* one supply a run: the sweep comes from signoff sim --at vdd=...
.param t0=0 t1=0 t2=1 chgb=0

.include benches/arrays.spice
.include benches/2m/dut_core.spice

* i(vramp) is the current that the core pushes into RAMP
Vramp ramp 0 0.7

.control
foreach dir 0 1
  alterparam chgb = $dir
  reset
  op
  let current_ua = i(vramp) * 1e6
  if $dir = 0
    echo "i_charge_ua = $&current_ua"
  else
    let current_ua = -current_ua
    echo "i_discharge_ua = $&current_ua"
  end
end
.endc
.end
