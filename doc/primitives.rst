=====================
Primitives datasheet
=====================

The primitives are the cells from which the regulator is built. Each is drawn by its generator in ``tahlib/cells/``, and its schematic is typed out from the same parameter table by ``netlists/generate.py``. Every figure below names the run that gave it. The cells ``switch_array``, ``cc_pair``, ``mirror`` and ``mim_tile`` are not drawn yet.

1 unit_switch
=============

1.1 Design
----------

The unit is one pfet_01v8 power switch beside one nfet_01v8 moscap. The switch conducts from VIN to VREG while CTRL is low. The moscap adds gate capacitance on VREG, with its source, drain and body on VSS. Drawn alone, the switch sits inside an n-well ring tied to VIN and the moscap inside a p-tap ring tied to VSS. Inside an array the rings are left out, because the array's own rings enclose every unit.

The parameters of the representative size are listed below.

=============  =======  =====================================
Parameter      Value    Meaning
=============  =======  =====================================
switch_w       1.0 um   switch finger width
switch_l       0.18 um  switch gate length
switch_nf      2        switch fingers
cap_w          1.0 um   moscap finger width
cap_l          0.5 um   moscap gate length
cap_nf         2        moscap fingers
rings          true     both guard rings drawn
=============  =======  =====================================

The pins are labelled on metal in the top cell as follows.

======  =====  ==============================================
Pin     Layer  Function
======  =====  ==============================================
CTRL    met1   switch gate, active low
VIN     met1   n-well ring, switch source and body
VREG    met2   switch drain and moscap gate
VSS     met1   p-tap ring, moscap source, drain and body
======  =====  ==============================================

The cell measures 7.32 um by 3.60 um, and ``signoff run signoff/primitives.toml`` reports ``unit_switch.area_um2`` as 26.352.

1.2 Off-state leakage
---------------------

The ``unit`` bench holds CTRL at VIN and VREG at 1.2 V and prints the current drawn from VIN. The table gives the figure at each corner on the extracted netlist from ``signoff run signoff/primitives.toml``, and on the schematic from ``signoff sim signoff/primitives.toml unit --schematic``. The two agree within 1.3% at every corner, and the worst case is ss_hot at 0.054 nA against the limit of 1 nA.

=========  ========  =====  ===============  ==============
Corner     VIN       Temp   Extracted (nA)   Schematic (nA)
=========  ========  =====  ===============  ==============
tt         1.80 V    27 C   0.002311         0.002331
ss_hot     1.62 V    100 C  0.05433          0.05378
ff_cold    1.98 V    -40 C  0.001569         0.001589
=========  ========  =====  ===============  ==============

The three runs of the bench take about 1 s in all on the sign-off run.

The switch length is 0.18 um rather than the least 0.15 um because of the fast, hot, low-supply crossing (ff, 100 C, VIN 1.62 V), which the sign-off corners do not cover. The table below comes from ``tests/cases/crossings/switch_length_leakage_ff.sp``, two 1 um pfet_01v8 fingers under the bench's conditions at that crossing, and ``tests/cases/crossings/switch_length_on_ss.sp``, the on-current of one 1 um finger at ss, 100 C, VIN 1.62 V and VREG 1.2 V. Both are run by ``make cases``. At 0.15 um the unit leaks 8.5 nA there, and at 0.18 um 0.78 nA for 17% less on-current.

=======  ==================  ==========================
L (um)   Leakage, ff (nA)    On-current, ss (uA/um)
=======  ==================  ==========================
0.15     8.46                71.1
0.18     0.783               59.2
0.25     0.0064              42.7
=======  ==================  ==========================

``tests/cases/crossings/unit_leakage_ff_hot.sp`` repeats the crossing on the schematic of the cell and gives 0.78 nA, inside the limit by 22%. The crossings configuration of the plan is not built yet, so this run is not part of sign-off.

2 ptap_ring and nwell_ring
==========================

Each guard ring encloses one transistor so that LVS has a device to match. The tap ring is 0.41 um wide, its li1 ring 0.33 um and its met1 ring 0.29 um. Each of the three is one closed ring with one hole. Licon and mcon pairs sit on the ring's centreline, one on every corner and at most 0.5 um apart along each side, against the plan's limit of 1 um. The n-well ring also draws the n-well over itself and all that it encloses.

The transistor inside each ring has the parameters below.

=========  ===========  ===========
Parameter  ptap_ring    nwell_ring
=========  ===========  ===========
device     nfet_01v8    pfet_01v8
w          1.0 um       1.0 um
l          0.15 um      0.15 um
nf         2            2
=========  ===========  ===========

The pins are listed below. The drain is on met2 and the other pins on met1.

=========  ==========  ==========  ====================
Pin        ptap_ring   nwell_ring  Function
=========  ==========  ==========  ====================
D          met2        met2        drain
G          met1        met1        gate
S          met1        met1        source
VSS, VDD   VSS         VDD         the ring, the body
=========  ==========  ==========  ====================

``signoff run signoff/primitives.toml`` reports ``ptap_ring.area_um2`` as 10.016 and ``nwell_ring.area_um2`` as 11.124.
