==============================
Power array sizing datasheet
==============================

The power array sizing study chooses the regulator's unit switch, the unit count N, the direct switch, the bleed and the decoupling C before any of the regulator's layout exists. ``python -m tahlib.sizing`` runs it and ``make sizing`` runs it with the controller's flow, the supply runs, the confirmation, the transistor-level comparison and the tables, outside CI. Every figure below names the run that gave it. The tables are written by ``python -m tahlib.sizing.report`` from the study's results and from ``tahlib/sizing/model.json``, and each names its run in its first line.

The study wrote ``rtl/ldo_ctrl_params.vh`` (N and D), ``tahlib/sizing/choice.json`` (the whole design, which the power array's and the tiles' generators read) and ``tahlib/sizing/model.json`` (the DC model). Each says that it is generated and by what.

1 Result
========

The study chose the design below. The search chose a bleed of 25 um, with which the design met every row of the grid at its worst point (sections 5 and 6), and the bleed was then set to 4 um for start-up with no load, with which it misses three of the grid's accept limits (section 12).

======================  ==============================================================
Part                    Choice
======================  ==============================================================
unit                    one pfet_01v8, W 0.42 um, L 0.18 um, with a 2 x 1.0/0.5 um moscap
N                       57 units
direct switch           D = 1, one pfet_01v8 of the unit's size (D s = 1.00 unit)
bleed                   one res_xhigh_po_0p35, L 4 um, VREG to VSS (41.0 uA at 1.2 V, tt)
decoupling C            36 tiles of one 20 x 20 um MiM over four 8 x 8 um moscaps at a
                        21.5 um pitch: 16641 um2, 100.8 pF at 1.2 V and tt with the units
controller              ``ldo_ctrl`` at N = 57, D = 1: 119.68 x 60 um
======================  ==============================================================

2 DC sweeps and the polynomial model
====================================

2.1 Method
----------

ngspice sweeps the DC current of an array of N units with every gate low, for N of 4, 8, 12, 16, 24, 32, 40, 48, 56 and 64, at VIN 1.62 V, with VREG held at VREF - 40 mV for VREF of 1.0, 1.1, 1.2, 1.3 and 1.4 V. The current at that point is the maximum load current of the specification's imax row. The corners are the regulator's four sign-off corners at VIN 1.62 V: tt (27 C), ss_hot (ss, 100 C), ss_cold (ss, -40 C, the slow, cold crossing that the locked limits hold as a corner) and ff_cold (ff, -40 C). The units are the array's unit at the candidate size, a pfet with its moscap, not the release 1 unit_switch. Each deck is one ngspice run with one thread, and the runs go side by side on the cores from a fixed list.

A polynomial of degree 2 in N is fitted to the points of each corner and VREF, as the OpenFASoC generator fits its array model (see the reference, section Understanding User Input), and the largest residual is reported. The DC choice is the smallest N whose worst-corner model current at VREF 1.2 V is at least 1.3 mA. A fresh ngspice run of that N at every corner must agree with the model within 5% and reach 1 mA, and the study fails otherwise.

2.2 Sweep and fit
-----------------

The swept current of the chosen unit (0.42/0.18 um) at VREF 1.2 V is listed below, by corner, from ``tahlib/sizing/model.json``. ss_cold is the weakest corner at every N.

.. include:: tables/sizing_sweep.rst

The fitted coefficients (current = a2 N^2 + a1 N + a0) and each fit's largest residual are listed below. The units stand in parallel between two ideal nodes in the sweep, so the current is linear in N and every residual is below 0.001% (largest 7.9e-6 of the current, search run below). The quadratic term is at the solver's tolerance.

.. include:: tables/sizing_fit.rst

2.3 DC choice of each unit
--------------------------

The DC choice of every unit size that the study weighed is listed below, with its worst corner and the model's current there. Every worst corner is ss_cold.

.. include:: tables/sizing_units.rst

2.4 Fresh run
-------------

The fresh run of the chosen unit at N = 57 at every corner agrees with the model as listed below, well inside 5%, and reaches 1 mA at every corner (least 1.313 mA at ss_cold). Since the array's current is linear in N, the fresh run can only catch a fit or a corner that was mixed up; the array's extracted current is checked against the model in the power array's own sign-off (``array_imax``).

.. include:: tables/sizing_fresh.rst

2.5 Hand calculation
--------------------

One finger of the chosen unit (0.42/0.18 um) at tt is compared with a triode current worked from the model card's parameters as ``showmod`` prints them (``tahlib/sizing/dc.py``, ``triode``):

   I = (W_eff / L_eff) u_eff Cox ((VGS - VT - I R / 2) VDS' - VDS'^2 / 2) / (1 + VDS' / (E_sat L_eff))

with W_eff = W - 2 WINT, L_eff = L - 2 LINT, Cox = eps_ox / TOXE, u_eff = U0 / (1 + UA E + UB E^2) at E = (VGS - VT + 2 VT) / TOXE, E_sat = 2 VSAT / u_eff, VDS' = VDS - I R, R = RDSW / W_eff, and VT the threshold that the model gives at the bias (``show``). The equation is solved for I by iteration. The point is deep triode, VREG = VIN - 50 mV at VIN 1.62 V, where the formula holds best. The check fails outside a ratio of 1/sqrt(2) to sqrt(2), tightly enough to catch a factor of 2.

.. include:: tables/sizing_hand.rst

The hand calculation gives 3.47 uA against 4.19 uA from ngspice (search run), a ratio of 0.83. The formula leaves out the model's other terms; which of them makes up the 17% was not looked into.

3 Loop model
============

DC current cannot choose the rest. The study carries a cycle-level loop model (``tahlib/sizing/loop.py``) of the regulator as the benches will run it:

- VREG is one node, integrated by backward Euler on its charge with at least 100 steps a clock period and none longer than 20 ns. Its charge against voltage is the sum of ngspice tables of the MiM, the decoupling moscaps, the units' moscaps and the off switches' drains, each from a 10 us ramp at the case's corner.
- The array's current is N times the ngspice I-V table of a unit off plus the units on times the difference between a unit on and a unit off, on a 5 mV grid from -0.1 to 2.05 V, at each corner and VIN end. The direct switches have their own tables.
- The comparator decides on every rising edge with an offset: high where VREG is above VREF plus the offset. The direct switches follow the decision one time step later, for the rest of the cycle. The word moves on the falling edge, from the third falling edge after the release, as the controller's two-stage synchroniser lets it: one unit more on after a low decision, one fewer after a high one, held at 0 and N.
- The load is the compliant sink of the benches, I = IL min(1, max(VREG, 0) / 0.2 V), and the bleed is the ngspice table of the res_xhigh_po_0p35 resistor at its res corner.
- The three bench schedules run from reset: ``reg`` (0.5 mA for 96 cycles), ``load`` (1 mA to cycle 64, 0.1 mA to 88, 1 mA to 104) and ``idle`` (no load for 96 cycles).

The figures are computed as the benches compute them (``tahlib/sizing/figures.py``): a cycle's mean over one whole clock period from the release, ``settle_cycles`` as the first cycle after which the 8-cycle running mean stays within 40 mV of VREF, ``error_mv`` and ``ripple_mv`` over cycles 64 to 96, ``droop_1ma_mv`` over 48 to 64, ``undershoot_mv`` over 88 to 104, and the idle error over 64 to 96. A VREG below -0.3 V fails the run.

iq is the mean VIN current over the idle window, 64 to 96: the array's VIN current (which carries the bleed and the units' leakage), the gate charge of the switches that toggle (one gate charge from ngspice for every two toggles), the comparator's current and the controller's current at the case's corner and clock. The controller's and comparator's currents come from transistor-level runs (section 6). The regulator's ``idle`` bench takes iq over whole periods of the no-load limit cycle instead (regulator datasheet, section 4.1), so the model's window can read a pulse more or less than the bench.

4 Grid and acceptance
=====================

The grid holds 41 cases: tt at 1.8 V with nominal passives, and each of tt (27 C), ss (100 C), ss (-40 C), ff (-40 C) and ff (100 C) at VIN 1.62 V and 1.98 V with the bleed (res) and the MiM (cap) each at its low and high extreme. Each case runs at five comparator offsets across the measured band of the comparator's sign-off (-8.7, -3.2, +2.25, +7.7 and +13.2 mV) and two phases of the release against the clock (a quarter of a period before and after the falling edge), 410 points in all, at 10 MHz.

A design is accepted only where its worst grid point meets each of the rows below, D s is at most one unit, and the area estimate (section 5.3) is within 30000 um2.

============  ============================  ====================================
Row           Figure                        Accept
============  ============================  ====================================
startup       ``settle_cycles``, reg        at most 48 cycles
error         ``error_mv``, reg at 0.5 mA   within +/-30 mV
imax          ``droop_1ma_mv``, load        at most 40 mV, at VIN 1.62 V
idle_error    ``error_mv``, idle            -40 to +150 mV
iq            ``iq_ua``, idle               at most 52 uA (8 uA of the 60 uA row
                                            is kept for the bandgap)
============  ============================  ====================================

The startup and error rows are held tighter than their specification rows (64 cycles, +/-40 mV) to leave margin for the extracted netlist and mismatch.

5 Candidates and the choice
===========================

5.1 Candidates
--------------

The candidates are every combination of seven unit sizes (0.42 um at L 0.15, 0.18 and 0.20 um, 0.50/0.18, and 0.57 um at L 0.15, 0.18 and 0.20 um), each at its DC choice of N; a direct switch of the unit's size (D s 1.0) or of W 0.42 um at twice the unit's length (D s about 0.5); a bleed of res_xhigh_po_0p35 at L 10, 15, 20 or 25 um; and 32, 36 or 38 tiles, 168 in all.

The study ran three times on 2026-12-24 (``python -m tahlib.sizing``, each at bb76a09 with this change not yet committed, which the generated files call bb76a09-dirty). The first two took the controller's supply from its runs at N = 32, scaled by the register count (N + 2), and chose the design of section 1; the second added the 0.57/0.15 um unit. The controller was then routed at N = 57 and its supply measured there (section 6), and the third run, the search run below, ranked every candidate again with that supply scaled from N = 57 (8 workers). It chose the same design and wrote the files of this datasheet. Two candidates were accepted. The twelve best are listed below, accepted ones first, then by the least margin over the rows as a share of each row's span.

.. include:: tables/sizing_ranked.rst

5.2 The choice and its margins
------------------------------

The worst grid point of each row of the chosen design in the search run is listed below, with its margin to the accept limit.

.. include:: tables/sizing_chosen.rst

The iq row binds (5.1 uA of margin at ff, 100 C, 1.98 V, low res, high cap), then the error row (7.4 mV of margin at tt, 1.98 V, low res and cap, -8.7 mV offset). Ripple at 0.5 mA is 218 mV at the worst point, ff at 100 C and 1.98 V: the stretch row ripple (60 mV) is out of reach of this loop, for the reason of section 7. Undershoot on the 0.1 to 1 mA step is 1184 mV at its worst point, against the stretch row's 300 mV, as finding R11 of the design review table (section 1) expects of a capless regulator at about 100 pF.

5.3 Area
--------

The regulator's area is held by the specification's area row at 30000 um2. The study adds up its parts before the layout exists: the tiles at their pitch, the array at the area per unit of the release 1 ``switch_array_4x8`` (991.8 um2 for 32 units with dummies and rings, whose units are wider than the chosen one) plus 100 um2 for the bleed, the controller's die from the width rule of ``flow/ldo_ctrl/config.mk``, the comparator's bounding box (425.4 um2), and the wiring and rings at 3300 um2. With 38 tiles the estimate is 30369 um2, so the 38-tile designs are refused and the choice has 36.

.. include:: tables/sizing_area.rst

The controller takes 7181 um2 against the 4000 um2 that the area budget gave it for N near 32, and the tiles 16641 um2 against 18000 um2. The margin of 555 um2 is small; the regulator's layout sets the final figure.

6 Confirmation at the chosen N
==============================

The controller was routed again at N = 57 and D = 1 (``make ctrl``), and ``python -m tahlib.sizing.supply`` measured its VIN current and the comparator's at every condition on transistor-level netlists: the routed netlist written by ``tahlib/flow/netlist.py`` on the kit's sky130_fd_sc_hd cells, with each net's routed wire capacitance from the flow's SPEF as a capacitor to VSS (780.4 fF over 249 nets at N = 57), and the comparator's schematic. Each controller run holds its word half full and drives ``cmp`` high and low on alternate cycles, so one unit's gate toggles every cycle, and the run fails unless the word is seen to move as the pattern drives it. The comparator's current is scaled up by the largest ratio of its extracted sign-off figure to the schematic figure (about 1.6). The currents of the supply run at N = 57 are listed below, before that scaling.

.. include:: tables/sizing_supply.rst

As a second estimate of the controller's current, OpenROAD's power analysis of the routed database with its SPEF and the kit's tt Liberty (``tahlib/sizing/power.tcl``), with the activity of the supply run (the clock, ``cmp`` changing once a cycle, one register and its mux toggling), gives 39.9 uA at 1.8 V and 10 MHz against 26.6 uA from the transistor-level run at tt and 1.8 V: a ratio of 1.50, inside a factor of 2. With every net at the default activity it gives 49.7 uA. The transistor-level figure is the one the study counts.

``python -m tahlib.sizing --confirm`` ran the chosen design on the whole grid again with those figures, apart from the search. The worst point of each row is listed below; it equals the search run's.

.. include:: tables/sizing_confirmed.rst

The parts of iq at its worst point are listed below. The controller takes 34 of the 47 uA. At N = 32 without its wire capacitance it drew 14.1 uA at the same condition, and the register count alone would have given 24.5 uA at N = 57: the rest comes with the routed wire capacitance (780 fF), which the N = 32 runs left out, and was not split further.

.. include:: tables/sizing_iq.rst

7 Why N is above 40
===================

The project's cost budget holds N at most 40 unless the sizing grid needs more and the cost a cycle is measured again. The grid needs more. A unit of 0.57/0.15 um reaches 1.3 mA at ss_cold with N = 40, but every one of its 24 candidates fails the grid in the search run: the running mean never settles, or settles only after 94 to 96 cycles, and the worst error is 33 to 68 mV. The best of them (38 tiles, bleed 25 um, D s 1.0) settles after 94 cycles with a worst error of +37.2 mV.

The reason is the step: the step that one unit makes in the settled VREG is its current over the conductance that holds VREG, while the lag C / G does not depend on the unit, so a large unit makes a limit cycle of several units with periods longer than the 8-cycle running mean. The unit's current at VREG 1.2 V is 3.0 to 3.5 times larger at ff, -40 C and 1.98 V than at ss_cold for every unit size in the study's tables (105.6 against 31.5 uA for 0.57/0.15 um, 67.1 against 21.9 uA for 0.42/0.18 um), so a unit large enough for N = 40 at ss_cold makes too large a step at ff. The levers that the design has, and what the search run found for each, are:

- unit width and length (7 sizes): only the 0.42/0.18 um unit (N = 57) was accepted. The 0.42/0.20 um unit (N = 63) comes next, each of its candidates missing at least one row, and every candidate of the other five sizes misses the startup or error row.
- D s (1.0 or about 0.5): no candidate with the half-size direct switch was accepted. With the chosen unit, bleed and C it never settles at its worst point, errs by up to +41.5 mV and reaches an idle error of +162 mV.
- bleed (10 to 25 um): a shorter bleed draws more (iq), a longer one lifts the idle error; 20 and 25 um are accepted with the chosen unit, and 15 um fails iq (55.3 uA). Section 12 runs the bleed again for start-up with no load.
- C (32 to 38 tiles): C sets the lag of VREG behind the array, and the area row caps it at 36 tiles.

8 Slower clocks
===============

The model ran the chosen design and the same design with the half-size direct switch at 1 MHz and 100 kHz on the same grid (search run). Regulation is specified at 10 MHz; these figures are characterisation.

.. include:: tables/sizing_slow.rst

At the slower clocks a unit or the direct switch acts for a whole 1 or 10 us cycle, so VREG moves further a cycle and the running mean never settles at the worst point. With no load, each low decision lifts VREG for a whole cycle, and the idle error reaches +305 mV at 1 MHz and +427 mV at 100 kHz. The half-size direct switch halves that lift but fails the 10 MHz grid (it errs by up to +41.5 mV and never settles at its worst point), so D s is 1.0.

9 Denser probe
==============

The chosen design was also run at 11 offsets across the band (-8.7 to +13.2 mV) and four release phases (0.05, 0.3, 0.55 and 0.8 of a period), 1804 points at 10 MHz (search run). No point fails a row, and the worst points are those of the grid.

.. include:: tables/sizing_probe.rst

10 Transistor-level comparison
==============================

The model was compared once with a transistor-level run at its worst grid point, that of the error row (``python -m tahlib.sizing.compare``). The run is an ngspice transient with the controller from ``rtl/`` in d_cosim (built with ``ngspice vlnggen``), the comparator's schematic with the offset as a source in series with VREF, the array and direct switch as kit pfets with their moscaps, the bleed as the kit's res_xhigh_po_0p35, and C as the kit's MiM and moscap devices, at the case's corner. The transient's maximum step is a hundredth of the period. The first 12 words after the release must be equal, and the figures must agree within the tolerances below, which catch a factor of 2 and a swapped edge.

==================  ====================================
Figure              Allowed difference
==================  ====================================
``settle_cycles``   4 cycles plus 25% of the model's
``error_mv``        10 mV
``ripple_mv``       30% of the model's
==================  ====================================

.. include:: tables/sizing_compare.rst

The run was made again after the controller's d_cosim wrapper was changed from ports of at most 32 bits to the byte-wide ports that ``tahlib/flow/ctrl.py`` writes for both co-simulations, and gave the same figures and words (1.17 s a cycle).

11 Run times and costs
======================

11.1 Cost a cycle
-----------------

The cost of one regulator cycle on the d_cosim run of the chosen design (``python -m tahlib.sizing.compare --costs``: ``reg`` at tt and 1.8 V from reset, 24 cycles at each clock, the maximum step a hundredth of the period, one ngspice thread a run) is listed below. The three runs went side by side on the otherwise idle 8-core machine. An earlier measurement of the same runs, two at a time while the supply runs held six other cores, gave 1.96, 1.92 and 1.62 s a cycle; the budget below is weighed against those larger figures.

.. include:: tables/sizing_costs.rst

The project's cost budget allows 3.5 s a regulator cycle at every clock, with parasitics, and N at most 40 unless the sizing grid needs more. The grid needs N = 57 (section 7), and the schematic run costs 1.0 to 1.2 s a cycle at N = 57 on an idle machine and up to 2.0 s on a loaded one, so the extracted netlist has at least 1.5 s a cycle of room. The regulator's benches measure their own cost on the extracted netlist.

11.2 The study's runs
---------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Step
     - Runs and time
   * - DC sweeps
     - 40 ngspice runs a unit size (10 values of N at 4 corners), 0.3 s each
   * - Device tables
     - 406 ngspice runs over all candidates and cases, 202 s in all
   * - Search on the grid (``python -m tahlib.sizing``)
     - 168 candidates on 410 points and 3 schedules, then the fresh run, the slow clocks and the probe: 8.4 minutes on 8 workers with the device tables cached (the second run, beside the controller's flow and the supply runs on 6 workers, took 19 minutes)
   * - Controller flow at N = 57 (``make ctrl``)
     - about 2 minutes
   * - Supply runs (``python -m tahlib.sizing.supply``)
     - 22 controller runs of 49 cycles and 22 comparator runs of 20 cycles: 88 minutes on 6 workers. A controller run at N = 57 with its wires took 18 to 24 minutes, against 4.5 to 6.7 minutes at N = 32 without them.
   * - Confirmation (``python -m tahlib.sizing --confirm``)
     - 17 s on 8 workers
   * - d_cosim comparison (``python -m tahlib.sizing.compare``)
     - 96 cycles at 10 MHz in 96 s (0.98 s a cycle) on the idle machine

11.3 CI
-------

None of the study's runs is part of CI; its tests are (``tests/test_sizing_*.py``, ``tests/test_supply.py`` and ``tests/test_flow_netlist.py``, with one short supply run at tt). On a clean clone of commit 40682c1 with an empty HOME, ``.ci/run`` passed with a wall time of 540 s (524 s at commit 1fce6fe), against 281 s before the study: the controller's flow and sign-off at N = 57, and the tests (638 in 235 s), which now run after the build because some of them read the routed controller.

12 Bleed for start-up with no load
==================================

The specification's start-up row names no load, so it binds with none as well as at 0.5 mA. With the 25 um bleed that the search chose, the extracted regulator missed it: ``idle`` never settled within 96 cycles at tt and ff_cold and settled in 65 and 72 cycles at ss_hot and ss_cold. With no load only the bleed brings VREG down after each low decision, so the mean sat about half a pulse above VREF, and the start-up overshoot of 0.3 to 0.5 V took 58 to 68 cycles to bleed away. The grid had no row for start-up with no load, and it now holds ``startup_no_load``, the idle schedule's settle cycles with the start-up row's accept limit of 48 cycles. The loop model gives the extracted figures on the 25 um design (never, 66, 73 and never cycles at the four corners with an offset of 2 mV).

The model was run on the chosen unit, N and C with other bleeds and both direct switches, with the supply of the counter controller (section 6). The table below gives, for each, the bleed at 1.2 V and tt; the worst settle cycles with no load and at 0.5 mA over 56 points (the four sign-off corners at VIN 1.62 and 1.98 V, tt at 1.8 V and the five crossings, each at offsets of -3, 0, 2.35 and 5 mV, released 0.75 of a period after a rising edge); and over the whole grid of 410 points, the points past 48 cycles with no load, the worst error at 0.5 mA and the worst iq.

==================  ===========  ==============  ==============  ==============  ============  ========
Bleed, direct       Bleed at tt  No load, worst  0.5 mA, worst   No load, grid   Error, grid   iq, grid
                    (uA)         (cycles)        (cycles)        (points > 48)   (mV)          (uA)
==================  ===========  ==============  ==============  ==============  ============  ========
3 um, unit          54.91        never           34              61              29.3          84.8
4 um, unit          41.04        27              34              37              31.3          65.6
4.25 um, unit       38.60        58              34              33              29.6          62.0
4.5 um, unit        36.44        never           93              42              -34.1         58.9
5 um, unit          32.77        never           34              39              -24.8         54.7
6 um, unit          27.27        never           34              61              -30.7         47.3
8 um, unit          20.42        never           33              120             -31.5         38.5
10 um, unit         16.32        never           33              140             -33.6         34.5
15 um, unit         10.87        never           33              199             31.4          29.6
25 um, unit         6.52         never           33              379             -22.6         21.9
5 um, half          32.77        never           94              76              38.7          57.5
6 um, half          27.27        46              94              44              33.1          48.4
8 um, half          20.42        never           34              30              30.1          39.0
==================  ===========  ==============  ==============  ==============  ============  ========

Only the 4 um bleed with the unit-sized direct switch settles at all 56 points with no load and at 0.5 mA. A longer bleed leaves late excursions of the running mean at VIN 1.98 V, where one pulse of the direct switch and a unit lifts VREG most, and a shorter one draws more and still leaves points that never settle. The direct switch at twice the unit's length settles with no load with a 6 um bleed, but ``reg`` at 0.5 mA then settles only after 94 cycles at some of the points. ``python -m tahlib.sizing --bleed 4`` therefore wrote the committed choice again with a bleed of 4 um, after running it on the grid at commit db2e483. The command exits 1, as the search does when no candidate is accepted, because the design misses three of the grid's accept limits: ``startup_no_load`` at 37 of 410 points (never at tt, 1.98 V, res and cap low), the error margin (31.3 mV against 30 mV, at tt, 1.98 V, res and cap high, +13.2 mV) and the iq budget (65.6 uA at ss, 100 C, 1.98 V, res low, against 52 uA). The grid's points off the sign-off corners and crossings are not run on the extracted regulator, and these misses are listed as ``miss:ldo_sizing_grid_bleed``. The bleed also takes the 8 uA that the study kept of the iq row for the phase 2 bandgap.

The supply figures of section 6 were measured again at commit db2e483 for the counter controller that replaced the shift register after the search (``python -m tahlib.sizing.supply``, 38.6 minutes on 4 workers). At tt, 1.8 V and 10 MHz the controller draws 6.60 uA where the shift register drew 26.6 uA, and 5.44 to 9.25 uA over the other conditions (``tahlib/sizing/supply.json``). The tables of sections 5 and 6 are those of the search run, with the shift register's supply.
