* supply_estimate.sp : comparator VIN current from its switched capacitance
* ==============================================================================
* Device capacitances from op points of single fingers at tt and VIN 1.8 V,
* gates read fully on, junctions at their reset bias.  Wiring is added as the
* extraction of the sign-off run gives it (DA 7.67, DB 7.44, XL 11.52, XR 11.36,
* TAIL 6.95, SB and SD 3.2, Q 7.6, OUT 2.6 fF).  Each 10 MHz cycle with the
* input alternating discharges and recharges DA and DB, the winning latch
* output, the winning side's SB and SD, one of Q and QB and one of OUT and OUTB
* from VIN, and TAIL by the 0.5 V that it floats up to in reset.  The losing
* latch output dips part way, so the estimate is given for no dip and a full
* swing.  Run by 'make cases'.

.include ../../../build/cases/models_tt.spice

VIN vin 0 1.8
VT  t   0 0.5
VCM in  0 1.2

* gates on
XGN 0 vin 0 0 sky130_fd_pr__nfet_01v8 W=3.0 L=0.18
XGP vin 0 vin vin sky130_fd_pr__pfet_01v8 W=3.0 L=0.18
XGL 0 vin 0 0 sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
XGM vin 0 vin vin sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
XGB vin 0 vin vin sky130_fd_pr__pfet_01v8 W=2.0 L=0.15

* junctions at reset
XPA vin in t 0 sky130_fd_pr__nfet_01v8 W=3.0 L=0.5
XLN vin vin vin 0 sky130_fd_pr__nfet_01v8 W=3.0 L=0.18
XLP vin vin vin vin sky130_fd_pr__pfet_01v8 W=3.0 L=0.18
XRS vin vin vin vin sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
XTL t vin 0 0 sky130_fd_pr__nfet_01v8 W=2.0 L=0.2
XLG vin vin 0 0 sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
XLQ vin vin vin vin sky130_fd_pr__pfet_01v8 W=1.0 L=0.15

.control
op
let n_on  = @m.xgn.msky130_fd_pr__nfet_01v8[cgg]
let p_on  = @m.xgp.msky130_fd_pr__pfet_01v8[cgg]
let nl_on = @m.xgl.msky130_fd_pr__nfet_01v8[cgg]
let pl_on = @m.xgm.msky130_fd_pr__pfet_01v8[cgg]
let pb_on = @m.xgb.msky130_fd_pr__pfet_01v8[cgg]
let pair_d = @m.xpa.msky130_fd_pr__nfet_01v8[capbd] + @m.xpa.msky130_fd_pr__nfet_01v8[cgdo]
let pair_s = @m.xpa.msky130_fd_pr__nfet_01v8[capbs] + @m.xpa.msky130_fd_pr__nfet_01v8[cgso]
let ln_s = @m.xln.msky130_fd_pr__nfet_01v8[capbs] + @m.xln.msky130_fd_pr__nfet_01v8[cgso]
let ln_d = @m.xln.msky130_fd_pr__nfet_01v8[capbd] + @m.xln.msky130_fd_pr__nfet_01v8[cgdo]
let lp_d = @m.xlp.msky130_fd_pr__pfet_01v8[capbd] + @m.xlp.msky130_fd_pr__pfet_01v8[cgdo]
let rs_d = @m.xrs.msky130_fd_pr__pfet_01v8[capbd] + @m.xrs.msky130_fd_pr__pfet_01v8[cgdo]
let tl_d = @m.xtl.msky130_fd_pr__nfet_01v8[capbd] + @m.xtl.msky130_fd_pr__nfet_01v8[cgdo]
let lg_d = @m.xlg.msky130_fd_pr__nfet_01v8[capbd] + @m.xlg.msky130_fd_pr__nfet_01v8[cgdo]
let lq_d = @m.xlq.msky130_fd_pr__pfet_01v8[capbd] + @m.xlq.msky130_fd_pr__pfet_01v8[cgdo]

* node capacitances
let c_da   = 4 * pair_d + 2 * ln_s + 2 * rs_d + 7.67e-15
let c_db   = 4 * pair_d + 2 * ln_s + 2 * rs_d + 7.44e-15
let c_x    = 2 * ln_d + 2 * lp_d + 2 * rs_d + 2 * n_on + 2 * p_on + nl_on + pl_on + 11.5e-15
let c_tail = 8 * pair_s + 2 * tl_d + 6.95e-15
let c_buf  = 2 * (lg_d + lq_d + nl_on + pl_on + 3.2e-15)
let c_q    = 2 * lg_d + 2 * lq_d + 2 * nl_on + 2 * pl_on + nl_on + pb_on + 7.6e-15
let c_out  = lg_d + 2 * lq_d + 2.6e-15

let charge = 1.8 * (c_da + c_db + c_x + c_buf + c_q + c_out) + 0.5 * c_tail
let low_ua  = 10e6 * charge * 1e6
let high_ua = 10e6 * (charge + 1.8 * c_x) * 1e6
let c_da_ff = c_da * 1e15
let c_x_ff  = c_x * 1e15
echo "tt, 1.8 V, 10 MHz: C_DA $&c_da_ff fF, C_XL $&c_x_ff fF, ivin_ua from $&low_ua to $&high_ua"
.endc

.end
