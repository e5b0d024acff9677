=====================
Comparator datasheet
=====================

The comparator decides on each rising clock edge whether VREG (INP) is above VREF (INN), and holds the decision on OUT until the next rising edge. It is a StrongARM latch followed by a NAND set-reset latch, drawn by ``tahlib/cells/comparator.py`` from the primitive generators, with its schematic typed out from the same parameter table by ``netlists/generate.py``. Every figure below names the run that gave it. The sign-off run is ``signoff run signoff/comparator.toml`` (signoff 1.6c), which extracts with Magic, parasitics "c", and simulates the extracted netlist.

1 Design
========

1.1 Circuit
-----------

While CLK is low, four PMOS switches hold both pair drains (DA, DB) and both latch outputs (XL, XR) at VIN, and the tail is off. When CLK rises the tail turns on, and the NMOS input pair discharges DA and DB at rates set by INP and INN. The cross-coupled NMOS and PMOS then regenerate the difference until one output is at VSS. XL falls when INP is above INN. The input pair is NMOS because the common mode of 1.2 V leaves only 0.42 V of source-gate voltage for a PMOS pair at VIN 1.62 V.

Each latch output drives two inverters in series, and the second inverter drives one input of a NAND set-reset latch, so OUT is set when XL falls and cleared when XR falls. While both outputs are reset high the NAND latch holds, so OUT keeps its value for the whole cycle. An output inverter on each NAND gate gives OUT, and its twin on the other gate keeps the loads of both gates equal.

The inverters between the StrongARM and the NAND latch are there because of hysteresis. The input load of a NAND gate depends on the state that the latch holds, so with the gates on the latch outputs directly the trip point moved towards the last decision. ``tests/cases/comparator/hysteresis.sp`` finds the trip point after a first decision at +50 mV and at -50 mV, on the schematic with the benches' integration settings. With the set and reset inputs on the upper NMOS of each NAND stack the trip point moved by +/-6.9 mV at tt and ss at 100 C and +/-7.5 mV at ff at -40 C. On the lower NMOS it moved by +/-0.47, +/-0.27 and +/-0.95 mV, as much as the 1 mV overdrive of the ``decide`` bench. Behind the inverters, and still on the lower NMOS, it does not move at the probe's resolution of 2.4 uV at any of the three. ``make cases`` runs the probe at tt on the present schematic. The other corners ran on copies of the probe with their models, temperature and supply, and the two earlier schematics on edited copies of ``netlists/comparator.spice``, none of which are kept.

1.2 Devices
-----------

The device sizes come from the parameter table of ``tahlib/cells/comparator.py``, which takes the NAND latch's sizes from the table of ``tahlib/cells/nand_latch.py``, and are listed below. W is the width of one finger. Every device with more than one finger has an even count, so that it is its own mirror image in the layout.

==================  ======  ======  =======  ==========================================
Device              Type    W (um)  L (um)   Fingers
==================  ======  ======  =======  ==========================================
Input pair, side A  nfet    3.0     0.5      4 (two units of 2, ABBA, INP)
Input pair, side B  nfet    3.0     0.5      4 (two units of 2, INN)
Pair dummies        nfet    3.0     0.5      1 at each end, shorted to VSS
Tail                nfet    2.0     0.2      2
Latch NMOS          nfet    3.0     0.18     2 a side
Latch PMOS          pfet    3.0     0.18     2 a side
Reset switches      pfet    0.5     0.15     2 each, on XL, XR, DA and DB
Inverters, NAND     nfet    1.0     0.15     1 each (eight devices)
Inverters, NAND     pfet    1.0     0.15     1 each (eight devices)
Output inverters    nfet    1.0     0.15     1 each (two devices)
Output inverters    pfet    2.0     0.15     1 each (two devices)
==================  ======  ======  =======  ==========================================

1.3 Pins
--------

The pins are labelled on metal in the top cell as follows.

=====  =====  ======================================================
Pin    Layer  Function
=====  =====  ======================================================
CLK    met3   clock, decides on the rising edge
INP    met2   positive input (VREG), left edge
INN    met2   negative input (VREF), right edge
OUT    met2   high when INP was above INN at the last rising edge, top edge
VIN    met1   supply, the n-well rings
VSS    met1   ground, the p-tap rings, bottom side
=====  =====  ======================================================

1.4 Layout
----------

The cell measures 13.67 um by 31.12 um, and the sign-off run reports ``comparator.area_um2`` as 425.41 against the area budget of 1200 um2. Four rings of one width are stacked. The lowest p-tap ring holds the tail, the input pair as ``cc_pair`` draws it (without its own ring) and the latch NMOS. The n-well ring above holds the latch PMOS and the four reset switches. The NAND latch block (``tahlib/cells/nand_latch.py``) sits on top in a p-tap ring and an n-well ring of its own. ``make check-rings`` finds every NMOS in a closed p-tap ring and every PMOS in a closed n-well ring. Met2 straps up the ring sides join the n-well rings (left) and the p-tap rings (right).

Every device is placed mirror-symmetrically about the axis of the input pair. DA and DB rise on met4 from the pair's drain tracks to the latch NMOS sources and their reset switches, XL and XR join the NMOS and PMOS drains on met2, and the cross-coupled gates meet on two met3 wires that cross the axis at two heights. The remaining asymmetries are the heights of the two drain tracks of the pair and of the two crossing wires, and the clock wire, which reaches the tail from the left. The extracted wiring on DA and DB differs by 0.23 fF (7.67 and 7.44 fF) and on XL and XR by 0.16 fF (11.52 and 11.36 fF). LVS matches 46 devices and 6 ports.

2 Benches
=========

Both benches are in ``benches/comparator/`` and drive the comparator from ideal sources with a 100 ps clock edge. They resolve inputs of well under 1 mV, so ``signoff/comparator.toml`` runs them with gear integration and reltol 1e-4. At the default settings trapezoidal integration rang by about 1 mV on the latch nodes, and an input of 0.5 mV was decided both ways in successive cycles.

``offset.sp`` holds the differential input for two cycles of a 10 MHz clock and reads OUT at the end of the second. A bisection from -0.3 V to +0.31 V halves the bracket 16 times, to 9.3 uV, and prints ``vos_mv``. The bracket is off centre so that no trial falls exactly on zero, where a symmetric schematic never leaves its metastable point. The bench ends with an error if OUT is not high at the upper end and low at the lower end, or if OUT ends a trial between 20% and 80% of VIN. No measure can fail during the search, so the bench lists no ``may_fail``.

``decide.sp`` finds the trip point with the same search, then alternates the input by {overdrive_mv} about it at {fclk_mhz}, changing it in the middle of each reset phase. ``delay_ns`` is the worse of the delays from the clock's half-way point to OUT crossing half of VIN in cycle 3 (OUT rising) and cycle 4 (OUT falling). ``ivin_ua`` is the mean VIN current over cycles 2 to 4. Last, the bench applies +20 mV and then -20 mV about zero, and ends with an error unless OUT is high for the first and low for the second.

On this machine one extracted run of ``offset.sp`` takes 5.7 s and one of ``decide.sp`` 6.1 s, on one core with the machine otherwise idle (``ngspice -b run.sp`` in the run folders of the sign-off run). ``tests/test_comparator_benches.py`` runs both decks on a behavioural stand-in (``tests/cases/comparator/standin.spice``). It covers an offset found to 0.02 mV, offsets just inside and just past each end of the range, a comparator stuck low, one at half of VIN and one of inverted sense, a missing netlist, unequal rise and fall delays in both orders, the supply current of a known load, and the sign check just inside and just past 20 mV.

3 Sizing
========

The sizes were chosen from the runs below, all on the schematic. Sigma is ``signoff sim signoff/comparator.toml offset --schematic --corner tt --at vdd=1.62 --at vcm=1.2 --samples 40``. The delay is ``signoff sim signoff/comparator.toml decide --schematic`` at the three sign-off corners and at the own corner ss_cold (ss, VIN 1.62 V, -40 C). Each point ran on a copy of the tree whose parameter table changed only in the parameters named, with its schematic written again by ``netlists/generate.py``. Point A, which was chosen, had one reset finger of 1.0 um in place of the present two of 0.5 um. The schematic of the final table gives 3.54 mV and 0.43 to 0.85 ns.

=====  ==================================  ===========  ==========  ============  ============  ===========
Point  Change from the table above         Sigma (mV)   Mean (mV)   Delay, tt     Delay, ss     ivin, tt
                                                                    (ns)          -40 C (ns)    (uA)
=====  ==================================  ===========  ==========  ============  ============  ===========
A      none                                3.51         -1.00       0.43          0.85          1.82
B      latch 1.0/0.15, 1 finger            6.52         -2.45       0.36          0.54          1.36
C      latch 2.0/0.5, 1 finger             3.83         -1.39       1.06          1.39          1.85
D      latch 2.0/1.0, 2 fingers            4.07         -1.06       3.38          19.65         2.97
E      latch 3.0/0.18, 4 fingers           3.20         -0.79       0.48          1.06          2.36
F      pair 6.0/0.5 a side                 2.44         -0.69       0.45          0.72          2.62
G      latch 1.5/0.18, 2 fingers           4.45         -1.24       0.40          0.70          1.55
=====  ==================================  ===========  ==========  ============  ============  ===========

Minimum latch devices (B) miss the sigma limit, and long ones (D) take 19.7 ns to decide at ss and -40 C. Buying the latch area with width (A, E, G) keeps the delay under 1.1 ns. A meets the design target of 4.3 mV with the pair at its representative size, and E and F show what width in the latch and in the pair buy beyond it.

4 Sign-off figures
==================

The figures of ``signoff run signoff/comparator.toml`` at each corner are listed below, on the extracted netlist. The offset rows use 40 samples at VIN 1.62 V and a common mode of 1.2 V, and the decision rows a 1 mV overdrive at 10 MHz and 1.2 V. The corner ss_cold (ss, VIN 1.62 V, -40 C, res and cap typical) is an own corner of ``signoff/comparator.toml``, where the latch regenerates slowest, and only the delay and supply_current rows run there. The row offset_sigma_1v5 is a stretch row at VIN 1.5 V and 10 samples.

.. include:: tables/comparator_figures.rst

The limits are a sigma of at most 6 mV, a band within +/-18 mV, a delay of at most 10 ns and a current of at most 10 uA, and 6 mV for the stretch row. The checks of the run ended as follows, with SIGNOFF PASS.

.. include:: tables/comparator_checks.rst

The whole run took 2 min 4 s of wall time on 8 cores, of which the 134 bench runs took 63 s and the fault 60 s.

5 Monte Carlo
=============

The 40 samples of each corner in the sign-off run give the statistics below. The figures are read from the ``vos_mv`` of every sample's run log.

=========  ==========  ===========  ===========  ==============
Corner     Mean (mV)   Sigma (mV)   Least (mV)   Greatest (mV)
=========  ==========  ===========  ===========  ==============
tt         2.292       3.555        -4.406       9.919
ss_hot     2.278       3.651        -4.620       10.096
ff_cold    2.268       3.347        -4.359       9.445
=========  ==========  ===========  ===========  ==============

The mean of about +2.3 mV is systematic. Without mismatch the extracted netlist trips at +2.35 mV and the schematic at +0.005 mV (``signoff sim signoff/comparator.toml offset --samples 0 --corner tt --at vdd=1.62 --at vcm=1.2``, with and without ``--schematic``), so it comes from the extracted wiring.

``make mc500`` runs ``signoff sim signoff/comparator.toml offset --samples 500 --corner CORNER --at vdd=1.62 --at vcm=1.2`` outside CI at tt, ss_hot and ff_cold in turn, and writes one table for each with ``benches/comparator/mc_stats.py``. Its seeds are 1 to 500 at each corner, and those of CI's 40 samples are 1 to 40. The offsets of samples 1 to 40 at tt were compared with those of the sign-off run and are equal. The three runs took about 12 min in all on 8 cores, 4 min a corner. They were built from commit 568be84. While they ran, the tree took uncommitted changes to documents, tests and the second sizes of the primitives, none of which the comparator's build or benches read, so the tables name the commit as dirty.

The table for tt is given below.

.. include:: comparator_mc500_tt.rst

The table for ss_hot is given below.

.. include:: comparator_mc500_ss_hot.rst

The table for ff_cold is given below.

.. include:: comparator_mc500_ff_cold.rst

Over 500 samples the sigma is 3.27 to 3.57 mV and the band -8.18 to +13.26 mV, inside the limits of 6 mV and +/-18 mV at every corner.

6 Planted fault
===============

``tests/faults/half_width_input.patch`` halves ``pair_w_a`` in the comparator's parameter table, so that side A (INP) is drawn and netlisted at 1.5 um a finger. ``make netlists gds`` rebuilds both views, on which drc and lvs still pass (``signoff run signoff/comparator.toml --only lvs,drc`` on a patched copy of the tree), and the fault run of ``signoff run signoff/comparator.toml`` simulates offset_band alone, which fails at every corner. The offsets of that run are listed below.

=========  ==========  ===========  =================
Corner     Mean (mV)   Sigma (mV)   Band (mV)
=========  ==========  ===========  =================
tt         99.22       4.38         86.1 to 112.3
ss_hot     112.61      4.48         99.2 to 126.0
ff_cold    86.28       4.21         73.7 to 98.9
=========  ==========  ===========  =================

Every sample lies well inside the search range. The same patch changes the regulator's comparator, so it stays valid for the regulator's error row.

7 Hand comparisons
==================

The comparisons below check each kind of figure against a hand calculation or a second simulation.

Offset sigma.
   The kit's mismatch model gives nfet_01v8 a threshold sigma of 3.356 mV um / sqrt(W L), scaled by (0.064 / L + 0.992) (0.245 / W + 0.965) (0.056 / (W L) + 0.999). A 3.0/0.5 um finger has 3.33 mV, four fingers a side 1.66 mV, and the pair 2.35 mV. The 40-sample run gives 3.35 to 3.65 mV. The difference, 2.6 mV in quadrature at tt, is the latch's share. The sizing runs move it as the latch's threshold sigma predicts. Point E, with twice the latch width, predicts 2.98 mV and gives 3.20 mV. Point B, with 1/sqrt(W L) 2.7 times larger, predicts 7.4 mV and gives 6.5 mV.

Delay.
   The same bench on the schematic gives 0.427 ns at tt, 0.609 ns at ss_hot, 0.305 ns at ff_cold and 0.850 ns at ss_cold (``signoff sim signoff/comparator.toml decide --schematic``). The extracted delays are 1.64 to 1.85 times longer. The extraction adds 7.5 fF to about 6.7 fF of devices on DA and DB, and 11.4 fF to about 23 fF on XL and XR (``tests/cases/comparator/supply_estimate.sp``), so every node that sets the delay grows by 1.5 to 2.1 times.

Supply current.
   ``tests/cases/comparator/supply_estimate.sp`` adds up the switched capacitance from device op points at tt and the extracted wiring. Each cycle both pair drains (14.3 fF each), the winning latch output (34.2 fF), the winning side's two inverter outputs, one NAND output and one output inverter swing fully, and the tail node swings 0.5 V. At VIN 1.8 V and 10 MHz that gives 1.80 uA if the losing output does not dip and 2.42 uA if it swings fully. The sign-off run gives 2.96 uA. The same run with a 20 mV overdrive (``signoff sim signoff/comparator.toml decide --corner tt --at overdrive_mv=20``) gives 2.80 uA, so regeneration at 1 mV costs about 0.16 uA. The remaining 0.5 uA is not accounted for by the estimate.

Half-width fault.
   ``tests/cases/comparator/half_width_estimate.sp`` takes the pair at the start of a decision, with the drains at VIN. 2 I / gm of side B gives an overdrive of 0.390 V. The trip is where DA and DB fall at the same rate, so side A needs sqrt(2 C_A / C_B) times that overdrive, with the drain capacitances 4.56 and 6.69 fF from the op point. That predicts 65.6 mV, and the schematic gives 71.1 mV (``signoff sim`` of the offset bench on the patched schematic, tt, no mismatch). With 7.5 fF of wiring on each node the ratio moves towards one and the estimate to 118.7 mV, against 96.9 mV extracted (the fault's mean of 99.2 mV less the systematic 2.3 mV).

8 Crossings
===========

``make crossings`` runs both benches once at every crossing of the specification's ranges, outside CI, through ``signoff/crossings/comparator_crossings.toml``. Its corners are the crossings of the primitives datasheet (section 11), each at its own VIN, and its rows repeat the locked limits with 10 mismatch samples for the offset. The figures of ``signoff run signoff/crossings/comparator_crossings.toml`` are listed below.

.. include:: tables/comparator_crossings_figures.rst

Every row holds at every crossing, and the run ends with SIGNOFF PASS. The slowest decision is 1.40 ns at slow_cold, the case that the own corner ss_cold holds in CI, and the largest current 4.11 uA at fast_hot_high. ``make crossings`` ran this configuration and the primitives' in 43 s on 8 cores.

9 Run times and CI
==================

One offset run takes 5.7 s and one decide run 6.1 s (section 2), within the budget of 10 s a run. The sign-off run takes 2 min 4 s on 8 cores (section 4). ``.ci/run`` runs it beside the primitives configuration after the tests, the build and the ring check. On a clean clone of commit 7f4ad49, with an empty HOME, it passed and printed a CI wall time of 161 s, 260 s at commit 642d592 with the controller's flow and sign-off added, and 256 s at commit a37c7d4 with the met1 shield.
