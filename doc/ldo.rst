=====================
Regulator datasheet
=====================

The regulator ``ldo`` is a clocked digital LDO in the cell-based style of the OpenFASoC generator. It holds VREG at VREF from VIN with a bank of PMOS switches that a thermometer controller turns on or off one a cycle, as a StrongARM comparator decides whether VREG is above or below VREF. The block is laid out whole by ``tahlib/cells/ldo.py`` from the comparator, the power array, the decoupling tile and the placed and routed controller, and its schematic ``netlists/ldo.spice`` is typed out by ``netlists/generate.py``. The sign-off run is ``signoff run signoff/ldo.toml`` (signoff 1.6c), which extracts with Magic, parasitics "c". Every figure below names the run that gave it.

1 Design
========

1.1 Blocks
----------

On each rising edge of CLK the comparator compares VREG, sensed at the power array's VREG strap, with VREF, and holds its decision CMP for the cycle. CMP is high when VREG is above VREF. Half a cycle later, on the falling edge, the controller moves the thermometer word ctrl by one switch: one switch more off when CMP is high, one more on when CMP is low. It holds the word as a count of the switches on and decodes ctrl from it (controller datasheet, section 1). ctrl drives the gates of the 57 unit switches of the power array, active low, and a buffered copy of CMP drives the direct switch (dir_n), which conducts within the cycle whenever VREG is low. RST_N resets the word to all ones, every switch off. The array carries the load current from VIN to VREG. The decoupling tile holds VREG between decisions, and the bleed resistor in the array sinks at least ten times the switches' off-state leakage, so that VREG comes down when the load is removed.

The parts and their sources are listed below.

==========  ===========================================================  =================================
Part        Contents                                                     Source
==========  ===========================================================  =================================
comparator  StrongARM latch with NAND set-reset latch, 425 um2           comparator datasheet
power_array 57 units of pfet_01v8 0.42/0.18 um with moscaps, one direct  primitives datasheet, section 12
            switch, res_xhigh_po_0p35 bleed of L 25 um
decap_tile  36 MiM units of 20 x 20 um over 48 moscap fingers of 24/8 um primitives datasheet, section 13
ldo_ctrl    57-bit thermometer controller on sky130_fd_sc_hd cells,      controller datasheet
            a 6-bit count and its decoder, 1286 transistors in 197 cells
==========  ===========================================================  =================================

1.2 Floorplan
-------------

The tile lies at the bottom of the block and sets its width. Above it, the power array is placed mirrored, so that its gate pins face up, with the comparator to its right. The comparator's VIN row is level with the array's VIN strap, and its VREG input is taken from the end of the array's VREG strap in the 3 um gap between the two. Three met3 tracks above the comparator carry CMP, CLK and RST_N. The controller is placed on top, centred on the tile, with its ctrl, dir_n, cmp, clk and rst_n pins on its bottom edge. ``flow/ldo_ctrl/pins.tcl`` puts the gate pins at the array's pitch of 0.92 um, so each of the 58 gate drives is one straight met2 wire about 16 um long from a controller pin down to the array pin below it.

Each part's outline is set beside its budget below. The outlines are those of the parts' own sign-off runs, and the block's is that of ``signoff run signoff/ldo.toml`` at commit 17e2b47.

=================  ===========  ===================  ==============  ==================================
Part               Budget (um2) Outline (um)         Drawn (um2)     Note
=================  ===========  ===================  ==============  ==================================
decoupling tile    18000        127.28 x 128.615     16370           one 6 x 6 tile
power array        1500         72.17 x 15.25        1101            N = 57, not near 32
controller         4000         119.68 x 60 (die)    7181            N = 57, flow's die at 21% use
comparator         1200         13.67 x 31.12        425
wiring and rings   3300                              2614            the rest of the block's outline
block              30000        127.28 x 217.56      27691           area row, at most 30000
=================  ===========  ===================  ==============  ==================================

The controller is 3181 um2 over its budget, because the study chose N = 57 where the budget assumed about 32, and the flow's die grows by four and a half sites a pin. The die was sized for the shift register that the controller first was, and is kept for the counter, which fills 21% of it, because the pin row with its margins alone needs 98 um of the die's 119.68 um width. The tile and the comparator are smaller than their budgets, so the block stays 2309 um2 inside the area row. The top 5.36 um of the controller's die hold no shapes and lie outside the block's outline.

1.3 Supplies
------------

VIN runs on a met5 rail up the block's left side, from the array's met4 VIN strap to the controller's met5 VDD stripe, which the flow's power grid distributes. A met4 stack in the gap joins the strap to the comparator's VIN row. VSS runs on a met5 rail up the right side, joined to both of the controller's met5 VSS stripes. At its foot a stack from met1 to met5 meets a met1 bar that lies over the tile's top ring and touches the comparator's and the array's p-tap rings, so the tile's shield and all three rings reach the rail in metal. The tile's top plates join the same stack on met4. VREG leaves the array's met4 strap on four met4 drops 2 um wide, which land through via3 on a met3 bar that joins the tile's bottom plate and, through a row of via2, its moscap gate strap.

The tile's top plates reach VSS on met4 rather than through via4 from the rail above them, because Magic's DRC reported MiM contact widths under 0.32 um (via3.1 + 2 * via3.4) at the tile's via3 wherever the rail's via4 column lay over a MiM unit, with the tile flat or as a subcell. The kit's KLayout deck reported nothing there.

1.4 Controller
--------------

The controller is streamed by ``tahlib/flow/stream.py`` from the flow's DEF (``build/flow/results/sky130hd/ldo_ctrl/base/6_final.def``) with the cell layouts of ``$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds``, because the flow's own copy of several cells differs from the kit's. Its placement, routing and vias come from the DEF through the kit's LEF. The die boundary is removed, and so are the pin shapes and labels of each part's top cell, so that the block's labels are the only ones at its level and the density rules divide by the block's outline. The kit cells keep their own labels, as the kit draws them. The schematic takes the controller from the flow's routed Verilog (``6_final.v``) through ``tahlib/flow/netlist.py``, so that every kit cell is matched at transistor level, and it leaves out the fill and tap cells, which hold no devices.

2 Pins
======

The pins are labelled in the top cell and are listed below.

======  =====  =========  ===========================================================
Pin     Layer  Direction  Function
======  =====  =========  ===========================================================
VIN     met5   supply     1.62 to 1.98 V, rail on the left side
VSS     met5   ground     rail on the right side
VREF    met2   input      1.2 V reference, comparator INN, right edge
VREG    met4   output     regulated output, on a met4 drop below the array
CLK     met3   input      loop clock, comparator and controller, right edge
RST_N   met3   input      asynchronous reset, active low, right edge
======  =====  =========  ===========================================================

3 Sign-off
==========

3.1 Layout
----------

The results of ``signoff run signoff/ldo.toml`` at commit 17e2b47 are listed below.

=========  =========  ==============================================================================
Check      Result     Figures
=========  =========  ==============================================================================
drc        open       no violation of the kit's KLayout deck or of Magic's full rules; one density rule missed (section 3.2)
lvs        pass       4168 devices and 6 ports match
pex        pass       5469 fF of wiring capacitance
area       pass       27691 um2, at most 30000
faults     pass       4 of 4 caught (section 3.3)
lock       pass
spec       open       the rows of the regulator's benches have no benches yet, and each is listed in ``signoff/pending``
=========  =========  ==============================================================================

``make check-rings`` finds 198 NMOS and 84 PMOS drawn by tahlib inside closed rings and the 36 MiM units over a closed shield. The met3 bar that joins the tile's bottom plate to VREG leaves the plate and runs to the array without a shield under it, which the check allows because it takes the plate from the capm (R22).

3.2 Density
-----------

The block is a finished tile, so its configuration sets ``density = true``. The kit's density deck holds only upper bounds: the clear area of li1 and met1 to met4 must be at least 40% of the block's outline, and that of met5 at least 24%. Fill can therefore only make a density worse. The densities of ``signoff run signoff/ldo.toml`` at commit 17e2b47, from the density deck's log, are listed below.

=======  ========  ==========  ======
Layer    Density   Upper bound Result
=======  ========  ==========  ======
li1      11.9%     60%         pass
met1     66.1%     60%         fail
met2     3.2%      60%         pass
met3     59.0%     60%         pass
met4     57.4%     60%         pass
met5     3.9%      76%         pass
=======  ========  ==========  ======

The met1 rule cannot be met inside the area row. The tile's shield must cover every MiM unit grown by the met3 enclosure and 1 um more, with no opening, which is 127.28 x 127.28 um (16200 um2). With the controller's 1503 um2 and the 435 um2 of the array and the comparator, met1 covers at least 18138 um2, which is 60% only of a block of 30230 um2 or more, past the area row's 30000 um2. The parts' own met1 (16233 um2 in the tile, 1503 in the controller, 324 in the array and 111 in the comparator) and the block's 148 um2 of bars and stacks add up to 18319 um2, against 18292 um2 merged by KLayout where the parts overlap, and 18292 / 27691 gives the deck's 66.1%. The row ``ldo:drc:ldo/density`` of ``signoff/pending`` holds it with its figure.

The met3 and met4 densities are close to their bound. met3 is almost all the tile's bottom plate (15695 um2). The first layout had one met4 plane over the tile's top plates and gave 61.0% of met4, so the tile's top plates are now joined by links across the gaps, which leaves out 985 um2 of met4 (primitives datasheet, section 13).

3.3 Planted faults
------------------

Each fault is a patch that signoff plants in a copy of the project before it builds the copy again. The four faults of the layout are listed below with what caught each in ``signoff run signoff/ldo.toml`` at commit 17e2b47.

==================  ===============================================================  ===================================================
Fault               Patch                                                            Caught by
==================  ===============================================================  ===================================================
vreg_vin_short      a met4 bridge from the VREG strap to the VIN strap in            lvs: the ports VIN and VREG are shorted
                    ``tahlib/cells/ldo.py``
open_unit_gate      the via1 of the CTRL40 unit's gate left out in ``switch_array``  lvs: 1739 nets in the layout against 1738
cut_mim_spacing     MiM spacing of 0.8 um in ``decap_tile``, under capm.2a           drc: 60 capm.2a violations
deleted_guard_ring  the tile's p-tap ring drawn into a scratch canvas                ``make check-rings RINGS=build/gds/ldo.gds``: ring missing
==================  ===============================================================  ===================================================

The fault half_width_input gets its regulator entry with the ``reg`` bench, and stays in ``signoff/pending`` until then.

4 Costs
=======

4.1 Sign-off
------------

The costs of the layout checks in ``signoff run signoff/ldo.toml`` on this machine (8 cores) are listed below.

=====================================================  ==========
Step                                                   Time
=====================================================  ==========
drc (KLayout deck, Magic, density)                     15 s
lvs (Magic extraction, netgen)                         10 s
pex                                                    10 s
four planted faults, side by side                      23 s
whole run                                              38 s
=====================================================  ==========

The times above are those of a run at commit 17e2b47 with the machine otherwise idle. In CI the four configurations run side by side, and there the regulator's drc took 52 s, lvs 33 s, pex 34 s and the faults 52 s. ``.ci/run`` passed on a clean clone of commit 17e2b47, with ``../shared`` beside it and an empty HOME, in 622 s of CI wall time (785 tests, SIGNOFF PASS for primitives, comparator and ldo_ctrl, SIGNOFF OPEN for ldo with only its listed items open). Three regulator bench runs and two loop model runs shared the machine during that run, so the time is longer than that of an idle machine.

4.2 One regulator cycle
-----------------------

The first ``reg`` deck (``benches/ldo/reg.sp``) runs the extracted regulator from reset at 0.5 mA for 20 cycles of 10 MHz, with the compliant load, a maximum step of a hundredth of the period and the clock edges as breakpoints. It prints the mean VREG over cycles 12 to 20, which at 20 cycles still falls within the start-up ramp, so the deck serves only to measure the cost. The configuration ``signoff/cost/ldo_cost.toml`` holds it outside CI, and ``signoff sim signoff/cost/ldo_cost.toml reg --corner tt`` runs it. The extracted netlist holds 4184 devices and 14864 capacitors. The costs are listed below.

===========================  ===========  ===============  ===========  ==============  ===================
Solver                       Wall (s)     Transient (s)    Timepoints   Newton steps    Transient s a cycle
===========================  ===========  ===============  ===========  ==============  ===================
KLU                          314          279.9            2825         10903           14.0
SPARSE 1.3 (the default)     1141         1063.2           2823         10835           53.2
===========================  ===========  ===============  ===========  ==============  ===================

The timepoints are set by the maximum step, 100 a cycle and a few more at the clock edges, so the cost a cycle is that of one matrix solution times about 140. The budget of 3.5 s a cycle was set from a probe of 32 registers without parasitics. The controller here holds 59 registers and 3863 transistors, and the extraction adds its wiring, so one cycle costs four times the budget even with KLU. The row ``miss:ldo_cycle_cost`` of ``signoff/pending`` holds the figure. Each run used one core, the KLU run while two other ngspice runs used two more cores and the SPARSE run with the machine otherwise idle. The SPARSE run is that of a copy of ``signoff/cost/ldo_cost.toml`` without its ``[spice]`` table, which is not kept. The schematic alone, without wiring, took 16.2 s a cycle with SPARSE 1.3 in an earlier run made while other runs shared the machine.

The two solvers gave mean VREGs of 806.0 mV (KLU) and 827.0 mV (SPARSE) on the same extracted netlist. At 20 cycles the window lies on the start-up ramp, where VREG rises by 150 to 190 mV a cycle, so 21 mV is a shift of about an eighth of a cycle in when the ramp passes through it. The benches of the specification must show that their figures do not depend on the solver before KLU is used for them.
