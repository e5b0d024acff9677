# ==============================================================================
# decision_step.toml : comparator decisions at the regulator benches' step
# ==============================================================================
# signoff sim tests/cases/comparator/decision_step.toml step --corner tt
# A correct comparator prints lows = 0 at every point, all above 1.2 V.  With
# options = "trtol=7", ngspice's default, the extracted comparator decided low
# in 19 of 19 cycles at 1.25 to 1.346 V and in 6 of 19 at 1.4 V at tt.
name = "decision_step"
kind = "analog"
kit  = "sky130"

[library]
cells     = ["comparator"]
layout    = "build/gds/{cell}.gds"
schematic = "netlists/{cell}.spice"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.62
temp    = 100
res     = "high"
cap     = "high"

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.98
temp    = -40
res     = "low"
cap     = "low"

[[spec]]
name    = "wrong_low"
figure  = "step.lows"
max     = 0.0
stretch = true
corners = ["tt"]
reason  = "a probe of the time step, run by hand"
at      = {vinp = [1.21, 1.25, 1.3, 1.346, 1.4, 1.5]}

[[bench]]
name = "step"
deck = "tests/cases/comparator/decision_step.sp"

[spice]
options = "trtol=1"
