* hysteresis.sp : trip point after a decision of either sign
* ==============================================================================
* One cycle at +/-50 mV, then a bisection over the input of the second cycle
* from +/-20 mV in 14 steps (2.4 uV).  A trip point that moves with the sign
* of the first decision is hysteresis.  Schematic at tt, VIN 1.62 V, 1.2 V
* common mode, with the benches' integration settings.  Run by 'make cases'.

.include ../../../build/cases/models_tt.spice
.include ../../../netlists/comparator.spice
.option method=gear reltol=1e-4

.param vdd = 1.62
.param vcm = 1.2
.param vd = 0
.param first = 0.05
.param period = 100n
.param edge = 100p
XDUT clk inp inn out vin 0 comparator
VIN  vin 0 {vdd}
VCLK clk 0 pulse(0 {vdd} {period / 2} {edge} {edge} {period / 2 - edge} {period})
VINP inp 0 pwl(0 {vcm + first / 2} {1.2 * period} {vcm + first / 2} {1.25 * period} {vcm + vd / 2})
VINN inn 0 pwl(0 {vcm - first / 2} {1.2 * period} {vcm - first / 2} {1.25 * period} {vcm - vd / 2})
.csparam vdd = {vdd}

.control
foreach previous 0.05 -0.05
  set lo = -0.02
  set hi = 0.0201
  alterparam first = $previous
  repeat 14
    let trial = ($lo + $hi) / 2
    alterparam vd = $&trial
    reset
    tran 50p 195n 0 1n
    let level = v(out)[length(v(out)) - 1]
    if level > 0.5 * vdd
      set hi = $&trial
    else
      set lo = $&trial
    end
    destroy all
  end
  let trip_mv = ($lo + $hi) / 2 * 1000
  echo "tt, 1.62 V, first decision at $previous V: trip_mv = $&trip_mv"
end
.endc

.end
