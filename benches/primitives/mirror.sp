* mirror.sp : mirror output current against its set ratio
* ==============================================================================
* 10 uA goes into IN and OUT is held at 0.9 V.  The ratio below must equal the
* ratio in the mirror's parameter table, which a test holds.

.param ratio = 2
.param iref  = 10u
.csparam ratio = {ratio}
.csparam iref  = {iref}

XDUT in out 0 mirror

VDD  vdd 0 {vdd}
IREF vdd in {iref}
VOUT out 0 0.9

.control
op
let iout_ua = -i(VOUT) * 1e6
let ratio_error_pct = 100 * (-i(VOUT) / (ratio * iref) - 1)
print iout_ua ratio_error_pct
.endc

.end
