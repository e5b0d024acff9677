* array.sp : power_array full-on current, off-state leakage and bleed
* ==============================================================================
* Every CTRL and DIR_N gate is tied to one node.  The first operating point has
* the gates at 0 V, VIN at 1.62 V at every corner and VREG forced to {vref} less
* 40 mV, and imax_ma is the current drawn from VIN.  The second has VIN, the
* gates and VREG at 1.2 V, so that no switch leaks into VREG, and bleed_ua is
* the current that the VREG source delivers.  The third has the gates at
* VIN = {vdd} and VREG at 1.2 V, and leak_pct is the VIN current over the bleed.

.param vsupply = 1.62
.param vgate   = 0
.param vforce  = {vref - 0.04}
.csparam vdd   = {vdd}

XDUT gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate vin vreg 0 power_array

VIN  vin  0 {vsupply}
VG   gate 0 {vgate}
VREG vreg 0 {vforce}

.control
* every switch on
op
let imax_ma = -i(VIN) * 1e3
print imax_ma

* bleed alone
alterparam vsupply = 1.2
alterparam vgate = 1.2
alterparam vforce = 1.2
reset
op
let bleed_ua = -i(VREG) * 1e6
print bleed_ua
set bleed = $&bleed_ua

* every switch off
alterparam vsupply = $&vdd
alterparam vgate = $&vdd
reset
op
let leak_pct = -100e6 * i(VIN) / $bleed
print leak_pct
.endc

.end
