* offset.sp : comparator input offset of one sample by bisection
* ==============================================================================
* Each trial holds the differential input for two clock cycles and reads OUT
* at the end.  The search starts from -0.3 V and +0.31 V and halves the bracket
* 16 times, to under 0.01 mV.

XDUT clk inp inn out vin 0 comparator

.param vd     = 0
.param period = 100n
.param edge   = 100p

VIN  vin 0 {vdd}
VCLK clk 0 pulse(0 {vdd} {period / 2} {edge} {edge} {period / 2 - edge} {period})
VINP inp 0 {vcm + vd / 2}
VINN inn 0 {vcm - vd / 2}

.csparam vdd    = {vdd}
.csparam period = {period}

.control
let stop = 1.95 * period
* The bracket is off centre so that no trial falls exactly on zero, where a
* symmetric schematic never leaves its metastable point.
set lo = -0.3
set hi = 0.31

* ends of the range
foreach trial $lo $hi
  alterparam vd = $trial
  reset
  tran 50p $&stop 0 1n
  let level = v(out)[length(v(out)) - 1]
  if ( level > 0.2 * vdd ) & ( level < 0.8 * vdd )
    echo "Error: OUT settles at $&level V, not at a logic level, for $trial V"
    quit 1
  end
  if ( $trial < 0 ) & ( level > 0.8 * vdd )
    echo "Error: OUT is high at the lower end of the range, $trial V"
    quit 1
  end
  if ( $trial > 0 ) & ( level < 0.2 * vdd )
    echo "Error: OUT is low at the upper end of the range, $trial V"
    quit 1
  end
  destroy all
end

* bisection
repeat 16
  let trial = ($lo + $hi) / 2
  alterparam vd = $&trial
  reset
  tran 50p $&stop 0 1n
  let level = v(out)[length(v(out)) - 1]
  if ( level > 0.2 * vdd ) & ( level < 0.8 * vdd )
    echo "Error: OUT settles at $&level V, not at a logic level, for $&trial V"
    quit 1
  end
  if level > 0.8 * vdd
    set hi = $&trial
  else
    set lo = $&trial
  end
  destroy all
end

let vos_mv = ($lo + $hi) / 2 * 1000
print vos_mv
.endc

.end
