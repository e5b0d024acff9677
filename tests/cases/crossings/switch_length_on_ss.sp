* switch_length_on_ss.sp : one-finger switch on-current against gate length
* ==============================================================================
* Gate at 0 V, source at VIN 1.62 V, drain at 1.2 V, ss and 100 C.  Run by 'make cases'.

.include ../../../build/cases/models_ss.spice
.temp 100

VD  vreg  0 1.2
V15 vin15 0 1.62
V18 vin18 0 1.62
V20 vin20 0 1.62
V25 vin25 0 1.62
XA vreg 0 vin15 vin15 sky130_fd_pr__pfet_01v8 W=1 L=0.15
XB vreg 0 vin18 vin18 sky130_fd_pr__pfet_01v8 W=1 L=0.18
XC vreg 0 vin20 vin20 sky130_fd_pr__pfet_01v8 W=1 L=0.20
XD vreg 0 vin25 vin25 sky130_fd_pr__pfet_01v8 W=1 L=0.25

.control
op
let i15 = -i(V15) * 1e6
let i18 = -i(V18) * 1e6
let i20 = -i(V20) * 1e6
let i25 = -i(V25) * 1e6
echo "ss, 100 C, VIN 1.62 V, on-current (uA/um) at L 0.15, 0.18, 0.20, 0.25 um: $&i15 $&i18 $&i20 $&i25"
.endc

.end
