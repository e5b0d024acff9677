* reg.sp : regulator mean output under the compliant load
* ==============================================================================

Xdut VIN VSS VREF VREG CLK RST_N ldo

.param fclk    = {fclk_mhz}
.param period  = {1u / fclk}
.param edge    = 1n
.param release = {1.75 * period}
.param iload   = 0.5m
.param vknee   = 0.2

* supplies and reference
VIN  VIN  0 {vdd}
VSS  VSS  0 0
VREF VREF 0 {vref}

* clock and reset
* RST_N is held low through the operating point and released between the
* second and third rising edges of CLK.
VCLK CLK   0 pulse(0 {vdd} {period / 2} {edge} {edge} {period / 2 - edge} {period})
VRST RST_N 0 pwl(0 0 {release} 0 {release + edge} {vdd})

* compliant load
BLOAD VREG VSS i = {iload} * min(1, max(v(VREG), 0) / {vknee})

.csparam period = {period}

.control
let cycles = 20
let stop   = cycles * period
let step   = period / 100
tran $&step $&stop 0 $&step
rusage time trantime traniter tranpoints

* cycles 12 to 20, whole periods
let from = 11 * period
meas tran vreg_mean avg v(VREG) from=$&from to=$&stop
let vreg_mean_mv = vreg_mean * 1000
print vreg_mean_mv cycles
.endc

.end
