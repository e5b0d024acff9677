* decision_step.sp : comparator decisions at the regulator benches' time step
* ==============================================================================
* The input is held {vinp} against 1.2 V and the comparator is clocked at
* 10 MHz with 1 ns edges and a maximum step of 1 ns, as in the regulator's
* benches.  lows counts the cycles of 19 whose output is low just before the
* falling edge.

XDUT clk inp inn out vin 0 comparator

.param period = 100n

VIN  vin 0 {vdd}
VCLK clk 0 pulse(0 {vdd} {period / 2} 1n 1n {period / 2 - 1n} {period})
VINP inp 0 {vinp}
VINN inn 0 1.2

.csparam period = {period}

.control
tran 0.5n 2u 0 1n
let cycle = 0
let lows = 0
while cycle < 19
  let at = (cycle + 1) * period - 1n
  meas tran level find v(out) at=$&at
  if level < 0.9
    let lows = lows + 1
  end
  let cycle = cycle + 1
end
print lows
.endc

.end
