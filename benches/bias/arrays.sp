redramp_bias arrays: the 2 MHz core's code-4 charge and discharge currents with RAMP held at 0.70 V
.param t0=0 t1=0 t2=1 chgb=0

* control and core stay schematic; the bias is this configuration's cell
.include cells/redramp_control.spice
.include cells/redramp_core.spice
.include benches/arrays.spice
.include benches/2m/dut_core.spice

* i(vramp) is the current into the core, positive while it charges
Vramp ramp 0 0.7

.save i(vramp)
.control
* seven digits, for comparing the extracted bias with its schematic
set numdgt=7
alterparam chgb = 0
reset
tran 10n 5u
meas tran charge avg i(vramp) from=4u to=5u
let charge_ua = charge * 1e6
print charge_ua

alterparam chgb = 1
reset
tran 10n 5u
meas tran discharge avg i(vramp) from=4u to=5u
let discharge_ua = -discharge * 1e6
print discharge_ua
.endc
.end
