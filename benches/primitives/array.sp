* array.sp : power_array full-on current, off-state leakage and bleed
* ==============================================================================
* Every CTRL and DIR_N gate is tied to one node.  The first operating point has
* the gates at 0 V, VIN at 1.62 V at every corner and VREG forced to {vref} less
* 40 mV, and imax_ma is the current drawn from VIN.  The second has the gates at
* VIN = {vdd} and VREG forced to 1.2 V.  There bleed_ua is the current that the
* VREG source delivers, which is the bleed less the switches' leakage into VREG,
* so leak_pct (the VIN current over it) errs on the safe side.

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

* every switch off
alterparam vsupply = $&vdd
alterparam vgate = $&vdd
alterparam vforce = 1.2
reset
op
let bleed_ua = -i(VREG) * 1e6
let leak_pct = 100 * i(VIN) / i(VREG)
print bleed_ua leak_pct
.endc

.end
