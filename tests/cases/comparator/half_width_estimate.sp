* half_width_estimate.sp : trip shift of a half-width input side
* ==============================================================================
* The devices on DA and DB with CLK high and every node still at its reset
* level, as just after the rising edge, at tt, VIN 1.62 V and 1.2 V common
* mode.  Side A (INP) is at half width.  2 I / gm of side B gives the overdrive.
* The first nodes to fall are DA and DB, so the trip is where both fall at
* the same rate, I_A / C_A = I_B / C_B.  In the square law that takes
* Vov_A = Vov_B sqrt(2 C_A / C_B), so the shift is Vov_B (sqrt(2 r) - 1) with
* r = C_A / C_B, from the junction and overlap capacitance of the op point.
* The sizes are those of the comparator's parameter table.  The estimate is
* given bare, for the schematic, and with 7.5 fF more on each node, about the
* wiring that the extraction puts on DA and DB.  Run by 'make cases'.

.include ../../../build/cases/models_tt.spice

.param w_b = 3.0
.param w_a = {w_b / 2}
XA1 vin in tail 0 sky130_fd_pr__nfet_01v8 W={w_a} L=0.5
XA2 vin in tail 0 sky130_fd_pr__nfet_01v8 W={w_a} L=0.5
XA3 vin in tail 0 sky130_fd_pr__nfet_01v8 W={w_a} L=0.5
XA4 vin in tail 0 sky130_fd_pr__nfet_01v8 W={w_a} L=0.5
XB1 vin in tail 0 sky130_fd_pr__nfet_01v8 W={w_b} L=0.5
XB2 vin in tail 0 sky130_fd_pr__nfet_01v8 W={w_b} L=0.5
XB3 vin in tail 0 sky130_fd_pr__nfet_01v8 W={w_b} L=0.5
XB4 vin in tail 0 sky130_fd_pr__nfet_01v8 W={w_b} L=0.5
XN1 vin vin vin 0 sky130_fd_pr__nfet_01v8 W=3.0 L=0.18
XR1 vin vin vin vin sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
XT1 tail vin 0 0 sky130_fd_pr__nfet_01v8 W=2.0 L=0.2
XT2 tail vin 0 0 sky130_fd_pr__nfet_01v8 W=2.0 L=0.2
VIN vin 0 1.62
VCM in  0 1.2

.control
op
let current = @m.xb1.msky130_fd_pr__nfet_01v8[id]
let gm = @m.xb1.msky130_fd_pr__nfet_01v8[gm]
let overdrive = 2 * current / gm

* drain node of each side: four pair fingers, two latch sources, two reset drains
let pair_a = @m.xa1.msky130_fd_pr__nfet_01v8[capbd] + @m.xa1.msky130_fd_pr__nfet_01v8[cgdo]
let pair_b = @m.xb1.msky130_fd_pr__nfet_01v8[capbd] + @m.xb1.msky130_fd_pr__nfet_01v8[cgdo]
let latch = @m.xn1.msky130_fd_pr__nfet_01v8[capbs] + @m.xn1.msky130_fd_pr__nfet_01v8[cgso]
let reset = @m.xr1.msky130_fd_pr__pfet_01v8[capbd] + @m.xr1.msky130_fd_pr__pfet_01v8[cgdo]
foreach wiring 0 7.5e-15
  let cap_a = 4 * pair_a + 2 * latch + 2 * reset + $wiring
  let cap_b = 4 * pair_b + 2 * latch + 2 * reset + $wiring
  let ratio = cap_a / cap_b
  let shift_mv = overdrive * (sqrt(2 * ratio) - 1) * 1000
  let cap_a_ff = cap_a * 1e15
  let cap_b_ff = cap_b * 1e15
  echo "tt, 1.62 V: 2I/gm $&overdrive V, C_A $&cap_a_ff fF, C_B $&cap_b_ff fF, shift_mv = $&shift_mv"
end
.endc

.end
