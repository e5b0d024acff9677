* pair.sp : cc_pair gate-voltage offset at equal drain currents
* ==============================================================================
* A tail source biases the pair and both drains sit at {vdd}.  A servo moves
* the differential gate voltage until the two drain currents are equal, so
* vos_mv is V(GA) - V(GB) at balance.  The servo gain of 1e8 V/A against
* about 0.2 mS a side at tt gives a loop gain near 2e4, so the error left is
* near 0.005% of the offset.

.param itail = 20u
.param servo = 1e8

XDUT da db ga gb s 0 cc_pair

VDD  vdd 0 {vdd}
VDA  vdd da 0
VDB  vdd db 0
ITAIL s 0 {itail}

* servo: A draws more current, so GA goes down
BVOS vos 0 v = {servo} * (i(VDB) - i(VDA))
BGA  ga  0 v = {vcm} + v(vos) / 2
BGB  gb  0 v = {vcm} - v(vos) / 2

.control
op
let vos_mv = v(vos) * 1000
let imismatch_na = (i(VDA) - i(VDB)) * 1e9
print vos_mv imismatch_na
.endc

.end
