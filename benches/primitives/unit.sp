* unit.sp : unit_switch off-state VIN current
* ==============================================================================
* Gate held at VIN, VREG forced to {vref}; ioff_na is the current drawn from VIN.

XDUT ctrl vin vreg 0 unit_switch

VIN   vin  0 {vdd}
VCTRL ctrl 0 {vdd}
VREG  vreg 0 {vref}

.control
op
let ioff_na = -i(VIN) * 1e9
print ioff_na
.endc

.end
