* switch_length_leakage_ff.sp : two-finger switch leakage against gate length
* ==============================================================================
* Gate and source at VIN, drain at 1.2 V, ff and 100 C, VIN 1.62 V and 1.98 V.
* Run by 'make cases'.

.include ../../../build/cases/models_ff.spice
.temp 100

.param vin=1.62
VD  vreg  0 1.2
V15 vin15 0 {vin}
V18 vin18 0 {vin}
V20 vin20 0 {vin}
V25 vin25 0 {vin}
XA1 vreg vin15 vin15 vin15 sky130_fd_pr__pfet_01v8 W=1 L=0.15
XA2 vreg vin15 vin15 vin15 sky130_fd_pr__pfet_01v8 W=1 L=0.15
XB1 vreg vin18 vin18 vin18 sky130_fd_pr__pfet_01v8 W=1 L=0.18
XB2 vreg vin18 vin18 vin18 sky130_fd_pr__pfet_01v8 W=1 L=0.18
XC1 vreg vin20 vin20 vin20 sky130_fd_pr__pfet_01v8 W=1 L=0.20
XC2 vreg vin20 vin20 vin20 sky130_fd_pr__pfet_01v8 W=1 L=0.20
XD1 vreg vin25 vin25 vin25 sky130_fd_pr__pfet_01v8 W=1 L=0.25
XD2 vreg vin25 vin25 vin25 sky130_fd_pr__pfet_01v8 W=1 L=0.25

.control
foreach supply 1.62 1.98
  alter V15 dc = $supply
  alter V18 dc = $supply
  alter V20 dc = $supply
  alter V25 dc = $supply
  op
  let l15 = -i(V15) * 1e9
  let l18 = -i(V18) * 1e9
  let l20 = -i(V20) * 1e9
  let l25 = -i(V25) * 1e9
  echo "ff, 100 C, VIN $supply V, leakage (nA) at L 0.15, 0.18, 0.20, 0.25 um: $&l15 $&l18 $&l20 $&l25"
end
.endc

.end
