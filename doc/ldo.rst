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

===========  ============================================================  ================================
Part         Contents                                                      Source
===========  ============================================================  ================================
comparator   StrongARM latch with NAND set-reset latch, 425 um2            comparator datasheet
power_array  57 units of pfet_01v8 0.42/0.18 um with moscaps, one direct   primitives datasheet, section 12
             switch, res_xhigh_po_0p35 bleed of L 25 um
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

3 Sign-off
==========

3.1 Results
-----------

The results of ``signoff run signoff/ldo.toml`` at commit 41bad1f, the run of ``.ci/run`` on a clean clone (section 6.3), are listed below.

=========  =========  ==============================================================================
Check      Result     Figures
=========  =========  ==============================================================================
drc        open       no violation of the kit's KLayout deck or of Magic's full rules; one density rule missed (section 3.2)
lvs        pass       1589 devices and 6 ports match
pex        pass       4482 fF of wiring capacitance
spec       pass       every binding row at every corner (section 4); four stretch rows missed and one met
faults     pass       4 of 4 caught; half_width_input is planted only at a release (section 3.3)
lock       pass
=========  =========  ==============================================================================

The verdict is SIGNOFF OPEN, for the density row alone. ``make check-rings`` in the same CI run found 198 NMOS and 84 PMOS drawn by tahlib inside closed rings and the 36 MiM units over a closed shield. The met3 bar that joins the tile's bottom plate to VREG leaves the plate and runs to the array without a shield under it, which the check allows because it takes the plate from the capm (R22).

3.2 Density
-----------

The block is a finished tile, so its configuration sets ``density = true``. The kit's density deck holds only upper bounds: the clear area of li1 and met1 to met4 must be at least 40% of the block's outline, and that of met5 at least 24%. Fill can therefore only make a density worse. The densities of ``signoff run signoff/ldo.toml`` at commit 41bad1f, from the density deck's log, are listed below.

=======  ========  ===========  ======
Layer    Density   Upper bound  Result
=======  ========  ===========  ======
li1      8.6%      60%          pass
met1     65.3%     60%          fail
met2     2.6%      60%          pass
met3     59.0%     60%          pass
met4     57.4%     60%          pass
met5     3.9%      76%          pass
=======  ========  ===========  ======

The met1 rule is not met by the block as drawn. The tile's shield must cover every MiM unit grown by the met3 enclosure and 1 um more, with no opening, which is 127.28 x 127.28 um (16200 um2). With the controller's 1296 um2 and the 435 um2 of the array and the comparator, the block's met1 covers 18084 um2 where KLayout merges the parts' overlaps, which is 60% only of an outline of 30140 um2 or more, 140 um2 past the area row's 30000 um2. The controller's met1 fell from 1503 um2 to 1296 um2 when it became a count (controller datasheet, section 1), which took the figure from 66.1% at commit 17e2b47 to 65.3%. The levers left are a larger outline up to the area row together with at least 84 um2 of the block's met1 moved to another layer (18000 um2 is 60% of 30000 um2), the shield's layer (on met2 the bottom plate's parasitic share is 5.9% against the 5% row, primitives datasheet, section 5.3), an open shield, which the ring check refuses, and fewer MiM units, which gives up the sizing study's C. None of them has been drawn and run, so the row ``ldo:drc:ldo/density`` of ``signoff/pending`` holds the figure without calling it out of reach.

The met3 and met4 densities are close to their bound. met3 is almost all the tile's bottom plate (15695 um2). The first layout had one met4 plane over the tile's top plates and gave 61.0% of met4, so the tile's top plates are joined by links across the gaps, which leaves out 985 um2 of met4 (primitives datasheet, section 13).

3.3 Planted faults
------------------

Each fault is a patch that signoff plants in a copy of the project before it builds the copy again. The faults of the regulator are listed below with what caught each in ``signoff run signoff/ldo.toml`` at commit 41bad1f.

==================  ===============================================================  ===================================================
Fault               Patch                                                            Caught by
==================  ===============================================================  ===================================================
vreg_vin_short      a met4 bridge from the VREG strap to the VIN strap in            lvs: the ports VIN and VREG are shorted
                    ``tahlib/cells/ldo.py``
open_unit_gate      the via1 of the CTRL40 unit's gate left out in ``switch_array``  lvs: 627 nets in the layout against 626
cut_mim_spacing     MiM spacing of 0.8 um in ``decap_tile``, under capm.2a           drc: 60 capm.2a violations
deleted_guard_ring  the tile's p-tap ring drawn into a scratch canvas                ``make check-rings RINGS=build/gds/ldo.gds``: ring missing
half_width_input    one side of the comparator's input pair at half width            spec:error, planted only at a release (below)
==================  ===============================================================  ===================================================

The fault half_width_input halves one side of the comparator's input pair, which gives the comparator an offset of 86 to 113 mV over the corners (comparator datasheet), and its entry must fail ``spec:error``. signoff plants it in a copy and runs the error row's ``reg`` bench at the four corners one after another, after the benches of the clean run. To measure that, a copy of ``signoff/ldo.toml`` with the entry not limited to a release was run with ``signoff run ... --only faults`` at commit 41bad1f (the copy is not kept), with two other runs on the machine. The planted copy's runs are listed below.

=======  ===========  =============  ===============  ===============
Corner   error_mv     settle_cycles  Transient time   Finished (UTC)
=======  ===========  =============  ===============  ===============
ss_hot   90.70        never          711 s            03:58
tt       81.01        never          710 s            04:10
ss_cold  70.07        never          688 s            04:22
ff_cold  65.02        never          666 s            04:33
=======  ===========  =============  ===============  ===============

The error row fails at every corner, by 25 to 51 mV past its limit of 40 mV, and the four runs took 47 minutes from the patch to the last. After the 35.5 minutes of the clean benches in CI that would take CI to about 85 minutes, past its limit of 60, so the entry is planted only at a release (``release = true``), and ``fault:half_width_input`` stays in ``signoff/pending`` until CI can hold it. The comparator's own entry of the same fault is caught in CI by ``spec:offset_band``.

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
idle     no load to 96                                   ``iq_ua`` and ``error_mv`` over 64 to 96
=======  ==============================================  ===========================================================

Each deck writes VREG, VREF, the VIN current and RST_N, and ``benches/ldo/post.py`` prints the figures with the functions of the sizing study's loop model (``tahlib/sizing/figures.py``), so that both are measured alike. Cycles are counted from RST_N's crossing of half its level. A cycle's mean is taken over one whole period, and ``settle_cycles`` is the first cycle after which the 8-cycle running mean stays within 40 mV of VREF to the end; a run that never settles prints one more than its cycles. The script fails the run when VREG falls below -0.3 V, when the waveform ends before the bench's cycles, and on a missing, short or garbled waveform file (``tests/test_ldo_post.py``).

The transient's maximum step is a hundredth of the clock period, and the clock source's edges are breakpoints. The simulator options are KLU and trtol = 1 (section 5.5).

4.2 Figures
-----------

The figures of ``signoff run signoff/ldo.toml`` at commit 41bad1f are listed below with each row's worst value and its margin. Every binding row is met at every corner.

=====================  =================  =============  =======  =======  =======  =======  ===================  =========
Row                    Limit              Point          tt       ss_hot   ss_cold  ff_cold  Worst                Margin
=====================  =================  =============  =======  =======  =======  =======  ===================  =========
imax (droop)           at most 40 mV      VIN 1.62 V     4.77     -2.51    -2.30    -2.30    4.77 mV, tt          35.2 mV
error                  -40 to 40 mV                      -1.42    6.45     -1.74    -15.42   -15.42 mV, ff_cold   24.6 mV
error_mismatch         -40 to 40 mV       VIN 1.62 V     -1.30                               6.04 mV, sample 2    34.0 mV
                                          sample 1 to 3  6.04
                                                         5.76
iq                     at most 60 uA                     14.44    12.88    9.95     14.96    14.96 uA, ff_cold    45.0 uA
startup                at most 64 cycles                 26       29       32       21       32, ss_cold          32 cycles
idle_error             -40 to 150 mV                     35.57    17.49    21.22    53.16    17.49 mV, ss_hot     57.5 mV
area                   at most 30000 um2                                                     27691 um2            2309 um2
ripple (s)             at most 60 mV                     74.69    12.38    11.23    99.26    99.26 mV, ff_cold    missed
ripple_slow_clock (s)  at most 60 mV      1 MHz          190.87                              238.01 mV, 100 kHz   missed
                                          100 kHz        238.01
undershoot (s)         at most 300 mV     VIN 1.62 V     1073.94  1030.28  1042.99  1088.92  1088.92 mV, ff_cold  missed
error_1v5 (s)          -40 to 40 mV       VIN 1.5 V               1.57                       1.57 mV, ss_hot      38.4 mV
idle_error_tight (s)   -40 to 40 mV                      35.57    17.49    21.22    53.16    53.16 mV, ff_cold    missed
=====================  =================  =============  =======  =======  =======  =======  ===================  =========

(s) marks a stretch row. The error rows are in mV, iq in uA and startup in cycles. Each corner runs at its own VIN (tt 1.8 V, ss_hot and ss_cold 1.62 V, ff_cold 1.98 V) unless the point names another, and every row runs at VREF 1.2 V and 10 MHz unless it names another clock. The mismatch samples are signoff's fixed-seed samples 1 to 3 at tt.

The table that ``make tables`` writes from the same run gives every value with the point it was run at.

.. include:: tables/ldo_figures.rst

In the ``load`` bench at ss_cold and VIN 1.62 V, where the array carries least, the running mean reaches VREF only at about cycle 48 of the 1 mA start: the cycle means of cycles 45 to 48 are 86, 48, 21 and 1 mV below VREF, so the droop window opens just as the loop settles. When the load falls to 0.1 mA at cycle 64, VREG rises to about 380 mV above VREF, within 40 mV of VIN at 1.62 V, and stays there until the load returns at cycle 88, because the controller takes off one unit a cycle and the 24 cycles at 0.1 mA remove fewer units than 0.9 mA had added. No row limits that overshoot.

4.3 Stretch rows not met
------------------------

Four stretch rows miss, each listed in ``signoff/pending`` with its figure.

- ripple (``miss:ldo_ripple``): at ss_hot and ss_cold, at VIN 1.62 V, the limit cycle at 0.5 mA has a period of two cycles, one unit on and then off, and VREG moves 11 to 12 mV. At tt and ff_cold, at VIN 1.8 and 1.98 V, a unit carries more and the limit cycle spans several units and cycles (10 cycles at tt, 4 at ff_cold), and VREG swings 74.7 and 99.3 mV peak to peak. Smaller units with a larger N, a larger C or a faster clock would each lower a unit's step a cycle.
- ripple_slow_clock (``miss:ldo_ripple_slow_clock``): at 1 MHz and 100 kHz a unit or the direct switch acts for a whole cycle of 1 or 10 us against the same 100 pF, so VREG moves by 190.9 and 238.0 mV a cycle at tt. Regulation is specified at 10 MHz, and these figures are characterisation.
- undershoot (``miss:ldo_undershoot``): after 24 cycles at 0.1 mA the count has fallen by 24 units, and the step back to 1 mA finds too few units on. The block's own capacitance of about 100 pF loses 0.9 mA for 100 ns, about 0.9 V, in the first cycle, and the controller adds one unit a cycle, so VREG falls to the compliant load's knee, 0.11 to 0.17 V, before the array catches up. Finding R11 of the design review table expects the row to stay unmet at about 100 pF. A larger step on a large error, such as a coarse and a fine array, would be the lever, and it changes the topology.
- idle_error_tight (``miss:ldo_idle_error_tight``): with no load the limit cycle is one-sided. A low decision turns on the direct switch and a unit, which lift VREG, and only the bleed brings it down again, one pulse every 12 cycles at tt (section 5.2). At ff_cold a unit's step is largest, and the error is 53.2 mV against the stretch limit of 40 mV. The binding row idle_error (-40 to 150 mV) holds with 57.5 mV of margin at its worst corner.

4.4 Slower clocks
-----------------

Regulation is specified at 10 MHz. At 1 MHz and 100 kHz a unit or the direct switch acts for a whole cycle of 1 or 10 us against the same capacitance, so the figures there are characterisation. Those at tt are listed below: ``reg`` from ``signoff run signoff/ldo.toml`` at commit 41bad1f (the ripple_slow_clock row's runs), ``load`` (VIN 1.62 V) and ``idle`` from ``signoff sim`` at the same commit (section 6.2).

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

At 0.5 mA the loop's mean sits 83 to 90 mV under VREF at the slower clocks, outside the band of 40 mV, so ``settle_cycles`` prints one more than the run's 96 cycles. With no load the one-sided limit cycle lifts VREG 172 and 204 mV above VREF, past the +150 mV that the own idle_error row allows at 10 MHz. iq falls with the clock, because the controller's and the comparator's shares scale with it.

5 Comparisons
=============

5.1 Loop model
--------------

The sizing study's cycle-level loop model (``tahlib/sizing/loop.py``) was run on the same cases as the ``reg`` bench by ``python -m tahlib.sizing.beside``, which reads signoff's values.csv: each corner at its own VIN, 0.5 mA, 10 MHz, the release a quarter of a period after a rising edge as the decks give it, and a comparator offset of 2.35 mV, the extracted comparator's trip point at tt (comparator datasheet). Its figures beside those of ``signoff run signoff/ldo.toml`` at commit 41bad1f are listed below, with the study's tolerance (settle cycles within 4 cycles and 25%, error within 10 mV, ripple within 30%).

.. include:: tables/ldo_beside.rst

Every figure agrees within the study's tolerance at every corner, and the settle cycles agree exactly. The errors of the two differ by 0.2 to 0.6 mV.

5.2 iq and its parts
--------------------

The ``idle`` bench at tt gives iq = 14.44 uA over cycles 64 to 96 in ``signoff run signoff/ldo.toml`` at commit 41bad1f. Its parts at tt, VIN 1.8 V and 10 MHz are listed below.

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

6 Costs
=======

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

The times above are those of a run at commit 17e2b47 with the machine otherwise idle and with no benches. In CI at commit 41bad1f the regulator's lvs took 10 s and pex 9 s, the four layout faults 26 s, and drc 865 s, because its Magic and density steps shared the cores with the benches' eight ngspice runs.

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

6.3 CI
------

``.ci/run`` passed on a clean clone of commit 41bad1f, with ``../shared`` beside it and an empty HOME, in 2287 s of wall time on this 8-core machine: 825 tests, SIGNOFF PASS for primitives, comparator and ldo_ctrl, and SIGNOFF OPEN for ldo with only its listed density row open. The regulator's sign-off started first, and its benches ran from 03:06:15 to 03:41:44, 35.5 minutes in three waves of 8, 8 and 2 runs, while the tests took 513 s at a lower priority beside them. The project's budget for the regulator's benches is 135 core-minutes and 25 minutes of wall time, with CI within 60 minutes. The 18 runs took 13313 s of transient time, 222 core-minutes, and 35.5 minutes of wall time, so CI keeps 22 minutes of the 60-minute limit but the benches take 1.6 times their core budget. The budget counted four runs for the fault half_width_input, which signoff runs one corner after another after the benches (section 3.3), and which CI therefore does not hold.
