===================
Design review table
===================

The plan was reviewed once before design work, and findings R1 to R12 came out of that review. The table below gives each finding with its severity, the fix that the plan now carries, and the test or run that covers it. A covering test that does not exist yet is marked "not built yet" with the step of the plan's order of work that builds it.

1 Findings of the first review
==============================

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30

   * - Id
     - Severity
     - Fix in the plan
     - Covered by
   * - R1
     - serious
     - The ``load`` bench applies 1 mA from reset and opens the droop window 48 cycles later, so the array has added its units before imax is measured. The load step is used only for undershoot.
     - ldo ``spec:imax`` at three corners, VIN 1.62 V. Not built yet (release 2, regulator benches).
   * - R2
     - serious
     - A settled regulator gives a slightly negative droop, so ``load`` lists ``droop_1ma_mv`` and ``undershoot_mv`` in ``as_printed``.
     - ldo ``spec:imax``, and a test of the bench post-processing with a negative droop. Not built yet (release 2, regulator benches).
   * - R3
     - serious
     - Every regulator bench loads VREG with the compliant sink I = IL min(1, max(V(VREG), 0) / 0.2 V) in place of an ideal sink.
     - ldo benches at 100 kHz, 1 MHz and 10 MHz, and a bench test that VREG never falls below -0.3 V. Not built yet (release 2, regulator benches).
   * - R4
     - serious
     - ``settle_cycles`` uses the 8-cycle running mean of VREG. The sizing study chooses N, D and C with a cycle-level loop model at every corner.
     - ldo ``spec:startup``, and the loop model against one d_cosim run. Not built yet (release 2, sizing study and regulator benches).
   * - R5
     - serious
     - The ``decide`` bench finds the trip point of the extracted comparator first and applies the overdrive about it. The sign check is made at +/-20 mV about zero.
     - comparator ``spec:delay`` and ``spec:supply_current``. Not built yet (release 1, comparator with its benches).
   * - R6
     - serious
     - The regulator bench is split into ``reg``, ``load`` and ``idle``, CI runs the short form, the four configurations run side by side, and each run has a cost budget.
     - ``.ci/run`` prints its wall time (built in release 1, step 1). Per-run times are recorded in each datasheet, so far for the primitives' benches and faults in the primitives datasheet.
   * - R7
     - serious
     - ``mim_tile`` is a 2 x 2 array over one shield with its unit spacing as a parameter, so that the fault ``cut_mim_spacing`` has a spacing to cut in release 1.
     - primitives ``faults``: ``signoff run signoff/primitives.toml`` plants ``cut_mim_spacing`` (unit spacing 0.8 um) and ``drc`` of ``mim_tile`` fails on four capm.2a violations. The ldo ``faults`` entry is not built yet (release 2, regulator layout).
   * - R8
     - serious
     - Each failing item of a configuration that has run stands on its own pending row, and the lock is narrowed after each first run.
     - ``signoff run`` checks the lock on every configuration. The primitives configuration has run, and ``signoff/pending`` lists each of its failing items on its own row with no ``primitives:*`` row.
   * - R9
     - minor
     - The regulator streams the controller from its DEF with the kit's cell GDS, because the flow's copy of several cells breaks Magic's licon.8a rule.
     - ldo ``drc``. Not built yet (release 2, regulator layout).
   * - R10
     - minor
     - The controller registers on the falling edge, half a cycle after the comparator decides.
     - ldo_ctrl ``slack`` and the ldo benches. Not built yet (release 2, controller).
   * - R11
     - minor
     - The stretch row undershoot stays listed as unmet at about 100 pF, with the analysis and the best figure.
     - ldo ``spec:undershoot``, printed. Not built yet (release 2, regulator benches).
   * - R12
     - minor
     - The compliant sink of R3 gives start-up a finite operating point with the load present from time zero.
     - ldo ``spec:startup``. Not built yet (release 2, regulator benches).

2 Cases of the second review
============================

The second review read the plan and the specification without simulating. Each case that held for the plan is entered below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - What holds
     - Run that shows it
     - Fix and cover
   * - 1
     - With no load the plan has no path from VREG to VSS. Once the controller has turned every switch off after an overshoot, array leakage holds VREG up or pulls it towards VIN, and the ``idle`` bench would still pass on its low ``iq_ua``.
     - ``make cases`` runs ``tests/cases/review/idle_no_bleed.sp``: 32 unit switches of release 1, step 1 with their gates at VIN, 100 pF and no load, VREG starting at 1.35 V, ff at VIN 1.98 V. At 100 C VREG rises by 100 mV in 0.31 ms and reaches 1.63 V after 1 ms. At -40 C it moves 1.2 mV in 1 ms, so it stays where the overshoot left it.
     - Not built yet (release 2, regulator layout and benches). The regulator needs a bleed from VREG to VSS, counted within the iq limit and stronger than the array's leakage at ff, 100 C and 1.98 V, and the ``idle`` bench must fail unless VREG returns to VREF. Both are held in the ``cell:ldo`` row of the pending list.
