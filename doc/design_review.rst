===================
Design review table
===================

The design was reviewed once before any cell was drawn, and findings R1 to R12 came out of that review. The table below gives each finding with its severity, the fix that the design now carries, and the test or run that covers it. A covering test that does not exist yet is marked "not built yet" with the release step that builds it.

1 Findings of the first review
==============================

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30

   * - Id
     - Severity
     - Fix
     - Covered by
   * - R1
     - serious
     - The ``load`` bench applies 1 mA from reset and opens the droop window 48 cycles later, so the array has added its units before imax is measured. The load step is used only for undershoot.
     - ldo ``spec:imax`` at the four corners, VIN 1.62 V: ``signoff run signoff/ldo.toml`` at commit 41bad1f gives a droop of at most 4.77 mV (tt) against 40 mV. At ss_cold the 1 mA start settles only at about cycle 48, as the window opens (regulator datasheet, section 4.2).
   * - R2
     - serious
     - A settled regulator gives a slightly negative droop, so ``load`` lists ``droop_1ma_mv`` and ``undershoot_mv`` in ``as_printed``.
     - ``signoff/ldo.toml`` lists both figures of ``load`` in ``as_printed``, and ``signoff run signoff/ldo.toml`` at commit 41bad1f gives droops of -2.51 to 4.77 mV, three of them negative. ``tests/test_ldo_post.py`` prints a negative droop from a waveform held above VREF.
   * - R3
     - serious
     - Every regulator bench loads VREG with the compliant sink I = IL min(1, max(V(VREG), 0) / 0.2 V) in place of an ideal sink.
     - The three decks of ``benches/ldo/`` load VREG with that sink. ``tests/test_ldo_post.py`` fails a waveform that reaches -0.301 V and passes one at -0.299 V. ``signoff run signoff/ldo.toml`` at commit 41bad1f runs every bench at 10 MHz and ``reg`` also at 1 MHz and 100 kHz; ``load`` and ``idle`` at the slower clocks were run with ``signoff sim`` for their costs (regulator datasheet, section 6.2). The lowest VREG after the release in any of that run's benches is 6 mV, at the load step of ``load`` at ss_cold.
   * - R4
     - serious
     - ``settle_cycles`` uses the 8-cycle running mean of VREG. The sizing study chooses N, D and C with a cycle-level loop model at every corner.
     - The sizing study's loop model computes ``settle_cycles`` from the 8-cycle running mean and chose N, D and C on a grid at every corner (power array sizing datasheet, sections 3 to 5), and its d_cosim run at the error row's worst point settled in 19 cycles as the model did (section 10). ldo ``spec:startup``: ``signoff run signoff/ldo.toml`` at commit 41bad1f settles in 21 to 32 cycles at the four corners, and the loop model gives the same settle cycles at every corner (regulator datasheet, section 5.1).
   * - R5
     - serious
     - The ``decide`` bench finds the trip point of the extracted comparator first and applies the overdrive about it. The sign check is made at +/-20 mV about zero.
     - comparator ``spec:delay`` and ``spec:supply_current``: ``signoff run signoff/comparator.toml`` finds the trip point of the extracted netlist at each corner (about +2.3 mV of systematic offset from wiring) and meets both rows at four corners. ``tests/test_comparator_benches.py`` runs the bench on a stand-in with a 5.2 mV offset, which decides at +/-1 mV about its trip point, and shows the sign check failing at 21 mV.
   * - R6
     - serious
     - The regulator bench is split into ``reg``, ``load`` and ``idle``, CI runs the short form, the four configurations run side by side, and each run has a cost budget.
     - ``.ci/run`` prints its wall time, and each datasheet records its runs' times. The regulator datasheet, section 6, gives each bench's cost a cycle at 10 MHz, 1 MHz and 100 kHz and CI's wall time with the planted fault, 3034 s on 8 cores at commit 1ab4ffe and 8050 s on two cores at commit f50ed1b, against the 60-minute limit, which the two-core run misses (``miss:ci_two_cores``). One cycle costs more than the 3.5 s budget (``miss:ldo_cycle_cost``).
   * - R7
     - serious
     - ``mim_tile`` is a 2 x 2 array over one shield with its unit spacing as a parameter, so that the fault ``cut_mim_spacing`` has a spacing to cut in release 1.
     - primitives ``faults``: ``signoff run signoff/primitives.toml`` plants ``cut_mim_spacing`` (unit spacing 0.8 um) and ``drc`` of ``mim_tile`` fails on four capm.2a violations. ldo ``faults``: ``signoff run signoff/ldo.toml`` plants the same spacing in the regulator's ``decap_tile`` and ``drc`` of ``ldo`` fails on 60 capm.2a violations (regulator datasheet, section 3.3).
   * - R8
     - serious
     - Each failing item of a configuration that has run stands on its own pending row, and the lock is narrowed after each first run.
     - ``signoff run`` checks the lock on every configuration. The primitives and comparator configurations have run, and ``signoff/pending`` lists each of their failing items on its own row with no ``primitives:*`` or ``comparator:*`` row.
   * - R9
     - minor
     - The regulator streams the controller from its DEF with the kit's cell GDS, because the flow's copy of several cells breaks Magic's licon.8a rule.
     - ldo ``drc``: ``signoff run signoff/ldo.toml`` finds no violation of the kit's KLayout deck or of Magic's full rules in the regulator, whose controller ``tahlib/flow/stream.py`` streams from the DEF with the kit's cell GDS (regulator datasheet, section 3). ``tests/test_stream.py`` compares every streamed cell with the kit's.
   * - R10
     - minor
     - The controller registers on the falling edge, half a cycle after the comparator decides.
     - ldo_ctrl ``slack``: ``signoff run signoff/ldo_ctrl.toml`` times ``cmp`` from the rising edge to the falling-edge registers with an input budget of 20 ns, and gives a setup slack of 26.7 ns at ss_100C_1v60 and a hold slack of 0.126 ns at ff_n40C_1v95. The ldo benches run the routed controller at transistor level, and ``signoff run signoff/ldo.toml`` at commit 41bad1f meets every binding row at every corner.
   * - R11
     - minor
     - The stretch row undershoot stays listed as unmet at about 100 pF, with the analysis and the best figure.
     - ldo ``spec:undershoot``: ``signoff run signoff/ldo.toml`` at commit 41bad1f gives 1030 to 1089 mV against 300 mV, listed as ``miss:ldo_undershoot`` with the analysis (regulator datasheet, section 4.3).
   * - R12
     - minor
     - The compliant sink of R3 gives start-up a finite operating point with the load present from time zero.
     - ldo ``spec:startup`` and ``spec:imax``: every deck starts from VREG at 0 V with its load present from time zero (``idle`` has none), and ``signoff run signoff/ldo.toml`` at commit 41bad1f settles at every corner. Left free, the operating point put VREG at -292 V at ss_cold with the 1 mA load, so the decks set ``.ic v(VREG)=0`` (regulator datasheet, section 4.1).

2 Later findings
================

A second reading of the design and the specification, made without simulation, gave R13. The first review of the built cells gave R14, and a third reading of the comparator, bench and verification sections gave R15 to R17. The table below gives each with its fix and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30

   * - Id
     - Severity
     - Fix
     - Covered by
   * - R13
     - serious
     - With no load nothing discharges VREG, so the regulator gets a bleed from VREG to VSS of at least ten times the array's off-state leakage at ff, 100 C and 1.98 V, counted within iq, and ``idle`` also prints ``error_mv`` under an own row.
     - ``make cases`` runs ``tests/cases/review/idle_no_bleed.sp``: 32 unit switches with their gates at VIN, 100 pF and no load, VREG starting at 1.35 V, ff at VIN 1.98 V. With the switch at L = 0.20 um, VREG rises at 100 C by 100 mV in 1.6 ms and reaches 1.63 V after 5 ms. At -40 C it moves 1.2 mV in 1 ms. At L = 0.18 um the same run gave 100 mV in 0.31 ms. The bleed is res_xhigh_po_0p35 at L 4 um (41.0 uA at 1.2 V and tt), counted within iq in the sizing study's loop model. The search chose 25 um, and 4 um was set for start-up with no load (power array sizing datasheet, section 12). The bleed is drawn in ``power_array``, and primitives ``spec:array_leakage`` holds the array's off-state VIN current at a tenth of the bleed or less at ff, 100 C and 1.98 V: 26 nA, 0.074% of the bleed's 35.67 uA, in ``signoff run signoff/primitives.toml`` at commit 2b964dc (primitives datasheet, section 12). ``spec:array_bleed`` holds the bleed within the range that the loop model ran with. ldo ``spec:idle_error`` and ``spec:iq``: ``signoff run signoff/ldo.toml`` at commit be0031e gives an idle error of 5.9 to 20.2 mV and iq of 43.2 to 59.7 uA at the four corners.
   * - R14
     - minor
     - The unit switch is drawn at L = 0.20 um, and the fast, hot, high-supply case is kept as an own corner and row of the primitives configuration.
     - primitives ``spec:unit_leakage_hot`` at the own corner ff_hot_high (ff, VIN 1.98 V, 100 C, res and cap high): 0.232 nA extracted, against 1.31 nA at 0.18 um from ``tests/cases/crossings/switch_length_leakage_ff.sp``. ``make crossings`` runs every block's shortest bench at the five crossings of the specification's ranges, fast and hot on high supply among them, and gives 0.232 nA there (primitives datasheet, section 11).
   * - R15
     - serious
     - The own idle row holds the no-load error between -40 and +150 mV with a stretch row at +/-40 mV, and the sizing study's loop model runs no load at ff, -40 C and 1.98 V.
     - The sizing study runs ``idle`` at every corner and crossing of its grid, ff at -40 C and 1.98 V among them, and its accepted design holds the idle error within -40 to +150 mV and iq within 52 uA at every point (power array sizing datasheet, sections 4 to 6). ldo ``spec:idle_error`` and the stretch row ``idle_error_tight`` hold at every corner in ``signoff run signoff/ldo.toml`` at commit be0031e (5.9 to 20.2 mV) with the 4 um bleed. With it the study's grid misses its own iq budget of 52 uA (``miss:ldo_sizing_grid_bleed``).
   * - R16
     - serious
     - The offset search spans +/-0.3 V in at least 15 steps, and the pair's sides have their own widths so that the half-width patch changes one side.
     - comparator ``faults:half_width_input`` fails ``spec:offset_band`` in ``signoff run signoff/comparator.toml``, with an offset mean of 99.2 mV at tt, 112.6 mV at ss_hot and 86.3 mV at ff_cold, all inside the search range (which spans -0.3 to +0.31 V in 16 steps). ``tests/test_comparator_benches.py`` shows the search failing just past each end of its range. The ldo entry of the fault fails the own row ``spec:error_tt`` in every CI run, with 81.01 mV against 40 mV at commit 1ab4ffe (regulator datasheet, section 3.3, and R33).
   * - R17
     - serious
     - The offset sigma is budgeted at 4.3 mV with a share for the latch, whose area is bought with width, and offset and delay are confirmed at ss, -40 C and 1.62 V.
     - The comparator sizing runs (comparator datasheet, section 3) and ``signoff run signoff/comparator.toml``: offset sigma 3.35 to 3.65 mV, band -8.7 to +13.2 mV, and delay 1.40 ns at the own corner ss_cold (ss, VIN 1.62 V, -40 C), which CI runs. ``make crossings`` gives an offset sigma of 2.99 mV over 10 samples and the same 1.40 ns at the slow, cold crossing (comparator datasheet, section 8).

3 Findings of the release 2 review
==================================

The review of the release 1 cells gave R18, checked by hand on the kit's Magic capacitance table, and a reading of the sizing, bench and budget sections with the release 1 figures gave R19 to R22. A review of the regulator's corners before the sizing study gave R23 and R31, from kit ngspice runs of one pfet_01v8. The table below gives each with its fix and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30

   * - Id
     - Severity
     - Fix
     - Covered by
   * - R18
     - serious
     - The met2 shield of ``mim_tile`` gave 5.24% at ff_cold in sign-off and 5.98% in Magic's high-cap extraction against the 5% limit, because met3 over met2 is 131 aF/um2 at high cap, 5.9% of the MiM at any unit size. The shield is on met1 (45.2 aF/um2 at high cap), with no met2 between it and the plates.
     - primitives ``spec:mim_bottom_parasitic`` and ``spec:mim_bottom_parasitic_4x4``: ``signoff run signoff/primitives.toml`` gives 1.67% to 2.11% on the 2 x 2 tile and 1.64% to 2.07% on the 4 x 4 tile at every corner, and ``make crossings`` at most 2.11% and 2.07% (at slow_passives). Magic's hrhc extraction gives 2.10% (primitives datasheet, section 5.3).
   * - R19
     - serious
     - The sizing study computes ``settle_cycles`` and ``error_mv`` as the benches do over a grid of offsets across the measured band, bleed and C extremes and reset phase, at every corner and crossing, and accepts only where the worst point settles within 48 cycles and errs by at most 30 mV. The unit width and length are its levers.
     - The sizing study (power array sizing datasheet, sections 4 to 7): 168 candidates on 410 grid points at 10 MHz, two accepted. Every 0.57/0.15 um candidate (N = 40) fails, and the chosen 0.42/0.18 um unit at N = 57 meets every row, with a denser probe of 1804 points and no failure. Its d_cosim run at the error row's worst point gave -22.5 mV against the model's -22.6 mV. ldo ``spec:startup``, ``spec:error`` and ``spec:error_mismatch``: ``signoff run signoff/ldo.toml`` at commit 41bad1f settles in at most 32 cycles with an error of -15.4 to 6.4 mV, and -1.3 to 6.0 mV over three mismatch samples.
   * - R20
     - serious
     - The regulator benches set the maximum step to a hundredth of the clock period with the clock edges as breakpoints, and every change that adds regulator runs measures the cost a cycle at all three clocks.
     - The sizing study's d_cosim runs use that step, and their cost a cycle at 10 MHz, 1 MHz and 100 kHz is in the power array sizing datasheet, section 11. The regulator's decks set the same step and breakpoints, and their cost a cycle at all three clocks is in the regulator datasheet, section 6.2.
   * - R21
     - minor
     - The loop model also runs at 1 MHz and 100 kHz, D s is at most one unit, the own idle row is held at 10 MHz, and the datasheet states that regulation is specified at 10 MHz.
     - The sizing study (power array sizing datasheet, section 8): the chosen design and its half-size direct switch rival at 1 MHz and 100 kHz on the whole grid. ``make characterise`` is not built yet (release 2, regulator characterisation).
   * - R22
     - minor
     - The shield check took the whole merged met3 touching a capm as the bottom plate, so a met3 strap leaving a tile would need shield along its length. The plate is now the capm grown by the met3 enclosure.
     - ``tests/test_ring_check.py``: a met3 strap leaving the plate passes, a shield on met2 alone fails, met2 between the plate and the shield fails, and margins of 1.0 um and 0.995 um pass and fail. ``make check-rings`` passes on every built cell, the regulator among them, whose met3 bar from the tile's bottom plate to the array leaves the plate without a shield under it. ``tests/test_ldo.py`` checks that the bar leaves the plate and that the ring check passes on ``ldo``.
   * - R23
     - serious
     - The regulator's locked limits add the corner ss_cold (ss, 1.62 V, -40 C, res and cap high), at which every regulator row runs. The sizing study sweeps the slow, cold crossing.
     - The sizing study's DC sweeps run at ss_cold, which is the worst corner of every unit size, and its fresh run gives 1.313 mA there at N = 57 (power array sizing datasheet, section 2). primitives ``spec:array_imax`` runs at an own corner ss_cold, where the extracted array with wire and contact resistance gives 1.308 mA, 2.1% under the model (primitives datasheet, section 12). ldo ``spec:imax`` runs at ss_cold, where ``signoff run signoff/ldo.toml`` at commit 41bad1f gives a droop of -2.30 mV at 1 mA.
   * - R31
     - minor
     - The unit's length is a lever beside its width, and the study weighs N against the controller's size and the cost a cycle.
     - The sizing study weighed three lengths (0.15, 0.18 and 0.20 um) at W 0.42 and 0.57 um. The 0.57/0.15 um unit reaches 1.3 mA at N = 40 but fails the loop grid, so N is 57; the controller grows to 119.68 x 60 um and its d_cosim cost a cycle is in the power array sizing datasheet, section 11. primitives ``spec:array_imax`` gives at least 1.308 mA at every corner and ``spec:array_leakage`` 0.47% of the bleed at ff, 100 C and 1.98 V on the extracted array (primitives datasheet, section 12).

4 Findings of the regulator review
==================================

A review of the landed regulator at commit 416cc9b gave R32 to R35, from a clean-clone run of ``.ci/run``, short runs of the extracted ``reg`` deck with ngspice's own accounting and kit runs of single devices. A reading of the sections that they changed gave R36 to R45. R35 and R39 to R44 concern the bandgap and its primitives and are entered with them. The table below gives the others with their fix and what covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30

   * - Id
     - Severity
     - Fix
     - Covered by
   * - R32
     - serious
     - The kit's density rules are upper bounds on the finished block's outline, and the decoupling tile's met1 shield alone covered 58.5% of it, which held met1 at 65.3% against 60%. The shield is drawn on met1 and met2 joined by via1, with 2291 um2 of it on met2, and every layer is kept at least one point under its bound.
     - ldo ``drc``: ``signoff run signoff/ldo.toml`` at commit f50ed1b in CI passes every density rule, with met1 at 57.03%, met2 11.75%, met3 58.99% and met4 57.38% (regulator datasheet, section 3.2, with each layer's area by part from ``python -m tahlib.layers``). primitives ``spec:tile_bottom_parasitic``: ``signoff run signoff/primitives.toml`` at commit f50ed1b in CI gives 2.12% to 2.68% (ff_cold) against 5% and a density of 104.4% to 104.6% of the study's, and ``make crossings`` at the same commit at most 2.68% (slow_passives). The 4 x 4 MiM row gives 1.64% to 2.07%, as before. ``tests/test_layers.py`` checks the per-part areas on a built layout.
   * - R33
     - serious
     - The half-width fault targets the own binding row ``error_tt``, which holds the locked error limits at tt alone, while the locked row ``error`` still runs at every corner. The fault is planted in every CI run.
     - ldo ``faults:half_width_input``: ``signoff run signoff/ldo.toml`` at commit f50ed1b in the two-core CI run: the planted copy gives 81.01 mV against at most 40 mV and never settles, and ``.ci/run`` prints what caught each fault. The fault's build took 8 s and the fault check 832 s (regulator datasheet, section 3.3).
   * - R34
     - serious
     - The regulator's cost is held in throughput. A cycle's cost is measured alone and side by side with ngspice's own accounting, CI's wall time is measured on 8 cores and on two with ``taskset -c 0,1``, and a larger maximum step is kept only where every figure of ``reg``, ``load`` and ``idle`` at tt and ff_cold agrees with the hundredth-period run.
     - ``benches/ldo/agree.py`` and ``benches/ldo/anatomy.py`` with ``tests/test_ldo_agree.py`` and ``tests/test_ldo_anatomy.py``. A 50th of the period failed the agreement rule at ``load`` ff_cold (9 of 104 decisions and the droop by 2.6 mV) and a 25th at ``idle`` ff_cold (0.103 mV), so the step stays a hundredth (regulator datasheet, section 5.6). ``.ci/run`` on clean clones took 3034 s on 8 cores at commit 1ab4ffe and 8050 s on two cores at commit f50ed1b, both with the fault (regulator datasheet, section 6.5); the two-core run misses 60 minutes (``miss:ci_two_cores``).
   * - R36
     - serious
     - A shield is closed when the union of its met1 and met2 covers every grown plate and every piece is joined through via1 to the tile's VSS. ``mim_tile`` takes its met2 share as a parameter, so the regulator's tiles stay its instances and ``cut_mim_spacing`` still takes its spacing from ``mim_tile``.
     - ``tests/test_ring_check.py`` and ``tests/test_shield.py``: the two-layer tile as drawn passes, and a met2 piece whose via1 is removed, a met2 piece elsewhere, a short and a gap in the union under a plate each fail (``tests/cases/rings/layouts.py``). ``make check-rings`` passes on every built cell in CI at commit f50ed1b, the regulator's 36 MiM units among them. ldo ``faults:cut_mim_spacing`` and primitives ``faults:cut_mim_spacing``: at commit f50ed1b in CI the regulator's copy fails drc on 60 capm.2a violations and the primitives copy on 4 in ``mim_tile``.
   * - R37
     - serious
     - The budget is kept in regulator cycles at measured throughput, the fault targets one run at tt, and ``ldo_ref`` waits until the measured CI with the fault, plus its 768 cycles at the measured throughput, comes to at most 50 minutes on 8 cores. The cycle's anatomy is measured.
     - Regulator datasheet, sections 6.3 to 6.5. CI with the fault took 3034 s on 8 cores at commit 1ab4ffe, past 45 minutes, because the fault's single run follows the benches (``miss:ci_fault_eight_cores``), so ``ldo_ref`` is not filed.
   * - R38
     - minor
     - The two-layer shield is used, and a larger outline would only add margin: at the area row's 30000 um2 the met1 shield alone would still give 60.3%.
     - ldo ``drc`` with density, as in R32. The outline stays 27691 um2, the bounding box of the parts.
   * - R45
     - minor
     - The throughput of side-by-side runs is measured, and the regulator's layout checks are counted as drc, lvs, pex and the faults.
     - Regulator datasheet, section 6.4. A copy of ``reg`` at tt costs 7.61 s a cycle alone, 7.77 to 8.67 s with 6 to 8 runs on the machine and 8.05 to 8.26 s as one of 8 copies on a quiet machine, so 8 side-by-side runs give 7.5 times the throughput of one, not the 2.2 of the earlier estimate. The regulator's layout checks in CI are drc, lvs, pex and the five faults.

5 Findings after sign-off
=========================

Rows run on the signed-off regulator gave the findings below.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30

   * - Id
     - Severity
     - Fix
     - Covered by
   * - S1
     - serious
     - With no load only a 6.5 uA bleed pulled VREG down, so start-up missed 64 cycles. The bleed is now 4 um (41 uA at tt).
     - ldo ``spec:startup_no_load``: 20 to 27 cycles at commit be0031e.
   * - S2
     - minor
     - iq over cycles 64 to 96 read up to 3 uA off. It is now averaged over whole periods of the no-load limit cycle, and the row iq_hot runs ff at 100 C.
     - ldo ``spec:iq_hot``: 60.30 uA, listed as unmet.
