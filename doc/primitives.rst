=====================
Primitives datasheet
=====================

The primitives are the cells from which the regulator is built. Each is drawn by its generator in ``tahlib/cells/``, and its schematic is typed out from the same parameter table by ``netlists/generate.py``. Every figure below names the run that gave it. The sign-off run is ``signoff run signoff/primitives.toml`` (signoff 1.6c), which extracts with Magic, parasitics "c", and simulates the extracted netlists.

1 unit_switch
=============

1.1 Design
----------

The unit is one pfet_01v8 power switch beside one nfet_01v8 moscap. The switch conducts from VIN to VREG while CTRL is low. The moscap adds gate capacitance on VREG, with its source, drain and body on VSS. The switch sits inside an n-well ring tied to VIN and the moscap inside a p-tap ring tied to VSS. ``switch_array`` draws the same devices in rows instead, with one ring around all switches and one around all moscaps (section 2).

The parameters of the representative size are listed below.

=============  =======  =====================================
Parameter      Value    Meaning
=============  =======  =====================================
switch_w       1.0 um   switch finger width
switch_l       0.20 um  switch gate length
switch_nf      2        switch fingers
cap_w          1.0 um   moscap finger width
cap_l          0.5 um   moscap gate length
cap_nf         2        moscap fingers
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

The cell measures 7.36 um by 3.60 um, and ``signoff run signoff/primitives.toml`` reports ``unit_switch.area_um2`` as 26.496.

1.2 Off-state leakage
---------------------

The ``unit`` bench holds CTRL at VIN and VREG at 1.2 V and prints the current drawn from VIN. Besides the three sign-off corners, ``signoff/primitives.toml`` holds an own corner, ff_hot_high (ff, VIN 1.98 V, 100 C, res and cap high), where the switch leaks most, with its own row unit_leakage_hot at the same limit of 1 nA. The table gives the figure at each corner on the extracted netlist from ``signoff run signoff/primitives.toml``, and on the schematic from ``signoff sim signoff/primitives.toml unit --schematic``. The worst case is ff_hot_high at 0.232 nA.

============  ========  =====  ===============  ==============
Corner        VIN       Temp   Extracted (nA)   Schematic (nA)
============  ========  =====  ===============  ==============
tt            1.80 V    27 C   0.001324         0.001344
ss_hot        1.62 V    100 C  0.01314          0.01259
ff_cold       1.98 V    -40 C  0.001560         0.001580
ff_hot_high   1.98 V    100 C  0.2320           0.2315
============  ========  =====  ===============  ==============

The four runs of the bench take about 1 s in all on the sign-off run.

The switch length is 0.20 um rather than the least 0.15 um because of leakage at ff and 100 C. The table below comes from ``tests/cases/crossings/switch_length_leakage_ff.sp``, two 1 um pfet_01v8 fingers under the bench's conditions at ff and 100 C at both ends of VIN, and ``tests/cases/crossings/switch_length_on_ss.sp``, the on-current of one 1 um finger at ss, 100 C, VIN 1.62 V and VREG 1.2 V. Both are run by ``make cases``. At 0.18 um the unit leaks 1.31 nA at VIN 1.98 V, past the limit. At 0.20 um it leaks 0.23 nA for 10% less on-current than at 0.18 um.

=======  ====================  ====================  ======================
L (um)   Leakage, 1.62 V (nA)  Leakage, 1.98 V (nA)  On-current, ss (uA/um)
=======  ====================  ====================  ======================
0.15     8.46                  18.8                  71.1
0.18     0.783                 1.31                  59.2
0.20     0.167                 0.233                 53.2
0.25     0.0064                0.0085                42.7
=======  ====================  ====================  ======================

``tests/cases/crossings/unit_leakage_ff_hot.sp`` repeats both cases on the schematic of the cell and gives 0.167 nA at VIN 1.62 V and 0.233 nA at VIN 1.98 V.

2 switch_array
==============

2.1 Design
----------

The array holds ``rows`` by ``columns`` active units with one dummy column at each end of every row, drawn with the sizes of ``unit_switch``. The PMOS switches are placed in rows inside one n-well ring tied to VIN, and the moscaps in rows inside one p-tap ring tied to VSS above it. Each switch row is shifted by one gate pitch from the row below, so the gate wire of every upper switch passes midway between two switches of the lower rows. Every gate runs straight down on met3 to the bottom edge, where the CTRL pins lie left to right at a fixed pitch of 0.92 um (two met2 tracks of sky130_fd_sc_hd). Unit k is in row k mod ``rows``. VREG joins the switch drains and the moscap gates through met2 row bars and a met2 spine on the right. The dummy switches have gate, source and drain on VIN, and the dummy moscaps on VSS, so LVS drops them.

The parameters of the representative size are listed below.

==========  =======  ==========================================
Parameter   Value    Meaning
==========  =======  ==========================================
rows        2        switch rows, and as many moscap rows
columns     4        active units in each row
gate_pitch  0.92 um  CTRL pin pitch along the bottom edge
==========  =======  ==========================================

The pins are labelled on metal in the top cell as follows.

=============  =====  =====================================================
Pin            Layer  Function
=============  =====  =====================================================
CTRL0 - CTRL7  met3   unit gates, active low, at the bottom edge
VIN            met1   n-well ring, switch sources and bodies
VREG           met2   spine joining the switch drains and the moscap gates
VSS            met1   p-tap ring, moscap sources, drains and bodies
=============  =====  =====================================================

The cell measures 15.92 um by 13.97 um, and the sign-off run reports ``switch_array.area_um2`` as 222.4. LVS matches 32 devices (eight units of two switch and two moscap fingers) and 11 ports. No bench measures the array, since its leakage row is held on ``unit_switch``.

3 cc_pair
=========

3.1 Design
----------

The pair has two units a side in the order A B B A, each unit ``nf`` fingers on its own diffusion, with a one-finger dummy at each end. Each side has its own finger width, so that one side can be changed alone. The sources of all four units meet on one met1 bar (S). The drains run on two met3 tracks (DA and DB) that span all four units and drop through via2 onto their own units only, and the gates on two met2 tracks above the gate bars. Both drain tracks have the same length, the same two drops and cross the same four drain buses, and differ only in their height over the diffusion. The pair sits in one p-tap ring, which is the body (VSS). The dummies have gate, source and drain on VSS.

The parameters of the representative size are listed below.

=========  =======  ======================================
Parameter  Value    Meaning
=========  =======  ======================================
w_a        3.0 um   finger width of side A
w_b        3.0 um   finger width of side B
l          0.5 um   gate length of both sides
nf         2        fingers of each unit, two units a side
=========  =======  ======================================

Each side therefore has four fingers of 3.0/0.5 um, 6 um2 of gate. The pins are listed below.

========  =====  ==============================
Pin       Layer  Function
========  =====  ==============================
DA, DB    met3   drains of sides A and B
GA, GB    met2   gates of sides A and B
S         met1   common source
VSS       met1   p-tap ring, the body
========  =====  ==============================

The cell measures 13.26 um by 6.50 um, and the sign-off run reports ``cc_pair.area_um2`` as 86.19.

3.2 Offset
----------

The ``pair`` bench biases the pair with a 20 uA tail source, holds both drains at VIN, and servoes the differential gate voltage about {vcm} until the two drain currents are equal. It prints the gate difference as ``vos_mv``. The servo gain of 1e8 V/A against a transconductance of 0.2 mS a side (an op run of the schematic at tt with both gates at 1.2 V) gives a loop gain of 2e4, so the servo leaves about 0.005% of the offset as error. The table gives the 40 fixed-seed samples at tt and a common mode of 1.2 V from the sign-off run, with the mean and extremes taken from the same run's logs.

================  ================  =========
Figure            Value             Limit
================  ================  =========
sigma             2.49 mV           4 mV
mean              -0.02 mV
least, greatest   -6.38, 3.44 mV
================  ================  =========

The same 40 samples on the schematic (``signoff sim signoff/primitives.toml pair --schematic``) gave a sigma of 2.42 mV.

The sky130 model gives nfet_01v8 only a threshold mismatch, 3.356 mV um / sqrt(W L) for each device, times the geometry factor (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(W L) + 0.999) with W and L in um. For a 3.0/0.5 um finger this is 2.740 mV x 1.215 = 3.33 mV. Four fingers a side give 3.33/2 = 1.66 mV a side and 1.66 x sqrt(2) = 2.35 mV for the pair. The extracted sigma of 2.49 mV is 6% above this, within the 11% standard error of a 40-sample sigma.

4 mirror
========

4.1 Design
----------

The mirror has ``ref_units`` diode-connected reference units in the middle and ``ratio`` times as many output units split evenly on both sides (O R O at a ratio of 2), each unit ``nf`` fingers on its own diffusion, with a one-finger dummy at each end. All gates rise to one met2 rail (IN), which is joined to the reference drains. The output drains run on one met3 track (OUT). Every source, the dummies and the p-tap ring are on VSS. A ratio whose output units cannot be split evenly is refused by the generator.

The parameters of the representative size are listed below.

=========  =======  ==========================================
Parameter  Value    Meaning
=========  =======  ==========================================
w          1.0 um   finger width
l          4.0 um   gate length
nf         2        fingers of each unit
ref_units  1        units of the reference
ratio      2        output units for each reference unit
=========  =======  ==========================================

The pins are listed below.

======  =====  ===============================================
Pin     Layer  Function
======  =====  ===============================================
IN      met2   reference drain and all gates
OUT     met3   output drain
VSS     met1   p-tap ring, sources and body
======  =====  ===============================================

The cell measures 39.01 um by 4.00 um, and the sign-off run reports ``mirror.area_um2`` as 156.04.

4.2 Ratio error
---------------

The ``mirror`` bench drives 10 uA into IN, holds OUT at 0.9 V and prints ``ratio_error_pct``, the output current against twice 10 uA. The ratio in the bench must equal the cell's ratio, which a test holds. The size was chosen from the runs below, each 40 samples at tt on the schematic (``signoff sim signoff/primitives.toml mirror --schematic``). Because only the threshold mismatches, a wider finger buys little, since it lowers the overdrive and raises gm/Id.

=============  ====  ===========  =================
Finger (um)    nf    Sigma (%)    Band (%)
=============  ====  ===========  =================
1.0/2.0        2     1.88         -5.60 to 5.69
1.0/4.0        2     0.88         -2.94 to 2.36
2.0/4.0        2     0.84         -2.41 to 2.64
1.0/4.0        4     0.78         -2.30 to 2.38
1.5/6.0        2     0.56         -1.84 to 1.51
1.0/8.0        2     0.44         -1.71 to 0.93
=============  ====  ===========  =================

The chosen 1.0/4.0 um finger gives, in the sign-off run at tt over 40 samples, a mean of -0.20%, a sigma of 0.78% and a band (mean +/- 3 sigma) of -2.56% to 2.15% against +/-5%.

Without mismatch, ``signoff sim signoff/primitives.toml mirror --samples 0`` gives -0.223% at tt, -0.334% at ss_hot and -0.134% at ff_cold on the extracted netlist. This error comes from the drain voltages, because the reference sits at V(IN) and the output at 0.9 V. ``tests/cases/primitives/mirror_gds.sp`` (run by ``make cases``) gives V(IN) = 0.990 V, and gds = 0.130 uS at Id = 4.99 uA for one output finger at tt. The estimate (0.9 - 0.990) x 0.130 / 4.99 = -0.234% agrees with the -0.223% of the same deck's op run and of the extracted netlist.

5 mim_tile
==========

5.1 Design
----------

The tile is a 2 x 2 array of sky130_fd_pr__cap_mim_m3_1 units on one met3 bottom plate, which encloses the capm by 0.14 um and widens by 1 um on the left for its pin. Each top plate goes up through via3 to one met4 plate over all four units. A shield tied to VSS covers the bottom plate grown by 1 um on every side, with no opening, and no other met2 lies between the shield and the plate. The shield is met1 in the representative tile. The parameter ``shield_met2`` draws a band of that width along its left and right edges on met2 in place of met1, each band over the met1 by 1 um with three columns of via1 there, so that a block can move met1 area off its most crowded layer (section 13.1). Moscaps may be placed under the shield, where they take VSS from it through their diffusion contacts and bring their gates out on poly or li1 beyond its edge. The representative tile holds none. The unit spacing is a parameter.

The parameters of the representative size are listed below.

===========  =======  ============================================
Parameter    Value    Meaning
===========  =======  ============================================
unit_w       20.0 um  capm width of one unit
unit_l       20.0 um  capm length of one unit
spacing      1.0 um   capm to capm, at least 0.84 um (capm.2a)
rows         2        units in each column
columns      2        units in each row
margin       1.0 um   shield beyond the bottom plate on every side
shield_met2  0 um     met2 band along each side of the shield
===========  =======  ============================================

The pins are listed below.

======  =====  ==================================
Pin     Layer  Function
======  =====  ==================================
TOP     met4   top plate
BOT     met3   bottom plate, on its left tab
VSS     met1   shield
======  =====  ==================================

The cell measures 44.14 um by 43.28 um, and the sign-off run reports ``mim_tile.area_um2`` as 1910.4.

5.2 Capacitance
---------------

The ``mim`` bench drives BOT with an AC source at 1 MHz and holds TOP and VSS at AC ground through their own sources. It prints the capacitance from BOT to TOP as ``ctop_ff``, from BOT to the shield as ``cbottom_ff``, and their ratio as ``cbottom_pct``. BOT sits at VIN in DC, although neither capacitance depends on bias. The table gives the sign-off run's figures, including the own corner ff_hot_high of section 1.2, where every row of the configuration runs.

===========  ===========  ==============  ===============
Corner       ctop_ff      cbottom_ff      cbottom_pct
===========  ===========  ==============  ===============
tt           3392.6       63.60           1.87
ss_hot       3800.4       63.60           1.67
ff_cold      3008.1       63.60           2.11
ff_hot_high  3800.4       63.60           1.67
===========  ===========  ==============  ===============

At 2 fF/um2 of plate area the tile holds 4 x 400 um2 x 2 fF/um2 = 3200 fF. The kit's model adds 0.15 um to each side of the plate at the typical corner, which gives 3248 fF, and the extraction adds 144 fF of met4-to-met3 wiring between the plates, so the bench's 3392.6 fF at tt is 6% above the hand figure.

The bottom plate measures 42.14 um by 41.28 um, 1739.5 um2 with 166.8 um of edge. The extraction's met3-to-met1 coefficients are 34.54 aF/um2 of area and 54.81 aF/um of edge at nominal. The area term alone gives 1739.5 x 0.03454 = 60.1 fF, and the whole edge term adds 166.8 x 0.05481 = 9.1 fF, 69.2 fF in all. The extracted 63.6 fF lies between the two, because Magic weakens the edge term with the distance to the shield's own edge. Divided by the 3248 fF of the MiM alone, the hand figure is 2.13%, and the bench gives 1.87% at tt, whose divisor also holds the 144 fF of wiring. The 4 x 4 tile's plate (84.14 um by 83.28 um) gives 242.0 fF by area and 260.4 fF with the whole edge term, against the extracted 249.1 fF.

Note that the extracted 144 fF of met4 over met3 lies under the capm, where the capm screens met3 from met4, so it is counted twice. It adds about 4% to the tile capacitance and lowers the share by the same fraction.

5.3 Bottom-plate share over corners
-----------------------------------

signoff extracts the wiring once at nominal, while the MiM model follows each corner's cap setting, so ff_cold pairs a low MiM density with nominal wiring and gives the highest share. Magic's own corner variants move the wiring with the corner. ``tests/cases/mim/extract_variants.tcl`` (run by ``make cases``) extracts the tile with the nominal, hrhc and lrlc variants, and the kit's MiM density and width offset at each corner are taken from its capacitor parameters. For the variants, the MiM's own capacitance is the kit's formula, 4 CA (W + dW)^2, with each corner's CA and dW, and the share is the BOT to VSS capacitance over that and the wiring between the plates. The table gives both for the met1 shield.

=========  =================  ==================  ============
Variant    BOT to VSS (fF)    TOP to BOT (fF)     Share
=========  =================  ==================  ============
nom        63.60              3248.2 + 144.4      1.87 %
hrhc       83.54              3656.0 + 327.8      2.10 %
lrlc       47.35              2863.7 + 98.9       1.60 %
=========  =================  ==================  ============

At high cap met3 over met1 is 45.2 aF/um2 against 2.231 fF/um2 of MiM, so the plate area gives about 2.0% at any unit size. Both tiles meet 5% at every sign-off corner (section 9) and at every crossing (section 11).

The shield was first drawn on met2, and the row was missed with it. At high cap met3 over met2 is 131 aF/um2, so the plate area alone gave a share of 5.9% at any unit size. Three sizes of the met2-shielded tile were tried, each simulated on its extracted netlist with ``signoff sim signoff/primitives.toml mim`` and extracted again with the variants probe. They are kept below as the record of why the shield moved to met1.

==========  =======  ===========================  ===========================
Unit (um)   Tab      signoff tt, ss_hot, ff_cold  Variants nom, hrhc, lrlc
==========  =======  ===========================  ===========================
10 x 10     1.0 um   5.17, 4.58, 5.89 %           5.17, 6.56, 4.16 %
20 x 20     1.0 um   4.65, 4.15, 5.24 %           4.65, 5.98, 3.69 %
40 x 40     1.0 um   4.37, 3.92, 4.91 %           4.37, 5.68, 3.45 %
==========  =======  ===========================  ===========================

The 40 um tile had a spacing of 0.84 um. Its size changed only the edge share, and it still gave 5.68% at high cap by the variants. With met2 the 20 um tile gave 157.7 fF from BOT to the shield at nominal, against 63.6 fF with met1.

6 ptap_ring and nwell_ring
==========================

Each guard ring encloses one transistor so that LVS has a device to match. The tap ring is 0.41 um wide, its li1 ring 0.33 um and its met1 ring 0.29 um. Each of the three is one closed ring with one hole. Licon and mcon pairs sit on the ring's centreline, one on every corner and at most 0.5 um apart along each side, against the ring check's limit of 1 um (section 7). The n-well ring also draws the n-well over itself and all that it encloses.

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

7 Ring and shield check
=======================

Guard rings and the MiM shield cannot be seen by extraction, so ``tahlib/checks/rings.py`` checks them in the GDS alone. ``make check-rings`` runs it over every layout in ``build/gds/``, and CI runs that target. The rules are listed below.

- Every NMOS (poly over diff outside nwell) lies in the hole of a closed p-tap ring, a tap ring wholly in psdm and outside nwell.
- Every PMOS (poly over diff in nwell) lies in the hole of a closed n-well ring, a tap ring wholly in nsdm and nwell.
- Every MiM (a capm polygon) touches met3, and its plate (the capm grown by the met3 enclosure of 0.14 um) grown again by 1 um with square corners lies wholly over its shield, with no other met2 over the plate itself.

A ring is closed when its tap is one polygon with one hole, li1 and met1 over the tap each form one polygon with one hole, and squares of 1 um centred on its licon cuts, and again on its mcon cuts, form an unbroken band around the ring. A gap shows as a bare piece of tap that reaches from the ring's inner edge to its outer edge, so the rule does not depend on the ring's width. Cuts 1 um apart centre to centre therefore pass, and cuts 1.005 um apart fail.

A shield is the met1 polygon that covers most of the grown plate, together with every met1 or met2 polygon over the grown plate that is joined to it through via1, directly or through other such polygons. A met2 piece whose via1 are missing is an island that neither LVS nor extraction ties to VSS, so it does not count, and the area it covers is reported as bare. Met2 over the plate that is not part of the shield is a fault, as it would couple the plate to another net. The plate is taken from the capm rather than from the merged met3, so that a met3 strap that leaves a tile needs no shield along its length. Devices in subcells whose names start with ``sky130_fd_`` are left out. An exception needs an entry with its cell, kind, a point inside the device and a reason in ``signoff/rings_exceptions.toml``, which holds none. A missing, garbled or empty input, or a malformed exception, ends the check with exit code 2. A device that fails gives a line with the cell, the device's kind and place and the words "ring missing" or "shield missing", and exit code 1.

``tests/test_ring_check.py`` runs the check on layouts written by ``tests/cases/rings/layouts.py``. It covers contact gaps of exactly 1 um and of 1.005 um for licon and mcon in rings 0.41 um and 1.2 um wide, a 1.2 um ring with its cuts 0.5 um apart, shield margins of 1.0 um and 0.995 um, a shield with an opening, a shield on met2 alone, met2 between the plate and the shield, a met3 strap leaving the plate, a shield of met1 with met2 side bands, the same with one band's via1 removed or landing on met1 apart from the shield, with one band 5 nm short of the grown plate and with a 5 nm slit between the met1 and a band, rings broken in tap, li1 or met1 alone, devices in the wrong kind of ring or in none, a kit subcell and an own subcell, exceptions with and without a reason and a stale one, and a missing, garbled, truncated or absent GDS. The check passes on every cell of this datasheet, and on ``decap_tile`` with the via1 of its left met2 band removed it reports the six units of the left column.

8 Planted faults
================

Each fault is a patch under ``tests/faults/`` that the sign-off run applies to a copy of the project, followed by its build. The table gives what caught each in the sign-off run.

===================  ==========================================  ====================================================
Fault                Patch                                       Caught by
===================  ==========================================  ====================================================
cut_mim_spacing      mim_tile unit spacing 0.8 um (capm.2a)      drc of mim_tile, 4 capm.2a violations
open_unit_gate       via1 of unit 3 in the shared array drawing  lvs of switch_array, switch_array_4x8 and
                     left out                                    power_array, CTRL3 lacks its pfet gate
open_unit_gate       second entry: via1 of power_array's CTRL40  lvs of power_array alone, CTRL40 lacks its
                     unit left out                               pfet gate
deleted_guard_ring   cc_pair's ring drawn into a scratch canvas  ``make check-rings`` exits non-zero with "ring missing"
===================  ==========================================  ====================================================

9 Sign-off run
==============

The sign-off run passes drc, lvs and pex for all sixteen cells (section 10 adds the second sizes, sections 12 and 13 the cells at the chosen size) and catches all four faults. It meets every row and ends ``SIGNOFF PASS``. The whole run took 57 s of wall time on 8 cores at commit ecef41b, against 17 s at commit 884916e before the power array, the tile, the corner ss_cold and the fourth fault. ``.ci/run`` runs it beside the comparator's configuration, and its wall time is given in the comparator datasheet.

The figures of every row at every corner are listed below, on the extracted netlists.

.. include:: tables/primitives_figures.rst

The areas of the cells are listed below.

.. include:: tables/primitives_areas.rst

The checks of the run ended as follows.

.. include:: tables/primitives_checks.rst

10 Second sizes
===============

Each primitive is also signed off at a second size, drawn by the same generator and typed out by the same writer of ``netlists/generate.py`` from the first size's parameter table with the changes below. The second sizes are cells of their own names, listed with their changes in ``tahlib/cells/__init__.py``. Their benches are generated from the first size's decks by ``benches/primitives/sizes.py``, which changes only the cell under test and, for the mirror, the ratio.

==================  ====================================  ==============================
Cell                Change from the first size            Row
==================  ====================================  ==============================
unit_switch_nf4     switch_nf 4, cap_nf 4                 unit_leakage_nf4
switch_array_4x8    rows 4, columns 8 (32 units)          none, as for the first size
ptap_ring_nf4       w 2.0 um, nf 4                        none
nwell_ring_nf4      w 2.0 um, nf 4                        none
cc_pair_w6          w_a and w_b 6.0 um (twice the area)   pair_offset_sigma_w6
mirror_1to4         ratio 4 (O O R O O)                   mirror_ratio_band_1to4
mim_tile_4x4        rows 4, columns 4                     mim_bottom_parasitic_4x4
==================  ====================================  ==============================

Each own row holds the second size to the limit of the locked row of its first size. The table of section 9 gives both sizes. The unit at four fingers leaks twice as much (0.464 nA at ff_hot_high). The pair at twice the area gives a sigma of 1.66 mV against 2.49 mV. The kit's mismatch parameters give 1.57 mV for the wider pair and 2.35 mV for the first (section 3.2), so both sizes measure 6% above their estimate. The mirror at 1:4 gives a band of -2.27% to +1.94%.

The 4 x 4 MiM tile gives 2.07% at ff_cold, a little under the 2.11% of the 2 x 2 tile because its edge is shorter for its area. Its row gates like the others.

11 Crossings
============

``make crossings`` runs each primitive's bench once at every crossing of the specification's ranges, outside CI, through ``signoff/crossings/primitives_crossings.toml``. That configuration has the crossings below as its own corners, and rows that repeat the locked limits with 10 mismatch samples where the locked rows take 40.

==============  =======  ======  =======  ==========
Crossing        Process  VIN     Temp     Res, cap
==============  =======  ======  =======  ==========
slow_cold       ss       1.62 V  -40 C    typical
fast_hot_low    ff       1.62 V  100 C    typical
fast_hot_high   ff       1.98 V  100 C    typical
slow_passives   ss       1.62 V  27 C     low
fast_passives   ff       1.98 V  27 C     high
==============  =======  ======  =======  ==========

The figures of ``signoff run signoff/crossings/primitives_crossings.toml`` are listed below.

.. include:: tables/primitives_crossings_figures.rst

Every row holds at every crossing. The power array is extracted with wire and contact resistance here too, and its least current is 1.308 mA at slow_cold. The decoupling tile, with the met2 bands of its shield (section 13.1), gives 104.4 to 104.7% of the study's density and a bottom-plate share of at most 2.68% (slow_passives). The bottom-plate share is highest at slow_passives, 2.11% for the 2 x 2 tile and 2.07% for the 4 x 4 tile, where low MiM density meets nominal wiring as at ff_cold (section 5.3). With the met2 shield the 2 x 2 tile gave 5.24% there. The leakage at fast_hot_high (0.232 nA) is also held in CI by the own corner ff_hot_high of section 1.2. ``make crossings`` ran this configuration and the comparator's in 65 s on 8 cores at commit ecef41b with the crossings configuration's change not yet committed, against 35 s at commit 8dbc9d8 before the power array and the tile. It ran again at commit 17e2b47, after the tile's top plates were joined by links in place of one plane, and every figure agreed with the earlier run within one unit of the table's last digit. The table above is that of ``make crossings`` at commit f50ed1b, run on two cores (``taskset -c 2,3``) beside other runs, which took 29.7 minutes with the regulator's crossings, and every figure but the decoupling tile's agreed with the run at commit 17e2b47 to the table's last digit.

12 power_array
==============

12.1 Design
-----------

The power array is the regulator's PMOS switch array at the size that the sizing study chose (power array sizing datasheet, section 1). It holds N = 57 unit switches, each a pfet_01v8 of W 0.42 um and L 0.18 um paired with its moscap of two nfet_01v8 fingers of 1.0/0.5 um, one direct switch of the unit's size without a moscap, and the bleed, one sky130_fd_pr__res_xhigh_po_0p35 of L 4 um from VREG to VSS. ``power_array.py`` reads every size from ``tahlib/sizing/choice.json`` through ``tahlib/cells/choice.py``, which refuses a choice whose pin pitch differs from the controller's (``flow/ldo_ctrl/pins.tcl``) or whose N and D differ from ``rtl/ldo_ctrl_params.vh``. The schematic is typed out from the same table.

The switches are drawn by the generator of ``switch_array`` in two rows of 29 with a dummy switch at each end of a row, staggered by one gate pitch so that every gate wire passes between switches to the bottom edge. The direct switch takes the last slot, and its moscap slot holds a shorted dummy. The switches sit in one n-well ring tied to VIN and the moscaps in one p-tap ring tied to VSS. The bleed is a straight bar above the moscap ring, VSS at one head and VREG at the other. Magic reports the bar's length as its POLYRES length, so POLYRES is drawn exactly 4 um long, and the VREG head is the one that Magic lists first, so the extracted resistor keeps the schematic's terminal order, because the kit's model is not symmetric in its ends. LVS does not compare resistor bodies, so the row ``array_bleed`` is what holds the length.

The gate pins leave the bottom edge on met3 at the controller's pitch of 0.92 um and in its pin order, CTRL0 to CTRL56 and then DIR_N0, so that the regulator joins them to the controller's ctrl and dir_n pins with straight wires. The pins are listed below.

===============  =====  ==================================================
Pin              Layer  Function
===============  =====  ==================================================
CTRL0-CTRL56     met3   unit switch gates, active low, left to right
DIR_N0           met3   direct switch gate, active low, last on the edge
VIN              met4   strap over the upper row, switch sources and n-well ring
VREG             met4   strap over the upper row, switch drains, moscap gates, bleed
VSS              met1   p-tap ring, moscap source, drain and body, bleed
===============  =====  ==================================================

At the study's 1.3 mA the array's contacts and wiring matter. A first layout with one contact on each side of every 0.42 um switch, VIN fed round the n-well ring and VREG taken from each row's rail at one end, gave 9 to 13% less current than the model on its extracted netlist with wire resistance, because Magic charges about 585 Ohm for each contact onto p+ diffusion. Each switch's source and drain regions therefore hold two contact columns and reach one contact row past the channel above and below it, keeping 0.075 um from the gate (poly.4), which gives six contacts a side at the same W and L. A met1 tie for VIN and a met2 link for VREG join the two rows through every gap between switches, and via stacks with two cuts drop from two met4 straps across the whole cell onto the upper row's source bar and drain rail, between its gate wires. The VIN and VREG pins are on those straps, so the regulator can join them with wide straps of its own. The attempts are listed below, with the extracted current at VIN 1.62 V and VREG 1.16 V (``signoff sim signoff/primitives.toml array`` with parasitics "rc") against the model at N + D = 58.

=====================================================  ================  ================  ================  ================  ==========
Layout                                                 tt (mA)           ss_hot (mA)       ss_cold (mA)      ff_cold (mA)      Height
=====================================================  ================  ================  ================  ================  ==========
one contact a side, fed at the ends                    1.5132 (-11.6%)   1.3503 (-10.3%)   1.2115 (-9.3%)    1.6649 (-12.7%)   14.11 um
two contact columns                                    1.5582 (-8.9%)    1.3860 (-7.9%)    1.2405 (-7.2%)    1.7196 (-9.9%)    14.11 um
one column reaching one row past the channel           1.5757 (-7.9%)    1.3998 (-7.0%)    1.2517 (-6.3%)    1.7409 (-8.7%)    15.25 um
ties and met4 straps, one contact a side               1.5711 (-8.2%)    1.3961 (-7.2%)    1.2485 (-6.6%)    1.7354 (-9.0%)    14.11 um
two columns with ties and straps                       1.6202 (-5.3%)    1.4346 (-4.7%)    1.2797 (-4.2%)    1.7955 (-5.9%)    14.11 um
two columns one row past the channel, ties, straps     1.6650 (-2.7%)    1.4695 (-2.4%)    1.3078 (-2.1%)    1.8508 (-3.0%)    15.25 um
two columns two rows past the channel, ties, straps    1.6767 (-2.0%)    1.4787 (-1.8%)    1.3151 (-1.6%)    1.8653 (-2.2%)    16.65 um
=====================================================  ================  ================  ================  ================  ==========

The sixth layout is the cell. Contacts further from the channel helped little, because the diffusion between them and the channel carries the current, and the straps alone did not reach 5%. In the cell the wiring costs about 0.2% and the contacts the rest. The seventh would give 1% more current for 1.4 um more height.

The cell measures 72.17 um by 15.25 um, and the sign-off run reports ``power_array.area_um2`` as 1100.59. The sizing study estimated 1898 um2 for the array and bleed from the release 1 array.

12.2 Rows
---------

The ``array`` bench (``benches/primitives/array.sp``) ties every gate to one node. With the gates at 0 V, VIN at 1.62 V at every corner and VREG at VREF - 40 mV (1.16 V), it prints ``imax_ma``, the VIN current, which is the array's maximum load current of the sizing study. With VIN, the gates and VREG at 1.2 V no switch leaks into VREG, and it prints ``bleed_ua``, the current of the VREG source. With the gates at VIN = {vdd} and VREG at 1.2 V it prints ``leak_pct``, the VIN current as a share of that bleed. The rows are listed below.

======================  ===========================  =======================================
Row                     Limit                        Corners
======================  ===========================  =======================================
array_imax              at least 1 mA                every corner, VIN 1.62 V
array_leakage           at most 10%                  ff_hot_high (ff, 100 C, VIN 1.98 V)
array_bleed             35.69 to 48.32 uA            every corner
======================  ===========================  =======================================

The array carries least current at ss and -40 C, which the locked corners leave out, so the configuration adds its own corner ss_cold (ss, 1.62 V, -40 C, res and cap high), at which every row runs. The bleed row holds the bleed inside the range that the sizing study's loop model ran with, 35.69 uA at high res and 48.31 uA at low res, because a shorter bar would take more of iq and a longer one would slow the regulator's start-up with no load (power array sizing datasheet, section 12). The leakage row holds the array's off-state current at a tenth of the bleed or less (design review, R13).

12.3 Figures
------------

The figures of ``signoff run signoff/primitives.toml`` at commit ecef41b are listed below, with the bleed and the leakage of the 4 um bleed from the same command at commit 2b964dc, and with the sizing model at N + D = 58 (``tahlib/sizing/model.json``, VREF 1.2 V), because the direct switch has the unit's size and conducts whenever VREG is low. The array is extracted with wire and contact resistance (``[[cell]]`` entry of the configuration). On its schematic the bench gives the model's current to 0.0001%.

===========  ==========  ===========  ==========  ==========  ==========
Corner       imax_ma     Model (mA)   Difference  bleed_ua    leak_pct
===========  ==========  ===========  ==========  ==========  ==========
tt           1.6650      1.7108       -2.7%       40.97       
ss_hot       1.4695      1.5050       -2.4%       35.67       
ss_cold      1.3078      1.3363       -2.1%       35.64       
ff_cold      1.8508      1.9076       -3.0%       48.18       
ff_hot_high  2.0650      2.1353 (1)   -3.3%       35.67       0.0739
===========  ==========  ===========  ==========  ==========  ==========

(1) The model has no ff, 100 C corner, so the figure is the bench on the schematic.

Every corner is inside the 5% of the model, and the least current, 1.308 mA at ss_cold, clears the 1 mA row by 31%. The bleed is the sizing study's ngspice table at each res corner (41.04, 35.69 and 48.31 uA for nominal, high and low res) less 0.06 to 0.27% for its contact heads, which the bleed row allows for with 0.5% at its low end. The array's off-state VIN current at ff, 100 C and 1.98 V is 26 nA, 0.074% of the bleed, so the bleed sinks over 1000 times the leakage against the row's ten.

The new runs cost little. One ``array`` run takes about 1 s and one ``tile`` run under 1 s, ``signoff sim`` of either at all five corners 3 to 6 s, and the whole ``signoff run signoff/primitives.toml`` with 16 cells, 15 rows at five corners and four faults took 57 s of wall time on 8 cores at commit ecef41b (56 s with the array extracted with capacitance only, at 28e2ba2). On a clean clone of commit a3a8a10 with an empty HOME, ``.ci/run`` passed with a CI wall time of 542 s, against 540 s at commit 40682c1. The primitives run is much shorter than the controller's sign-off, which runs beside it.

12.4 Checks and fault
---------------------

``make check-rings`` finds the 58 switches and four dummies inside the n-well ring and the moscaps and dummies inside the p-tap ring. The planted fault ``open_unit_gate`` has a second entry on this cell, ``open_unit_gate_power_array``, whose patch leaves out the via1 under CTRL40's gate, and lvs fails on power_array alone (CTRL40 lacks its pfet gate). ``tests/test_power_array.py`` covers the generator: the choice's unit, N and bleed length move both views, the pins lie left to right at exactly the pitch, a pitch that differs from the controller's fails, and a missing or garbled choice fails.

13 decap_tile
=============

13.1 Design
-----------

The decoupling tile holds the regulator's C in one shielded stack. MiM units of sky130_fd_pr__cap_mim_m3_1 share one met3 bottom plate, and their met4 top plates are joined by 4 um links across the gaps between units. A single met4 plane over the gaps would add 985 um2 of met4 and hold the regulator's met4 density above the kit's upper bound of 60%. Under the plate lies a closed shield, and under the shield lie nfet_01v8 moscaps whose source, drain and body take VSS from the shield through their diffusion contacts. The moscap gates (GATE) are gathered on li1 under the shield and leave it beyond its top edge, where they go up to met2. The tile is the ``mim_tile`` of section 5 with moscaps under its shield, and it keeps that cell's plates apart: the regulator joins BOT and GATE to VREG and TOP to VSS. The bottom plate on VREG sits between two VSS planes, the shield below and the top plate above, and its capacitance to the shield adds to the decoupling.

The sizes come from the sizing study's choice (``tahlib/sizing/choice.json``): 20 x 20 um MiM units, and four 8 x 8 um moscaps for each unit. The moscaps are drawn as few large devices. Under each column of MiM units they become two fingers of L 8 um, and up the tile those fingers are cut into rows of 24 um, with a p-tap row between rows, because every n-diffusion must lie within 15 um of a tap (LU.2). The 6 x 6 tile therefore holds 4 rows of 12 fingers, W 24 um and L 8 um, whose total W (1152 um) and gate area (9216 um2) equal those of the study's 144 moscaps. Each row's gate bar is 1 um of li1 across the row, and two li1 spines 2 um wide join the bars at both ends and rise past the shield. A p-tap ring encloses all the moscaps. Its sides lie under the shield, whose met1 joins the ring's, and its top side lies beyond the gate strap.

The shield is drawn by the same function as that of ``mim_tile``. Its outer 10 um along the left and right edges are met2, each band over the met1 plane by 1 um with three columns of via1, and the rest is met1. A whole met1 shield covers 16200 um2 and held the regulator's met1 at 65.3% of its outline, against the kit's upper density of 60%. The bands move 2291 um2 of it to met2, and the regulator's met1 falls to 57.0% in ``signoff run signoff/ldo.toml --only drc``. The bands lie between the shield's edge and the p-tap ring, which begins 10.68 um inside it, so every moscap and tap contact under the shield lands on the met1 plane, away from the bands. The generator refuses bands that would reach the ring. The bands are kept narrow because met3 over met2 gives about three times the capacitance of met3 over met1 (section 5.3).

The tile's size is a parameter, so the regulator can fill its free area with whole tiles. The parameters are listed below. The first four come from the choice and the rest from the cell.

===========  ========  ==================================================
Parameter    Value     Meaning
===========  ========  ==================================================
mim_w        20.0 um   capm width of one unit (choice)
mim_l        20.0 um   capm length of one unit (choice)
mos_w        8.0 um    width of one moscap of the study (choice)
mos_l        8.0 um    gate length of the moscaps (choice)
mos_per_mim  4         moscaps under each unit, mos_count / mim_count
rows         6         units up the tile
columns      6         units across the tile
mim_space    1.0 um    capm to capm, at least 0.84 um (capm.2a)
margin       1.0 um    shield beyond the bottom plate on every side
shield_met2  10.0 um   met2 band along each side of the shield
===========  ========  ==================================================

The pins are listed below.

======  =====  ==================================================
Pin     Layer  Function
======  =====  ==================================================
TOP     met4   top plates, labelled on the upper right unit
BOT     met3   bottom plate, labelled along its top edge
GATE    met2   moscap gates, on the strap beyond the shield
VSS     met1   shield's met1 plane, p-tap ring and rows, moscap source
               and drain
======  =====  ==================================================

The 6 x 6 tile measures 127.28 um by 128.615 um, and the sign-off run reports ``decap_tile.area_um2`` as 16370. The study took 36 units at a pitch of 21.5 um, 16641 um2. The tile packs the units at 21 um and spends the difference on the shield's edge and the gate strap, so it is 1.6% smaller.

13.2 Capacitance
----------------

The ``tile`` bench (``benches/primitives/tile.sp``, written by ``benches/primitives/tile.py`` from the tile's layout and the choice) drives BOT and GATE together at 1.2 V with 1 MHz and holds TOP and VSS at AC ground. It prints the capacitance ``c_ff``, its density over the tile's bounding box, and the study's density at the same corner, which the deck computes from one MiM unit and four 8 x 8 um moscaps at the study's pitch of 21.5 um. The row ``tile_density`` holds the ratio at 100% or more. A second AC run drives BOT alone, so that the VSS source carries the bottom plate's capacitance to the shield (``cbottom_ff``) and the TOP source the MiM's (``cmim_ff``). The row ``tile_bottom_parasitic`` holds their ratio within 5%. signoff notes that the deck holds five kit devices in no layout, which are the study's reference.

The figures of ``signoff sim signoff/primitives.toml tile`` with the met2 bands of section 13.1 are listed below, and ``signoff run signoff/primitives.toml`` at commit f50ed1b in CI gave the same density and bottom-plate share to the digits of its own table. The same command on the tile with a whole met1 shield gave a c_ff of 103080 fF and a cbottom_pct of 1.93% at tt, and at most 2.18% (ff_cold).

===========  ==========  =============  ==============  ===========  ==========  ============
Corner       c_ff        density        study density   density_pct  cmim_ff     cbottom_pct
===========  ==========  =============  ==============  ===========  ==========  ============
tt           103210      6.305 fF/um2   6.030 fF/um2    104.55       30566       2.37
ss_hot       106280      6.493 fF/um2   6.215 fF/um2    104.47       34236       2.12
ss_cold      107310      6.555 fF/um2   6.276 fF/um2    104.44       34236       2.12
ff_cold      100330      6.129 fF/um2   5.857 fF/um2    104.64       27106       2.68
ff_hot_high  106470      6.504 fF/um2   6.226 fF/um2    104.46       34236       2.12
===========  ==========  =============  ==============  ===========  ==========  ============

The hand calculation at tt uses the kit's densities. The MiM model gives CA (W + dW)(L + dW) with CA = 2.0 fF/um2 and dW = 0.15 um, 812.0 fF a unit and 29.23 pF for 36. The moscap's oxide is 4.148 nm thick (``showmod`` of nfet_01v8 at tt), so Cox = 3.9 e0 / TOXE = 8.325 fF/um2, and 9216 um2 of gate with 0.245 fF/um of overlap on each side of 1152 um of W gives 77.29 pF. With the extracted wiring from BOT and GATE to VSS (0.73 and 0.80 pF) the hand figure is 108.0 pF, or 6.60 fF/um2, 4.7% above the bench. An ngspice AC run of one 24/8 um finger at 1.2 V gives 1481.7 fF, 92% of its Cox W L, because inversion charge and poly depletion sit in series with the oxide. With that figure the sum of parts is 29.23 + 71.12 + 0.73 + 0.80 + 1.34 = 103.22 pF against the bench's 103.21 pF.

The last term is the 1.34 pF of met4 over met3 that Magic counts between the plates under the capm (``miss:magic_met4_over_capm``). It is counted twice, so it raises the density by 1.3%. Without it the tile would give 103.2% of the study's density at tt, still above the row.

The bottom plate measures 125.28 um square, 15695 um2, of which 2255 um2 lie over the two met2 bands and the rest over met1. With a whole met1 shield, the extraction's 34.54 aF/um2 of met3 over met1 gave 542 fF for the plate's area alone, and the extracted 591 fF added its edge. The bands raise the extracted capacitance to 726 fF, about 60 aF more for each um2 of plate over met2, which is 2.48% of the MiM's 29.23 pF by hand against 2.37% on the bench, whose divisor also holds the 1.34 pF counted twice. The extraction is made once at nominal, so ``cbottom_ff`` is the same at every corner while the MiM follows its cap corner, and ff_cold (cap low) gives the largest share, as for ``mim_tile`` (section 5.3).

13.3 Checks
-----------

``make check-rings`` finds the 48 moscap fingers inside the p-tap ring and the 36 MiM units over a closed shield. ``tests/test_decap_tile.py`` covers the generator: the choice's MiM and moscap sizes move both views, the gate area and total W equal the study's, a pin pitch that differs from the controller's fails, a missing or garbled choice fails, moscaps that do not share out over the units fail, and MiM spacings of 0.835 and 0.84 um fail and pass. The same file covers the shield: a 1 x 2 tile with 1.5 um bands passes the ring check and fails it with the via1 of its left band removed, bands of 1.8 um and 1.805 um on that tile (whose ring starts 1.8 um inside the shield) pass and fail, and on the 6 x 6 tile met1 and met2 together cover the shield's outline, at least 1745 um2 of met1 move to met2 and no contact lies under a band. ``tests/test_shield.py`` covers the shared shield function on its own and in ``mim_tile``.
