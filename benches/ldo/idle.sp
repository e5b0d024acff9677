* idle.sp : regulator from reset with no load
* ==============================================================================

Xdut VIN VSS VREF VREG CLK RST_N ldo

.param fclk      = {fclk_mhz}
.param period    = {1u / fclk}
.param divisions = 100
.param edge      = 1n
.param release   = {1.75 * period}

* supplies and reference
VIN  VIN  0 {vdd}
VSS  VSS  0 0
VREF VREF 0 {vref}

* RST_N is held low through the operating point and released between the
* second rising edge of CLK and the falling edge that the controller uses.
VCLK CLK   0 pulse(0 {vdd} {period / 2} {edge} {edge} {period / 2 - edge} {period})
VRST RST_N 0 pwl(0 0 {release} 0 {release + edge} {vdd})

* VREG starts discharged, as at power-up with every switch off.  Left free,
* the operating point can settle the capless VREG anywhere: at ss, -40 C with
* the 1 mA load it gave -292 V, and with no load 0.1 to 0.3 V below VIN.
.ic v(VREG)=0

.csparam period    = {period}
.csparam release   = {release}
.csparam divisions = {divisions}

.control
let cycles = 192
let stop   = release + (cycles + 0.05) * period
let step   = period / divisions
save VREG VREF RST_N vin#branch
tran $&step $&stop 0 $&step
rusage trantime traniter tranpoints

set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata ldo.dat v(VREG) v(VREF) i(VIN) v(RST_N)
.endc

.end
