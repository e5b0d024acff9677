* mirror_gds.sp : mirror error at zero mismatch from output conductance
* ==============================================================================
* The mirror bench's conditions at tt on the schematic, with one output finger's
* gds and drain current, so that (V(OUT) - V(IN)) gds / Id can be set against the
* error the bench prints.  Run by 'make cases'.

.include ../../../build/cases/models_tt.spice
.include ../../../netlists/mirror.spice
.temp 27

XDUT in out 0 mirror
VDD  vdd 0 1.8
IREF vdd in 10u
VOUT out 0 0.9

.control
op
let ratio_error_pct = 100 * (-i(VOUT) / (2 * 10u) - 1)
let gds = @m.xdut.xmo1.msky130_fd_pr__nfet_01v8[gds]
let id = @m.xdut.xmo1.msky130_fd_pr__nfet_01v8[id]
let estimate_pct = 100 * (0.9 - v(in)) * gds / id
echo "tt, mirror: v_in = $&v(in) gds = $&gds id = $&id estimate_pct = $&estimate_pct ratio_error_pct = $&ratio_error_pct"
.endc

.end
