=====================
Regulator datasheet
=====================

The regulator ``ldo`` is a clocked digital LDO in the cell-based style of the OpenFASoC generator. It holds VREG at VREF from VIN with a bank of PMOS switches that a thermometer controller turns on or off one a cycle, as a StrongARM comparator decides whether VREG is above or below VREF. The block is laid out whole by ``tahlib/cells/ldo.py`` from the comparator, the power array, the decoupling tile and the placed and routed controller, and its schematic ``netlists/ldo.spice`` is typed out by ``netlists/generate.py``. The sign-off run is ``signoff run signoff/ldo.toml`` (signoff 1.6c), which extracts with Magic, parasitics "c". Every figure below names the run that gave it.

1 Design
========

1.1 Blocks
----------

On each rising edge of CLK the comparator compares VREG, sensed at the power array's VREG strap, with VREF, and holds its decision CMP for the cycle. CMP is high when VREG is above VREF. Half a cycle later, on the falling edge, the controller moves the thermometer word ctrl by one switch: one switch more off when CMP is high, one more on when CMP is low. It holds the word as a count of the switches on and decodes ctrl from it (controller datasheet, section 1). ctrl drives the gates of the 57 unit switches of the power array, active low, and a buffered copy of CMP drives the direct switch (dir_n), which conducts within the cycle whenever VREG is low. RST_N resets the word to all ones, which turns every unit off. The direct switch follows CMP in reset too, so while CLK runs it still lifts VREG whenever VREG is below VREF, and RST_N does not turn the regulator off. The array carries the load current from VIN to VREG. The decoupling tile holds VREG between decisions. The bleed resistor in the array sinks about 41 uA at 1.2 V and tt, far more than the switches' off-state leakage, so that with no load VREG comes down from the start-up overshoot within the start-up row's 64 cycles and the no-load limit cycle stays within 40 mV of VREF (section 4.2).

The parts and their sources are listed below.

===========  ============================================================  ================================
Part         Contents                                                      Source
===========  ============================================================  ================================
comparator   StrongARM latch with NAND set-reset latch, 425 um2            comparator datasheet
power_array  57 units of pfet_01v8 0.42/0.18 um with moscaps, one direct   primitives datasheet, section 12
             switch, res_xhigh_po_0p35 bleed of L 4 um 
decap_tile   36 MiM units of 20 x 20 um over 48 moscap fingers of 24/8 um  primitives datasheet, section 13
ldo_ctrl     57-bit thermometer controller on sky130_fd_sc_hd cells,       controller datasheet
             a 6-bit count and its decoder, 1286 transistors in 197 cells
===========  ============================================================  ================================

1.2 Floorplan
-------------

The tile lies at the bottom of the block and sets its width. Above it, the power array is placed mirrored, so that its gate pins face up, with the comparator to its right. The comparator's VIN row is level with the array's VIN strap, and its VREG input is taken from the end of the array's VREG strap in the 3 um gap between the two. Three met3 tracks above the comparator carry CMP, CLK and RST_N. The controller is placed on top, centred on the tile, with its ctrl, dir_n, cmp, clk and rst_n pins on its bottom edge. ``flow/ldo_ctrl/pins.tcl`` puts the gate pins at the array's pitch of 0.92 um, so each of the 58 gate drives is one straight met2 wire about 16 um long from a controller pin down to the array pin below it.

Each part's outline is set beside its budget below. The outlines are those of the parts' own sign-off runs, and the block's is that of ``signoff run signoff/ldo.toml`` at commit 41bad1f.

=================  ============  ===================  ==============  ==================================
Part               Budget (um2)  Outline (um)         Drawn (um2)     Note
=================  ============  ===================  ==============  ==================================
decoupling tile    18000         127.28 x 128.615     16370           one 6 x 6 tile
power array        1500          72.17 x 15.25        1101            N = 57, not near 32
controller         4000          119.68 x 60 (die)    7181            N = 57, flow's die at 21% use
comparator         1200          13.67 x 31.12        425
wiring and rings   3300                               2614            the rest of the block's outline
block              30000         127.28 x 217.56      27691           area row, at most 30000
=================  ============  ===================  ==============  ==================================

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

2.1 Abstract
------------

The abstract ``views/ldo.lef`` is written from the built layout by ``python -m tahlib.views.lef build/gds/ldo.gds views/ldo.lef`` (``make views-update``). ``make build`` writes a fresh copy to ``build/views/ldo.lef``, and the sign-off's ``rebuilt`` check requires the committed file to equal it, while its ``lef`` check judges the abstract against the layout. The macro is a CLASS BLOCK of 127.28 x 217.56 um, the layout's prBoundary. Each pin's port is the pin shape under its label in the top cell, on the layer of the table above. VIN and VSS have USE POWER and GROUND, CLK has USE CLOCK, and VREF and VREG have USE ANALOG. All other metal on li1 and met1 to met5 is obstruction, with gaps under 2 um filled, in 882 rectangles. CLK, RST_N and VREF are reached at the 1 um stubs of their tracks on the right edge.

2.2 Behavioural model
---------------------

``views/ldo.v`` is an event-level model of the regulator for a digital designer's simulation, with the block's own ports. VIN, VSS, VREF and VREG are real ports in volts, and CLK and RST_N are logic. It runs the controller's RTL (``rtl/ldo_ctrl.v``) behind an ideal comparator that decides on the rising edge of CLK, high when VREG is above VREF plus the parameter OFFSET. VREG is one node, integrated in Heun steps of at most 5 ns from the units on, the direct switch, the bleed of 29.2 kOhm, a compliant load (ILOAD and VKNEE, and ``iload`` at run time) and the capacitance on VREG. The unit current and the capacitance are tables from the sizing study at tt, 27 C and VIN 1.8 V, with the unit's table in 25 mV steps, because coarser steps changed the limit cycle. The model holds no corner but tt, no comparator delay or noise, no supply current and no wiring.

``tests/test_ldo_model.py`` runs the model in Icarus in the ``reg`` bench's case (tt, 10 MHz, 0.5 mA, from reset) with OFFSET at 2.35 mV, the extracted comparator's trip point at tt (comparator datasheet), against the extracted run's 96 decisions and cycle means in ``tests/fixtures/ldo_model/reg_tt_100.txt``. That run is a copy of the ``reg`` deck at tt with the comparator's output saved, on the extracted netlist of the layout with the 4 um bleed. The comparison is listed below.

=====================================  ============  ============
Figure                                 Model         Extracted
=====================================  ============  ============
settle_cycles                          22            22
decisions alike, cycles 1 to 96        96 of 96
high decisions, cycles 65 to 96        0.500         0.500
error_mv, cycles 64 to 96              -9.56         -9.61
ripple_mv, cycles 64 to 96             60.1          58.8
=====================================  ============  ============

Every one of the 96 decisions matches, and a test requires that. The other test requires the settle cycles within 2, every decision alike to the extracted settle cycle, each cycle mean to then within 30 mV, the share of high decisions in the window within 2 of 32, the error within 10 mV and the ripple within 30%. Three planted copies of the model fail it: the comparator's sense inverted (never settles), the unit current doubled (start-up decisions differ from cycle 12, ripple 110 mV) and halved (settles in 33 cycles). The model makes all 96 decisions of the extracted run with OFFSET anywhere from -5 to +3.5 mV, in steps of 0.25 mV.

3 Sign-off
==========

3.1 Results
-----------

The results of ``signoff run signoff/ldo.toml`` in the run of ``.ci/run`` on a clean clone of commit 8722979 on this machine are listed below.

=========  =========  ==============================================================================
Check      Result     Figures
=========  =========  ==============================================================================
drc        pass       no violation of the kit's KLayout deck or of Magic's full rules, and no density rule missed (section 3.2)
lvs        pass       1589 devices and 6 ports match
pex        pass       4616 fF of wiring capacitance
lef        pass       6 pins, every piece of metal under a pin or an obstruction, 127.28 by 217.56 um (section 2.1)
rebuilt    pass       ``views/ldo.lef`` equals the abstract that the build wrote
spec       open       every binding row at every corner but iq_hot, 60.30 uA at ff and 100 C (sections 4.2 and 4.7); three stretch rows missed and two met
faults     pass       5 of 5 caught (section 3.3)
lock       pass
=========  =========  ==============================================================================

The verdict is SIGNOFF OPEN, with ``ldo:spec:iq_hot`` listed in ``signoff/pending``. The run at commit be0031e, before the row iq_hot, ended in SIGNOFF PASS with the same layout. ``make check-rings`` at commit 1ceb209 found 198 NMOS and 84 PMOS drawn by tahlib inside closed rings and the 36 MiM units over a closed shield of met1 and met2. The met3 bar that joins the tile's bottom plate to VREG leaves the plate and runs to the array without a shield under it, which the check allows because it takes the plate from the capm (R22).

3.2 Density
-----------

The block is a finished tile, so its configuration sets ``density = true``. The kit's density deck holds only upper bounds: the clear area of li1 and met1 to met4 must be at least 40% of the block's outline, and that of met5 at least 24%. Fill can therefore only make a density worse, and every layer is kept at least one point under its bound. The area of each layer by part, from the built layout, is listed below. ``python -m tahlib.layers build/gds/ldo.gds`` printed it at commit be0031e; a part's column is the merged area of its own cell, routing is what the block's top cell draws, and the block's column merges them all, so overlaps count once.

=======  ==========  ===========  ==========  ==========  =======  ========  ========  ===========
Layer    Tile        Array        Comparator  Controller  Routing  Block     Density   Upper bound
=======  ==========  ===========  ==========  ==========  =======  ========  ========  ===========
li1      1171.6      222.3        78.8        895.2       0.0      2367.8    8.55%     60%
met1     13941.6     323.9        111.1       1296.3      147.7    15792.6   57.03%    60%
met2     2579.1      133.3        65.6        299.7       174.6    3247.4    11.73%    60%
met3     15695.1     99.8         28.3        99.9        426.8    16334.3   58.99%    60%
met4     14640.0     389.0        9.6         608.7       263.1    15889.9   57.38%    60%
met5     0.0         0.0          0.0         529.9       555.3    1084.7    3.92%     76%
=======  ==========  ===========  ==========  ==========  =======  ========  ========  ===========

Areas are in um2 and densities are of the 27691 um2 outline. The same densities, to the second decimal, are those of the density deck's log in ``signoff run signoff/ldo.toml`` at commit be0031e, which passes every density rule.

The tile's shield must cover every MiM unit grown by the met3 enclosure and 1 um more, with no opening, which is 127.28 x 127.28 um (16200 um2). Drawn on met1 alone it held the block's met1 at 65.3% at commit 41bad1f, and at the area row's 30000 um2 it would still be 60.3%, so a larger outline could not serve alone. The shield is now drawn on met1 and met2 (primitives datasheet, section 13): the outer 10 um along its left and right edges are met2, over the met1 plane by 1 um with three columns of via1, which moves 2291 um2 of it to met2 and takes the block's met1 to 57.03%. The bands are kept narrow because met3 over met2 gives about three times the capacitance of met3 over met1, and the tile's bottom-plate share ``spec:tile_bottom_parasitic`` rises from 2.18% to 2.68% at its worst corner, ff_cold, against 5%. The ring and shield check counts a met2 piece only when via1 joins it to the met1 shield (section 3.1).

met3 and met4 are close to their bounds, at 1.01 and 2.62 points under them. met3 is almost all the tile's bottom plate (15695 um2). The first layout had one met4 plane over the tile's top plates and gave 61.0% of met4, so the tile's top plates are joined by links across the gaps, which leaves out 985 um2 of met4 (primitives datasheet, section 13). The block's outline is not enlarged, because it is the bounding box of its parts, and a larger outline within the area row would add margin only by adding empty area.

3.3 Planted faults
------------------

Each fault is a patch that signoff plants in a copy of the project before it builds the copy again. The faults of the regulator are listed below with what caught each in ``signoff run signoff/ldo.toml`` at commit be0031e.

==================  ===============================================================  ===================================================
Fault               Patch                                                            Caught by
==================  ===============================================================  ===================================================
vreg_vin_short      a met4 bridge from the VREG strap to the VIN strap in            lvs: the ports VIN and VREG are shorted
                    ``tahlib/cells/ldo.py``
open_unit_gate      the via1 of the CTRL40 unit's gate left out in ``switch_array``  lvs: 627 nets in the layout against 626
cut_mim_spacing     MiM spacing of 0.8 um in ``decap_tile``, under capm.2a           drc: 60 capm.2a violations
deleted_guard_ring  the tile's p-tap ring drawn into a scratch canvas                ``make check-rings RINGS=build/gds/ldo.gds``: ring missing
half_width_input    one side of the comparator's input pair at half width            ``spec:error_tt``: 83.77 mV against at most 40 mV
==================  ===============================================================  ===================================================

The fault half_width_input halves one side of the comparator's input pair, which gives the comparator an offset of 86 to 113 mV over the corners (comparator datasheet). signoff runs a fault's row at each of the row's corners one after another, after the clean benches, and the locked row ``error`` runs at four corners, which took 47 minutes at commit 41bad1f. The fault therefore targets the own binding row ``error_tt``, which holds the error row's limits of -40 to 40 mV at tt alone, while the locked row still runs at every corner. At tt both rows give -9.61 mV on the clean design. The planted copy gave ``error_tt: 83.7746 mV (at least -40, at most 40) at tt``, the figure that ``.ci/run`` prints for each fault. Its build, ``make netlists gds``, takes seconds, because neither target remakes the controller's place and route, and the whole fault check took 1109 s with the copy's extraction and one ``reg`` run, beside other runs. In the two-core CI run at commit f50ed1b, with the 25 um bleed, the planted copy gave 81.01 mV and the fault check took 832 s. The comparator's own entry of the same fault is caught by ``spec:offset_band``.

4 Specification
===============

4.1 Benches
-----------

Three decks in ``benches/ldo/`` run the extracted regulator (signoff's ``pex`` netlist, with the controller's 1286 transistors and the wiring capacitance) from reset at the corner's {vdd}, {vref} and {fclk_mhz}. VIN, VREF and the clock are ideal sources outside the block. CLK first rises half a period after time zero with 1 ns edges, and RST_N is released 1.75 periods in, between the second rising edge and the falling edge that the controller uses. VREG starts at 0 V (``.ic``), as at power-up with every switch off: left free, the operating point put the capless VREG at -292 V at ss_cold with the 1 mA load and 0.1 to 0.3 V below VIN with no load. The load is the compliant sink I = IL min(1, max(V(VREG), 0) / 0.2 V), and VREG carries no capacitance but the block's own.

=======  ==============================================  ===========================================================
Bench    Schedule after the release (cycles)             Prints
=======  ==============================================  ===========================================================
reg      0.5 mA to 96                                    ``settle_cycles``; ``error_mv`` and ``ripple_mv`` over 64 to 96
load     1 mA to 64, 0.1 mA to 88, 1 mA to 104           ``droop_1ma_mv`` over 48 to 64; ``undershoot_mv`` over 88 to 104
idle     no load to 192                                  ``settle_cycles``; ``error_mv`` over 64 to 96; ``iq_ua`` over whole periods
=======  ==============================================  ===========================================================

Each deck writes VREG, VREF, the VIN current and RST_N, and ``benches/ldo/post.py`` prints the figures with the functions of the sizing study's loop model (``tahlib/sizing/figures.py``), so that both are measured alike, except iq, which the model takes over cycles 64 to 96. Cycles are counted from RST_N's crossing of half its level. A cycle's mean is taken over one whole period, and ``settle_cycles`` is the first cycle after which the 8-cycle running mean stays within 40 mV of VREF to the end; a run that never settles prints one more than its cycles. ``iq_ua`` is the mean VIN current over the whole periods of the no-load limit cycle that follow start-up and end at cycle 192, because a pulse cycle draws about four times the current of the cycles between pulses, and a window that cuts a period reads up to about 3 uA off. The period is the shortest with which the cycle means of VREG and of the VIN current repeat within 1 mV and 1 uA. It reaches about 40 cycles at some crossings, so ``idle`` runs 192 cycles to hold two periods after start-up, and ``iq_period_cycles`` and ``iq_window_cycles`` give it and the cycles averaged. The script fails the run where VREG never settles with no load or no period repeats twice after start-up, when VREG falls below -0.3 V, when the waveform ends before the bench's cycles, and on a missing, short or garbled waveform file (``tests/test_ldo_post.py``).

The transient's maximum step is a hundredth of the clock period (section 5.6), and the clock source's edges are breakpoints. The simulator options are KLU and trtol = 1 (section 5.5).

4.2 Figures
-----------

The figures of ``signoff run signoff/ldo.toml`` at commit be0031e are listed below with each row's worst value and its margin. The rows of ``idle`` (iq, iq_hot, startup_no_load and the idle errors) are those of the sign-off run that ``.ci/run`` made on a clean clone of commit 8722979, where the bench runs 192 cycles and takes iq over whole periods. Every binding row but iq_hot is met at every corner.

=====================  =================  =============  =======  =======  =======  =======  ===================  =========
Row                    Limit              Point          tt       ss_hot   ss_cold  ff_cold  Worst                Margin
=====================  =================  =============  =======  =======  =======  =======  ===================  =========
imax (droop)           at most 40 mV      VIN 1.62 V     -7.45    -5.99    1.96     -3.97    1.96 mV, ss_cold     38.0 mV
error                  -40 to 40 mV                      -9.61    -0.06    1.93     9.33     -9.61 mV, tt         30.4 mV
error_tt               -40 to 40 mV                      -9.61                               -9.61 mV, tt         30.4 mV
error_mismatch         -40 to 40 mV       VIN 1.62 V     2.46                                4.66 mV, sample 3    35.3 mV
                                          sample 1 to 3  -1.80
                                                         4.66
iq                     at most 60 uA                     50.02    45.20    43.92    58.73    58.73 uA, ff_cold    1.27 uA
iq_hot                 at most 60 uA      ff, 100 C                                 60.30    60.30 uA             missed
startup                at most 64 cycles                 22       29       33       22       33, ss_cold          31 cycles
startup_no_load        at most 64 cycles  no load        25       27       27       20       27, ss_hot           37 cycles
idle_error             -40 to 150 mV                     20.16    8.28     7.21     5.87     5.87 mV, ff_cold     45.9 mV
area                   at most 30000 um2                                                     27691 um2            2309 um2
ripple (s)             at most 60 mV                     58.79    12.69    27.36    117.47   117.47 mV, ff_cold   missed
ripple_slow_clock (s)  at most 60 mV      1 MHz          161.86                              183.08 mV, 100 kHz   missed
                                          100 kHz        183.08
undershoot (s)         at most 300 mV     VIN 1.62 V     1059.56  991.32   1031.50  1091.09  1091.09 mV, ff_cold  missed
error_1v5 (s)          -40 to 40 mV       VIN 1.5 V               3.32                       3.32 mV, ss_hot      36.7 mV
idle_error_tight (s)   -40 to 40 mV                      20.16    8.28     7.21     5.87     20.16 mV, tt         19.8 mV
=====================  =================  =============  =======  =======  =======  =======  ===================  =========

iq misses the row iq_hot at ff, 100 C and VIN 1.98 V with res and cap low by 0.30 uA, where the low-res bleed alone draws about 48 uA of the 60.30 uA. The row is listed as ``ldo:spec:iq_hot``, and section 4.7 gives the attempts to meet it. Start-up with no load is at most 27 cycles against 64. The bleed of 4 um is what lets the regulator start with no load (section 4.3 and the power array sizing datasheet, section 12), and it also moves the error at 0.5 mA, which it loads with about 41 uA more.

(s) marks a stretch row. The error rows are in mV, iq in uA and startup in cycles. Each corner runs at its own VIN (tt 1.8 V, ss_hot and ss_cold 1.62 V, ff_cold 1.98 V) unless the point names another, and every row runs at VREF 1.2 V and 10 MHz unless it names another clock. The mismatch samples are signoff's fixed-seed samples 1 to 3 at tt.

The table that ``make tables`` writes from the CI run at commit 8722979 gives every value with the point it was run at. Every figure in it but those of ``idle`` equals that of the run at commit be0031e, whose design files are the same.

.. include:: tables/ldo_figures.rst

In the ``load`` bench at ss_cold and VIN 1.62 V, where the array carries least, the running mean reached VREF only at about cycle 48 of the 1 mA start at commit 41bad1f: the cycle means of cycles 45 to 48 are 86, 48, 21 and 1 mV below VREF, so the droop window opens just as the loop settles. When the load falls to 0.1 mA at cycle 64, VREG rises to about 380 mV above VREF, within 40 mV of VIN at 1.62 V, and stays there until the load returns at cycle 88, because the controller takes off one unit a cycle and the 24 cycles at 0.1 mA remove fewer units than 0.9 mA had added. No row limits that overshoot. The droop at ff_cold moved from -2.30 mV at commit 41bad1f to -7.40 mV with the two-layer shield, and the same run at half the step gives -4.81 mV (section 5.6).

4.3 Stretch rows not met
------------------------

Three stretch rows miss, each listed in ``signoff/pending`` with its figure.

- ripple (``miss:ldo_ripple``): at VIN 1.62 V the limit cycle at 0.5 mA moves VREG by 12.7 mV at ss_hot and 27.4 mV at ss_cold, and at tt, at VIN 1.8 V, by 58.8 mV, inside the row. At ff_cold, at VIN 1.98 V, a unit carries most and the limit cycle spans several units and cycles, and VREG swings 117.5 mV peak to peak. The limit cycle there has two modes. The 4 um bleed lands in this one, with half the maximum step as well, and every other bleed tried lands in one of 194 to 199 mV (section 4.7). Smaller units with a larger N, a larger C or a faster clock would each lower a unit's step a cycle.
- ripple_slow_clock (``miss:ldo_ripple_slow_clock``): at 1 MHz and 100 kHz a unit or the direct switch acts for a whole cycle of 1 or 10 us against the same 100 pF, so VREG moves by 161.9 and 183.1 mV a cycle at tt. Regulation is specified at 10 MHz, and these figures are characterisation.
- undershoot (``miss:ldo_undershoot``): after 24 cycles at 0.1 mA the count has fallen by 24 units, and the step back to 1 mA finds too few units on. The block's own capacitance of about 100 pF loses 0.9 mA for 100 ns, about 0.9 V, in the first cycle, and the controller adds one unit a cycle, so VREG falls to 0.11 to 0.21 V, near the compliant load's knee, before the array catches up. Finding R11 of the design review table expects the row to stay unmet at about 100 pF. A larger step on a large error, such as a coarse and a fine array, would be the lever, and it changes the topology.

The own stretch row idle_error_tight (within 40 mV with no load) is met at every corner, at most 20.2 mV at tt, because the bleed of about 41 uA brings VREG down within a few cycles of each pulse of the direct switch and a unit.

4.4 Slower clocks
-----------------

Regulation is specified at 10 MHz. At 1 MHz and 100 kHz a unit or the direct switch acts for a whole cycle of 1 or 10 us against the same capacitance, so the figures there are characterisation. Those at tt of the regulator with its earlier bleed of 25 um are listed below: ``reg`` from ``signoff run signoff/ldo.toml`` at commit 41bad1f (the ripple_slow_clock row's runs), ``load`` (VIN 1.62 V) and ``idle`` from ``signoff sim`` at the same commit (section 6.2).

==============  ==========  ==========  ==========
Figure          10 MHz      1 MHz       100 kHz
==============  ==========  ==========  ==========
settle_cycles   26          never       never
error_mv        -1.42       -83.24      -89.59
ripple_mv       74.69       190.87      238.01
droop_1ma_mv    4.77        5.02        5.06
undershoot_mv   1073.94     1100.61     1100.61
idle error_mv   35.57       171.86      204.03
iq_ua           14.44       8.16        7.90
==============  ==========  ==========  ==========

At 0.5 mA the loop's mean sits 83 to 90 mV under VREF at the slower clocks, outside the band of 40 mV, so ``settle_cycles`` prints one more than the run's 96 cycles. With no load the one-sided limit cycle lifts VREG 172 and 204 mV above VREF, past the +150 mV that the own idle_error row allows at 10 MHz. iq falls with the clock, because the controller's and the comparator's shares scale with it. With the 4 um bleed, ``signoff run signoff/ldo.toml`` at commit be0031e gives ``reg`` at tt a ripple of 161.9 mV at 1 MHz and 183.1 mV at 100 kHz (section 4.2), and the other figures of the table were not run again.

4.5 Crossings
-------------

``make crossings`` runs the regulator's shortest bench, ``idle``, at the five crossings of the specification's ranges through ``signoff/crossings/ldo_crossings.toml``, whose rows repeat the limits of iq, startup_no_load and idle_error at each crossing's own VIN.

``signoff run signoff/crossings/ldo_crossings.toml`` at commit 6d8c2ae, with ``idle`` of 192 cycles and iq over whole periods, ends in SIGNOFF FAIL. At slow_passives (ss at 1.62 V and 27 C with res and cap low) the no-load limit cycle alternates between two patterns, and its cycle means repeat with no period of up to 84 cycles (the nearest, 62 cycles, within 11.6 mV), so ``post.py`` finds no whole period and fails the run, and none of the crossing's three rows is judged there. It is listed as ``crossing:ldo:slow_passives``. Over cycles 24 to 192 the VIN current there averages 56.73 uA, and from the same waveform VREG settles in 24 cycles with an idle error of -6.26 mV. The other four crossings meet every row, and their figures are listed below.

=============  ===============  =============  =============  ==============
Crossing       startup_no_load  iq (uA)        Period         idle_error (mV)
=============  ===============  =============  =============  ==============
slow_cold      25               49.32          18             2.26
fast_hot_low   22               49.74          5              0.15
fast_hot_high  22               52.85          10             18.29
fast_passives  22               45.99          26             23.30
=============  ===============  =============  =============  ==============

The table below is that of the run at commit 1ceb209, whose ``idle`` ran 96 cycles and took iq over cycles 64 to 96. Every row held at every crossing then, and that run ended in SIGNOFF PASS.

.. include:: tables/ldo_crossings_figures.rst

With no load VREG settled in 22 to 25 cycles. iq was highest at slow_passives (57.12 uA), where the low-res bleed draws most. The idle error is largest at fast_passives (23.3 mV, ff at 1.98 V and 27 C with res and cap high), where a unit's step is large and the high-res bleed brings VREG down most slowly.

The crossings pair each process with one resistor corner. ``idle`` was also run on the same extracted netlist at ss and at ff, each at 100 C and VIN 1.98 V with res and cap low, through a configuration that is not kept (``signoff sim`` with two such corners, at commit 1ceb209). It settled in 23 and 21 cycles with idle errors of 25.6 and 7.5 mV, and iq over cycles 64 to 96 was 57.76 and 59.84 uA. Over whole periods of the limit cycle the fast point draws 60.30 uA, so iq misses the row there (section 4.2): with res low the bleed alone draws about 48 uA, and the controller draws most at 100 C and 1.98 V. The sizing study's grid, whose misses are listed as ``miss:ldo_sizing_grid_bleed``, puts iq past the row at other points of this kind (power array sizing datasheet, section 12).

4.6 Characterisation
--------------------

``make characterise`` runs each bench at every corner and at both ends of VIN, 1.62 and 1.98 V, with VREF at 1.2 V and clocks of 10 MHz, 1 MHz and 100 kHz, one ``signoff sim signoff/ldo.toml BENCH --corner tt,ss_hot,ss_cold,ff_cold --at fclk_mhz=F --at vref=1.2 --at vdd=1.62,1.98 --samples 0`` for each bench and clock. It then runs ``reg`` at 10 MHz and VIN 1.62 V over 40 fixed-seed mismatch samples at each corner (``make characterise-mc``). ``doc/characterise.py`` writes one table for each bench and clock from the run's values.csv, with the command and the commit in its first line, and fails where a corner, a VIN end, a figure or a sample is missing or a value cannot be read. Its mismatch table names the sample with the least margin at each corner. ``make characterise CLOCKS=10.0`` runs one clock alone.

The 24 runs at 10 MHz were made with ``make characterise CLOCKS=10.0 CORES=8``, started at commit 1ceb209 with only documents changed in the tree, and took 87 minutes of wall time beside the sign-off and crossing runs and, at the end, CI. Their tables were written at commit 8f108e8, which changed no design file. Where a point is that of a sign-off row, the figures equal those of section 4.2. The figures of ``reg`` at 10 MHz are listed below.

.. include:: tables/ldo_characterise_reg_10mhz.rst

The figures of ``load`` at 10 MHz are listed below.

.. include:: tables/ldo_characterise_load_10mhz.rst

The figures of ``idle`` at 10 MHz are listed below. They are those of its command run again at commit 72e42f5, where ``idle`` runs 192 cycles and takes iq over whole periods. The row iq_hot adds a run at 100 C to every corner and VIN end of that command, and those eight runs were stopped unfinished, so the table holds the nominal points only.

.. include:: tables/ldo_characterise_idle_10mhz.rst

Every binding row's limit holds at both VIN ends. With no load VREG settles in 20 to 27 cycles at every corner and VIN end, with idle errors of -2.2 to 8.3 mV, and iq is 43.9 to 58.7 uA, the most at ff_cold and 1.98 V, where the low-res bleed draws most. At VIN 1.98 V each unit carries more current, so the ripple at 0.5 mA rises to 69 to 142 mV, the error at 0.5 mA reaches 18.56 mV (tt) and the droop at 1 mA 13.10 mV (ff_cold).

The 24 runs at 1 MHz were made on the regulator with its earlier bleed of 25 um and have not been run again with the 4 um bleed. They took 59 minutes on six cores, started at commit cd62dc2 with this datasheet's edits uncommitted, and their tables were written at commit 1ab4ffe, which changed no design file. Regulation is specified at 10 MHz, and ``signoff sim`` exits 1 at 1 MHz because figures there pass the 10 MHz rows' limits. The figures of ``reg`` at 1 MHz are listed below.

.. include:: tables/ldo_characterise_reg_1mhz.rst

The figures of ``load`` at 1 MHz are listed below.

.. include:: tables/ldo_characterise_load_1mhz.rst

The figures of ``idle`` at 1 MHz are listed below.

.. include:: tables/ldo_characterise_idle_1mhz.rst

At 1 MHz a unit or the direct switch acts for a whole microsecond, and at VIN 1.98 V each unit carries more, so ``reg`` never settles at tt, ss_cold and ff_cold at 1.98 V, with errors of -55 to -155 mV and ripples of 250 to 390 mV, while at 1.62 V it settles in 23 to 29 cycles. The idle error is 80 to 290 mV and the droop at 1 mA 4.7 to 66 mV. The 100 kHz part and the 40-sample Monte Carlo have not been run, and ``run:ldo_monte_carlo`` stays in ``signoff/pending``.

4.7 Quiescent current at 100 C
------------------------------

With no load nothing but the bleed discharges VREG, so on average the array supplies the bleed's current, and iq is the bleed at the limit cycle's mean VREG plus the controller, the comparator, the switches' gate charge and their leakage. At ff, 100 C and VIN 1.98 V with res and cap low, the point of the row iq_hot, the 4 um bar draws about 48.6 uA at the mean VREG of 1.2075 V and the rest about 11.7 uA (8.3 uA of it the controller and 2.7 uA the comparator, from ``tahlib/sizing/supply.json``), so iq is 60.30 uA. The bleed is the lever, through its length and its resistor type. The controller and the comparator draw what the structure that the specification names needs, and a bleed switched by the comparator would, in the no-load limit cycle, draw the same mean current as a fixed bleed of its strength. A change that worsens a listed miss by more than a tenth is left out, which holds the ripple at ff_cold to 129.2 mV.

Each attempt changed the bleed alone in a copy of the tree at commit a9ee23e or 8722979, with the drawing of a res_high_po bar added where an attempt needs it, and ``signoff sim signoff/ldo.toml`` ran the extracted regulator: ``reg`` at ff_cold in every attempt, at tt in attempt 2 and at 4.1 to 4.2 um, and ``idle`` at the point of iq_hot in attempts 1 and 2. The attempts are listed below.

=======  =================================================  ============  ====================  ===========
Attempt  Bleed                                              iq_hot (uA)   ff_cold ripple (mV)   Result
=======  =================================================  ============  ====================  ===========
1        res_xhigh_po_0p35, L 4.3 um                        57.53         196.40                left out
2        res_high_po_0p35, L 29.15 um                       55.73         197.17                left out
3        res_xhigh_po_0p35, L 4.05, 4.1, 4.15, 4.2, 4.25,   not run       194.27 to 199.38      left out
         4.5 um; res_high_po_0p35, L 29.4 um
=======  =================================================  ============  ====================  ===========

Attempt 1 was run while ``idle`` ran 96 cycles. It also ran ``reg`` and ``idle`` at every corner and both VIN ends, where start-up with and without load (21 to 33 and 21 to 28 cycles), the error at 0.5 mA, iq and the idle error held; ``load`` was not run. The res_high_po bar of attempt 2 draws 48.30 uA at -40 C with res low, where the 4 um bar draws 48.28 uA, and 45.27 uA at 100 C against 48.31 uA, because its resistance rises with temperature, and its layout passed DRC and LVS. At tt and VIN 1.8 V the ripple was 58.5 to 58.7 mV wherever it was run.

The ripple at ff_cold has two modes. The 4 um bar lands in one of 117.47 mV, which a run with half the maximum step (``divisions = 200`` in a copy of the deck) repeats within 0.001 mV, and every other bleed tried lands in one of 194 to 199 mV, the res_high_po bar that draws the same current at -40 C among them. No attempt therefore met the row without worsening that miss, the 4 um bleed is kept, and iq_hot stays listed with its figure of 60.30 uA.

5 Comparisons
=============

5.1 Loop model
--------------

The sizing study's cycle-level loop model (``tahlib/sizing/loop.py``) was run on the same cases as the ``reg`` bench by ``python -m tahlib.sizing.beside``, which reads signoff's values.csv: each corner at its own VIN, 0.5 mA, 10 MHz, the release a quarter of a period after a rising edge as the decks give it, and a comparator offset of 2.35 mV, the extracted comparator's trip point at tt (comparator datasheet). Its figures beside those of ``signoff run signoff/ldo.toml`` at commit be0031e are listed below (the table names commit 1ceb209, where it was written, whose design files are those of be0031e), with the study's tolerance (settle cycles within 4 cycles and 25%, error within 10 mV, ripple within 30%).

.. include:: tables/ldo_beside.rst

Every figure agrees within the study's tolerance at every corner, and the settle cycles agree exactly. The errors of the two differ by 0.0 to 0.8 mV.

5.2 iq and its parts
--------------------

The parts of iq were compared with the bench on the regulator with its earlier bleed of 25 um. The ``idle`` bench at tt gave iq = 14.44 uA over cycles 64 to 96 in ``signoff run signoff/ldo.toml`` at commit 41bad1f. Its parts at tt, VIN 1.8 V and 10 MHz are listed below.

==================================  ==========  ====================================================================
Part                                Current     Source
==================================  ==========  ====================================================================
bleed                               6.71 uA     6.514 uA at VREG 1.2 V (primitives ``spec:array_bleed`` at tt, CI run at
                                                commit 41bad1f), scaled to the window's mean VREG of 1.2356 V
comparator                          1.81 uA     ``python -m tahlib.sizing.supply --condition tt_27C_1.80V_nom --units 1``
                                                at commit b9f3ee3, 5 mV of overdrive
controller                          4.74 uA     the same run: routed netlist with its SPEF wiring, cmp alternating so
                                                that the count moves between none and one unit each cycle
toggling gates                      0.02 uA     by hand: about 5 fF of gate and wire on each of ctrl[0] and dir_n,
                                                each charged once to 1.8 V a pulse, one pulse every 12 cycles
sum                                 13.28 uA
==================================  ==========  ====================================================================

The sum is 1.16 uA (8.0%) under the bench's figure. The bench's VIN current, cycle by cycle, shows why: the no-load limit cycle repeats every 12 cycles, with one decision low that draws 18.2, 71.4 and 20.3 uA over three cycles while the direct switch and a unit recharge VREG, and 5.8 uA in each of the nine cycles between, when every switch is off and VIN feeds only the controller and the comparator. Over whole 12-cycle periods the mean is about 13.51 uA, 1.7% above the sum of the parts. The window of 32 cycles holds three of the pulses where a share of whole periods would hold 2.67, which puts its mean 0.93 uA higher. A part off by a factor of two would move the sum by 0.9 uA (comparator) to 6.7 uA (bleed), so the comparison catches a factor of two in the bleed and the controller, and not in the comparator alone. The same command without ``--units``, with the count alternating about 28 units as in the sizing study, gave 6.60 uA for the controller at commit 41bad1f.

5.3 Half the maximum step
-------------------------

``reg`` was run again at tt with a maximum step of a two-hundredth of the period (``divisions = 200`` in a copy of the deck, run with ``signoff sim`` at commit 41bad1f; the copy is not kept). The figures are listed below beside those of the CI run.

==================  ===================  ===================
Figure              Step T / 100 (CI)    Step T / 200
==================  ===================  ===================
settle_cycles       26                   26
error_mv            -1.42359             -1.42286
ripple_mv           74.6894              74.6919
time points         24284                33336
transient time      878.1 s              880.9 s
==================  ===================  ===================

The error moves by 0.7 uV and the ripple by 2.5 uV, well inside the 0.01 mV to which this datasheet gives them, and the settle cycles are the same. The step of a hundredth of the period is therefore fine enough for these figures at tt.

5.4 Solver
----------

The benches use KLU. ``reg`` was run again at tt with ngspice's default sparse solver (a copy of ``signoff/ldo.toml`` whose options hold ``trtol=1`` without ``klu``, run with ``signoff sim`` at commit 41bad1f; the copy is not kept). The figures are listed below beside those of the CI run.

==================  ===================  ===================
Figure              KLU (CI)             sparse solver
==================  ===================  ===================
settle_cycles       26                   26
error_mv            -1.42359             -1.42085
ripple_mv           74.6894              74.6947
time points         24284                24316
Newton iterations   96749                96708
transient time      878.1 s              1498.3 s
==================  ===================  ===================

The figures agree within 3 uV and the settle cycles are the same, so the figures do not depend on the solver, and KLU takes 41% less time on this netlist. The sparse run shared the machine with two to six other runs, and the KLU run with seven.

5.5 Comparator decisions and the time step
------------------------------------------

With ngspice's default trtol of 7, the extracted regulator's comparator decided VREG low with VREG 50 to 200 mV above VREF at the maximum step of 1 ns, which gave an idle error of about +194 mV in the first runs, made with the earlier controller. ``tests/cases/comparator/decision_step.toml`` runs the extracted comparator alone with the regulator's clock, edges and step, its input held above VREF 1.2 V, and counts the cycles of 19 that decide low. At trtol = 7 it decided low in 19 of 19 cycles at 1.25 to 1.346 V and in 6 of 19 at 1.4 V at tt. With trtol = 1, ``signoff sim tests/cases/comparator/decision_step.toml step --corner tt`` at commit 41bad1f decides high in every cycle at each of its six inputs from 1.21 to 1.5 V. Earlier probes, whose decks are not kept, found that trtol of 2 and 3, gear alone and chgtol = 1e-15 still decided wrongly or cost more, and that chgtol = 1e-16 and gear with trtol = 1 decided correctly with more time points. ``signoff/ldo.toml`` therefore sets ``klu trtol=1``, which costs about a third more time points a cycle.

5.6 Larger maximum steps
------------------------

A larger maximum step is kept only where every figure of ``reg``, ``load`` and ``idle`` at tt and ff_cold agrees with the run at a hundredth of the period: the settle cycles exactly, every mV figure within 0.1 mV, iq within 0.1 uA, and the comparator's decision at every falling edge of CLK after the release (96 in ``reg`` and ``idle``, 104 in ``load``) the same. The runs were copies of the decks in the run folders of ``signoff sim signoff/ldo.toml BENCH --corner tt,ff_cold --samples 0`` (``load`` at VIN 1.62 V), with the layout and netlists of commit f50ed1b, edited to set ``divisions``, to save CLK and the comparator's output (``wrdata cmp.dat v(CLK) v(xdut.cmp)``) and to print ngspice's whole accounting (``rusage all``). ``python3 benches/ldo/agree.py BENCH REFERENCE CANDIDATE`` compared each pair. The twelve runs went eight side by side with the tests beside them, so their times compare only with each other. The figures are listed below.

=======  =======  =============  ==========  ==========  ==================  ===================
Bench    Corner   Figure         T / 100     T / 50      Decisions alike     Time a cycle
=======  =======  =============  ==========  ==========  ==================  ===================
reg      tt       settle_cycles  26          26          96 of 96            8.20 s, 6.79 s
                  error_mv       -1.4241     -1.4195
                  ripple_mv      74.6103     74.6119
reg      ff_cold  settle_cycles  21          21          96 of 96            8.49 s, 7.37 s
                  error_mv       -15.4181    -15.4204
                  ripple_mv      99.1431     99.1382
idle     tt       error_mv       35.4109     35.4207     96 of 96            6.76 s, 5.29 s
                  iq_ua          14.4382     14.4375
idle     ff_cold  error_mv       53.0562     53.0765     96 of 96            6.99 s, 5.44 s
                  iq_ua          14.9631     14.9694
load     tt       droop_1ma_mv   4.7737      4.7740      104 of 104          8.28 s, 7.07 s
                  undershoot_mv  1073.94     1073.94
load     ff_cold  droop_1ma_mv   -7.4032     -4.7683     95 of 104           8.68 s, 7.54 s
                  undershoot_mv  1088.84     1110.16
=======  =======  =============  ==========  ==========  ==================  ===================

A fiftieth of the period cut the transient time by 13 to 22% and agreed in five of the six cases, but in ``load`` at ff_cold the comparator decided otherwise in cycles 39, 40, 43 to 46, 51, 52 and 65, and the droop moved by 2.6 mV and the undershoot by 21 mV. The first decision that differs comes in cycle 39 of the 1 mA start, and from there the two runs follow different limit cycles. A 25th of the period, run in the same way on the layout of commit 416cc9b (met1 shield, decks not kept), agreed on ``idle`` at tt but moved ``idle``'s error at ff_cold from 53.1634 to 53.2667 mV, 0.103 mV, with every decision alike. Neither step is kept, and the benches stay at a hundredth of the period.

The hundredth-period run of ``load`` at ff_cold is itself not settled to the rule's tolerance. The same deck at a two-hundredth of the period, run in the same way (1066 s of transient time), decided otherwise in cycles 51 and 52 and gave a droop of -4.81 mV against -7.40 mV, with the same undershoot of 1088.84 mV, so that figure is known to about 2.6 mV, against a margin of more than 40 mV to its limit. The rule still rejects the fiftieth-period step, because it compares with the run that CI makes, and the spread is listed as ``miss:ldo_load_step_sensitivity``.

5.7 The OpenFASoC generator
----------------------------

The regulator follows the cell-based style of the OpenFASoC digital LDO generator (OpenFASoC: Digital LDO Generator, November 2022). The generator's published example and this block are set side by side below on the points that the example states. The example's figures are those its log prints for a maximum load of 1 mA on its sky130hvl platform; the example names no process corner.

=====================================  ====================================  ==============================================
Point                                  OpenFASoC example                     ldo
=====================================  ====================================  ==============================================
devices and supply                     sky130hvl cells, 3.3 V devices,       pfet_01v8 switches, VIN 1.62 to 1.98 V,
                                       VREG 1.8 V                            VREG 1.2 V
array for 1 mA                         13 power transistors                  57 units of 0.42/0.18 um and one direct switch,
                                                                             1.308 mA at ss_cold (primitives datasheet,
                                                                             section 12)
controller                             shift register, one bit a switch      count of units on with a decoder (section 1.1)
output capacitance                     5 capacitor cells of 984 fF           about 100 pF, MiM over moscaps (section 1.1)
area                                   2637 um2, the generator's estimate    27691 um2 drawn, against the area row of
                                                                             30000 um2
simulation                             with parasitics, several output       extracted, 4 corners at their VIN ends, 3
                                       capacitances, 100 kHz to 10 MHz       mismatch samples, 100 kHz to 10 MHz at tt
                                                                             (section 4)
=====================================  ====================================  ==============================================

The array is four times larger because its 1.8 V switches have only 0.42 V from VIN to VREG at VIN 1.62 V and must carry 1 mA at ss and -40 C. The capacitance that the sizing study chose is twenty times the example's, and the tile takes 59% of the block's area.

6 Costs
=======

The costs below were measured on the regulator with its earlier bleed of 25 um, except where a run names commit be0031e or later. With the 4 um bleed the no-load limit cycle moves more often, and an ``idle`` run at tt and VIN 1.98 V took 22492 time points and 86722 iterations, against 18825 and 64984 with the 25 um bleed (``signoff sim signoff/ldo.toml idle`` at tt and VIN 1.98 V, the 4 um run in a copy of the tree at commit db2e483 whose layout has the shapes of be0031e, both on this machine beside other runs), 19% more points. The copy of the ``reg`` deck at tt of section 2.2 took 23194 time points over its 96 cycles.

6.1 Layout checks
-----------------

The costs of the layout checks in ``signoff run signoff/ldo.toml`` on this machine (8 cores) are listed below.

=====================================================  ==========
Step                                                   Time
=====================================================  ==========
drc (KLayout deck, Magic, density)                     15 s
lvs (Magic extraction, netgen)                         10 s
pex                                                    10 s
four planted faults, side by side                      23 s
whole run without benches                              38 s
=====================================================  ==========

The times above are those of a run at commit 17e2b47 with the machine otherwise idle and with no benches. In CI at commit 41bad1f the regulator's lvs took 10 s and pex 9 s, the four layout faults 26 s, and drc 865 s, because its Magic and density steps shared the cores with the benches' eight ngspice runs. In CI with the fault, lvs and pex took 10 s each and drc 902 s on 8 cores at commit 1ab4ffe, and 12 s, 12 s and 757 s on two cores at commit f50ed1b, and the five faults took 713 s and 832 s, almost all of it the half-width fault's ``reg`` run.

6.2 A cycle at each clock
-------------------------

The cost of a cycle is the transient time that ngspice reports (``rusage trantime``) divided by the cycles that the deck runs, the bench's cycles and the 1.8 cycles before and at the release. Every run is the extracted regulator at tt with KLU and trtol = 1, on one core of this 8-core machine. The 10 MHz runs and ``reg`` at the slower clocks are those of ``signoff run signoff/ldo.toml`` at commit 41bad1f in CI, with eight ngspice runs side by side and the tests beside them. ``load`` and ``idle`` at 1 MHz and 100 kHz were run at the same commit with ``signoff sim signoff/ldo.toml load --corner tt --at fclk_mhz=1.0,0.1 --at vdd=1.62 --at vref=1.2`` and the same for ``idle`` at its VIN of 1.8 V, with six to eight runs side by side. The costs are listed below.

=======  ==========  ====================  ==================  ==================
Bench    Cycles run  10 MHz                1 MHz               100 kHz
=======  ==========  ====================  ==================  ==================
reg      97.8        8.98 s (248 points)   7.14 s (255)        7.96 s (261)
load     105.8       8.39 s (230)          7.29 s (242)        7.24 s (248)
idle     97.8        5.45 s (193)          6.17 s (209)        7.36 s (247)
=======  ==========  ====================  ==================  ==================

The figures in brackets are the time points a cycle. The maximum step of a hundredth of the period sets about 100 of them, and the clock edges and the comparator's regeneration add the rest, so the cost a cycle is nearly the same at every clock, as the bench's step was chosen to give. The other corners cost 5.3 to 9.2 s a cycle at 10 MHz in the same CI run. One cycle costs 1.5 to 2.6 times the project's budget of 3.5 s, which was set from a probe of 32 registers without parasitics. The row ``miss:ldo_cycle_cost`` of ``signoff/pending`` holds the figure.

The first ``reg`` deck of 20 cycles cost 14.0 s a cycle with KLU at commit 17e2b47, when the controller held its word in 57 registers (3863 transistors) and ngspice ran at its default trtol. The controller's count (1286 transistors) brought the cost down, and trtol = 1 added about a third more time points (section 5.5).

6.3 Anatomy of a cycle
----------------------

``python3 benches/ldo/anatomy.py reg FOLDER`` reads a run's waveform and ngspice's own accounting (``rusage all``) and sorts the accepted time points of the settled window by their place in the cycle. The ``reg`` run at tt below is the one run alone in section 6.4 (a copy of the deck of ``signoff sim signoff/ldo.toml reg --corner tt`` with the layout and netlists of commit f50ed1b). The extracted netlist holds 1566 transistors, 36 MiM units and 5876 wiring capacitors.

=========================================  ============  ==============================================
Quantity                                   Value         Note
=========================================  ============  ==============================================
transient time                             744.3 s       97.8 cycles, 7.61 s a cycle
time points                                24304         20089 accepted, 4215 rejected
time points a cycle                        248.5
accepted points a cycle, cycles 64 to 96   211.8
  5 ns after the rising edge               55.8          the comparator resets, regenerates and latches
  5 ns after the falling edge              65.7          the controller's registers and decoder switch
  between the edges (90 ns)                90.3          one each maximum step of 1 ns
Newton iterations                          96768         3.98 a time point
time an iteration                          7.69 ms
  device evaluation                        75.5%         ngspice's load time
  factorisation                            10.3%         KLU
  solution                                 2.2%
  truncation error                         4.7%
=========================================  ============  ==============================================

The edges hold 121.5 of the 211.8 accepted points a cycle in 10 of its 100 ns, and the maximum step sets the other 90.3, so a larger step can save at most about 40% of the points, fewer of the iterations, and changes the decisions (section 5.6). A cycle's time is the time points it needs, four Newton iterations each, and three quarters of every iteration is the evaluation of the transistor models, so the cost a cycle follows the transistor count and the edges' points more than the solver. The points between the edges were checked by hand: 90 ns at one point a ns gives 90, and the fiftieth-period runs of section 5.6 gave 44.9 to 46.3.

6.4 Throughput
--------------

ngspice's transient time is the elapsed time of the analysis, so it grows when a run shares its core, and a run's cost a cycle depends on how many runs share the machine. The ``reg`` run at tt was copied N times, each copy to its own folder, and the copies were started together with ``benches/ldo/anatomy.py`` reading each one's accounting. Every copy made the same 24304 time points and 96768 iterations, so the table below compares time alone. The cycles a second are those of the whole machine. The copies of 2 and 4 ran on cores of their own (``taskset``) while other runs used the rest of the machine, and the table names them.

==========================================================  ================  ==============  ===============
Runs                                                        Runs on machine   Time a cycle    Cycles a second
==========================================================  ================  ==============  ===============
one copy alone                                              1                 7.61 s          0.13
2 copies, beside the two-core CI and two crossing runs      6                 7.77 to 7.87 s
4 copies, beside the same four runs                         8                 8.36 to 8.67 s
8 copies alone                                              8                 8.05 to 8.26 s  0.98
the 12 runs of section 5.6, with the tests                  12                8.20 s
CI on 8 cores, the regulator's 18 bench runs                8 and the tests   7.90 s average  0.80
CI on two cores, the same 18 runs                           2                 7.09 s average  0.27
==========================================================  ================  ==============  ===============

Runs side by side on cores of their own cost only 2 to 14% more a cycle than a run alone, so the machine's throughput grows almost with its cores, and 8 copies side by side on a quiet machine give 7.5 times the cycles of one (0.98 against 0.13 a second). The two-core figure is CI's own: the 18 runs of 1760 cycles took 12482 s of transient time and 6482 s of wall time. At 7.6 s a cycle alone, a cycle costs about 7.6 core-seconds however the runs are arranged, and the project's budget of 3.5 s a cycle is missed by a factor of 2.2 (``miss:ldo_cycle_cost``). Section 6.3 gives where the time goes.

6.5 CI
------

``.ci/run`` starts the regulator's sign-off first, and its other configurations and the tests at a lower priority beside it. Below 8 cores it runs the regulator's sign-off alone first, so that each run has a core to itself. The runs of ``.ci/run`` on clean clones, with ``../shared`` beside them and an empty HOME, are listed below.

==============================  ===============  ============  ==================  ===========  =========
Run                             Commit           CI wall time  Regulator sign-off  Benches      Fault
==============================  ===============  ============  ==================  ===========  =========
8 cores, no fault               416cc9b          1987 s                            1833 s       release only
8 cores, with the fault         1ab4ffe          3034 s        2925 s              2211 s       713 s   
two cores (taskset -c 0,1)      416cc9b          6905 s                            6720 s       release only
two cores, with the fault       f50ed1b          8050 s        7315 s              6482 s       832 s
8 cores, with the fault         8f108e8          4368 s        4188 s              3298 s       890 s
8 cores, with the fault         8722979          3323 s        3217 s              2476 s       741 s
==============================  ===============  ============  ==================  ===========  =========

On 8 cores CI took 3034 s at commit 1ab4ffe, within its limit of 60 minutes and past the 45 minutes set for CI with the fault. Every configuration but the primitives' passed, and CI printed what caught each planted fault, ``spec:error_tt: 81.0099 mV`` for the half-width input among them. The regulator's 18 bench runs went in three waves of 8, 8 and 2 and took 2211 s, with the tests (583 s, 1011 passed and one expected failure) and the other configurations beside the first wave, and its drc took 902 s beside them. signoff then ran the fault's ``reg`` run at tt alone, 713 s with its build and extraction, while seven cores stood idle. The critical path is the benches' 13912 s of transient time spread over 8 cores (29 minutes packed perfectly), the fault's single run of about 12 minutes after them and the build, so CI with the fault cannot end within 45 minutes on 8 cores at the present cost a cycle however the runs are arranged. A ninth worker (``-j 9``) would put the 18 runs in two waves in place of three, which was not measured. ``miss:ci_fault_eight_cores`` holds the figure, and ``ldo_ref`` is not filed, because the measured CI with the fault already passes the 50 minutes that it would need before its own runs.

At commit 8f108e8, with the 4 um bleed, CI took 4368 s on 8 cores, past its limit of 60 minutes, and passed: SIGNOFF PASS for the regulator, the comparator and the controller, SIGNOFF OPEN for the primitives (the rows of phase 2 only), and 1034 tests. Two ``idle`` runs of the characterisation (ff_cold, both VIN ends) ran beside it for its first 35 minutes, so its figures are those of a shared machine; the regulator's benches took 3298 s against 2211 s at commit 1ab4ffe, and a run with the machine to itself was not made. The two-core run was not made again with the 4 um bleed.

At commit 8722979, where ``idle`` runs 192 cycles and the row iq_hot adds a fifth ``idle`` run, CI took 3323 s on 8 cores, within its limit of 60 minutes, and passed: SIGNOFF OPEN for the regulator (iq_hot) and the primitives (the rows of phase 2), SIGNOFF PASS for the comparator and the controller, and 1049 tests in 531 s. The regulator's benches took 2476 s, its drc 892 s beside them and the fault's run 741 s. Five ``idle`` runs of the crossings ran beside it at the lowest priority (nice 19). CI with the fault stays past the 45 minutes set for it (``miss:ci_fault_eight_cores``), and the two-core run was not made.

On two cores CI took 8050 s at commit f50ed1b, against 60 minutes. The regulator's sign-off took 7315 s alone on both cores, its drc 757 s beside the benches, and then the tests (392 s, 995 passed and one expected failure), the comparator's sign-off (606 s), the primitives' (284 s) and the controller's (228 s) ran side by side. Every configuration but the primitives' passed. The primitives' ended in SIGNOFF OPEN with only the rows of the pnp array and the resistor ladder open, which are listed until phase 2 builds them. The regulator's 1760 bench cycles and the fault's 98 need at least 118 minutes on two cores at 7.6 s a cycle, so CI on two cores cannot end within 60 minutes until a cycle is about 2.3 times cheaper or the benches run fewer cycles for the same windows. The measured step sizes failed the agreement rule (section 5.6), and the levers not yet tried are one start-up a corner that the three schedules follow in turn, and a smaller transistor count in the extracted netlist, in which the controller's 1286 transistors are 82% of the 1566. ``miss:ci_two_cores`` holds the figure.
