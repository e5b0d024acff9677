* decide.sp : comparator decision time and supply current
* ==============================================================================
* The trip point is found first by the bisection of offset.sp.  The input then
* alternates by {overdrive_mv} about it, changing in the middle of each reset
* phase, and the delays of cycles 3 (OUT rising) and 4 (OUT falling) are
* measured.  A last pair of runs checks the sense at +/-20 mV about zero.

XDUT clk inp inn out vin 0 comparator

.param fclk      = {fclk_mhz}
.param overdrive = {overdrive_mv}
.param vd        = 0
.param od        = 0
.param period    = {1u / fclk}
.param edge      = 100p

VIN  vin 0 {vdd}
VCLK clk 0 pulse(0 {vdd} {period / 2} {edge} {edge} {period / 2 - edge} {period})
VINP inp 0 pulse({vcm + (vd + od) / 2} {vcm + (vd - od) / 2} {1.25 * period} {edge} {edge} {period - edge} {2 * period})
VINN inn 0 pulse({vcm - (vd + od) / 2} {vcm - (vd - od) / 2} {1.25 * period} {edge} {edge} {period - edge} {2 * period})

.csparam vdd       = {vdd}
.csparam period    = {period}
.csparam overdrive = {overdrive / 1000}

.control
let stop = 1.95 * period
* The bracket is off centre so that no trial falls exactly on zero, where a
* symmetric schematic never leaves its metastable point.
set lo = -0.3
set hi = 0.31

* trip point, as in offset.sp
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
let trip = ($lo + $hi) / 2

* alternating overdrive about the trip point
alterparam vd = $&trip
alterparam od = $&overdrive
reset
let stop = 4 * period
tran 20p $&stop 0 0.5n
let half  = vdd / 2
let from3 = 2.25 * period
let from4 = 3.25 * period
let start = period
meas tran rise_s trig v(clk) val=$&half rise=1 td=$&from3 targ v(out) val=$&half rise=1 td=$&from3
meas tran fall_s trig v(clk) val=$&half rise=1 td=$&from4 targ v(out) val=$&half fall=1 td=$&from4
meas tran iavg avg i(VIN) from=$&start to=$&stop
let delay = max(rise_s, fall_s) * 1e9
let supply = -iavg * 1e6
set delay = $&delay
set supply = $&supply
destroy all

* sense at +/-20 mV about zero
alterparam od = 0
foreach trial 0.02 -0.02
  alterparam vd = $trial
  reset
  tran 50p $&stop 0 1n
  let level = v(out)[length(v(out)) - 1]
  if ( $trial > 0 ) & ( level < 0.8 * vdd )
    echo "Error: OUT is not high for INP 20 mV above INN"
    quit 1
  end
  if ( $trial < 0 ) & ( level > 0.2 * vdd )
    echo "Error: OUT is not low for INP 20 mV below INN"
    quit 1
  end
  destroy all
end

let delay_ns = $delay
let ivin_ua = $supply
print delay_ns ivin_ua
.endc

.end
