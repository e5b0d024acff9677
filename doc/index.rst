==========================
tahlib release 1 datasheet
==========================

tahlib is a library of SKY130 cells drawn by Python generators with klayout.db, each with a SPICE schematic typed out from the same parameter table, testbenches, and sign-off by the ``signoff`` command: DRC, LVS, extraction and the specification over corners and mismatch. Release 1 holds the primitives of a clocked digital LDO and its first block, the StrongARM comparator. Every device is a 1.8 V sky130_fd_pr__nfet_01v8 or pfet_01v8 or the MiM capacitor sky130_fd_pr__cap_mim_m3_1. No cell of the kit's standard cell libraries is used.

1 Cells
=======

The cells of release 1 are listed below. A cell is signed off where its configuration's last line is SIGNOFF PASS. Both configurations of release 1 end with SIGNOFF PASS. The areas are those of ``signoff run signoff/primitives.toml`` and ``signoff run signoff/comparator.toml`` at commit b40f945, as the tables of ``make tables`` give them.

==================  ========================================  ===========  ==============================  =================  =======
Cell                Size                                      Area (um2)   Pins                            Configuration      Verdict
==================  ========================================  ===========  ==============================  =================  =======
unit_switch         switch 2 x 1.0/0.20, moscap 2 x 1.0/0.5   26.50        CTRL VIN VREG VSS               primitives         PASS
unit_switch_nf4     switch 4 x 1.0/0.20, moscap 4 x 1.0/0.5   35.57        CTRL VIN VREG VSS               primitives         PASS
switch_array        2 rows of 4 units                         222.40       CTRL0-CTRL7 VIN VREG VSS        primitives         PASS
switch_array_4x8    4 rows of 8 units                         991.80       CTRL0-CTRL31 VIN VREG VSS       primitives         PASS
ptap_ring           nfet 2 x 1.0/0.15                         10.02        D G S VSS                       primitives         PASS
ptap_ring_nf4       nfet 4 x 2.0/0.15                         16.75        D G S VSS                       primitives         PASS
nwell_ring          pfet 2 x 1.0/0.15                         11.12        D G S VDD                       primitives         PASS
nwell_ring_nf4      pfet 4 x 2.0/0.15                         18.17        D G S VDD                       primitives         PASS
cc_pair             ABBA, 4 x 3.0/0.5 a side                  86.19        DA DB GA GB S VSS               primitives         PASS
cc_pair_w6          ABBA, 4 x 6.0/0.5 a side                  125.97       DA DB GA GB S VSS               primitives         PASS
mirror              1:2, 2 x 1.0/4.0 a unit                   156.04       IN OUT VSS                      primitives         PASS
mirror_1to4         1:4, 2 x 1.0/4.0 a unit                   230.04       IN OUT VSS                      primitives         PASS
mim_tile            2 x 2 units of 20 x 20 um                 1910.38      TOP BOT VSS                     primitives         PASS
mim_tile_4x4        4 x 4 units of 20 x 20 um                 7346.02      TOP BOT VSS                     primitives         PASS
comparator          StrongARM, 4 x 3.0/0.5 pair a side        425.41       CLK INP INN OUT VIN VSS         comparator         PASS
==================  ========================================  ===========  ==============================  =================  =======

Release 2 adds the cells below at the size that the power array sizing study chose, signed off in the same configuration. The areas are those of ``signoff run signoff/primitives.toml`` at commit ecef41b.

==================  ========================================  ===========  ==============================  =================  =======
Cell                Size                                      Area (um2)   Pins                            Configuration      Verdict
==================  ========================================  ===========  ==============================  =================  =======
power_array         57 units 0.42/0.18, 1 direct switch,      1100.59      CTRL0-CTRL56 DIR_N0 VIN VREG    primitives         PASS
                    res_xhigh_po_0p35 bleed of L 4 um                      VSS
decap_tile          6 x 6 MiM units of 20 x 20 um over 48     16370.12     TOP BOT GATE VSS                primitives         PASS
                    moscap fingers of 24/8 um
==================  ========================================  ===========  ==============================  =================  =======

The regulator is laid out whole from these cells, the comparator and the routed controller, and signed off in ``signoff/ldo.toml`` for DRC, LVS, extraction, area and the rows of its three benches, which run the extracted block from reset at four corners. At commit be0031e ``signoff run signoff/ldo.toml`` met every binding row at every corner, start-up with no load among them, with every layer's density under the kit's bound, and ended in SIGNOFF PASS (regulator datasheet, section 3). The specification's row iq_hot, added since, holds iq at ff, 100 C and VIN 1.98 V with res and cap low, where the regulator draws 60.30 uA over whole periods of the no-load limit cycle, so the run now ends in SIGNOFF OPEN with ``ldo:spec:iq_hot`` listed in ``signoff/pending`` (regulator datasheet, section 4.7). The block is handed over with its LEF abstract ``views/ldo.lef`` and its behavioural model ``views/ldo.v``.

==================  ========================================  ===========  ==============================  =================  =======
Cell                Size                                      Area (um2)   Pins                            Configuration      Verdict
==================  ========================================  ===========  ==============================  =================  =======
ldo                 power_array, decap_tile, comparator and   27691.04     VIN VSS VREF VREG CLK RST_N     ldo                PASS
                    the 57-bit controller
==================  ========================================  ===========  ==============================  =================  =======

The configurations of release 1 are ``signoff/primitives.toml`` and ``signoff/comparator.toml``, and release 2 adds ``signoff/ldo_ctrl.toml`` (SIGNOFF PASS) and ``signoff/ldo.toml``. All four run in CI from a clean clone with ``.ci/run``, which builds every layout and netlist from source first.

2 Datasheets
============

The datasheets give each cell's design, parameters, pins, figures at every corner, the hand comparisons and the runs that made them.

- `Primitives datasheet <primitives.rst>`_: unit_switch, switch_array, cc_pair, mirror, mim_tile, ptap_ring and nwell_ring, at both sizes, the power array and the decoupling tile at the chosen size, with the ring and shield check and the crossings.
- `Comparator datasheet <comparator.rst>`_: the StrongARM comparator, its sizing, Monte Carlo over 500 samples, crossings and planted fault.
- `Controller datasheet <ldo_ctrl.rst>`_: the thermometer controller of release 2 (``ldo_ctrl``, placed and routed on sky130_fd_sc_hd, SIGNOFF PASS in ``signoff run signoff/ldo_ctrl.toml``).
- `Power array sizing datasheet <sizing.rst>`_: the study of release 2 that chose the regulator's unit switch, N, the direct switch, the bleed and C, with its DC model, loop model, grid, transistor-level comparison and costs.
- `Regulator datasheet <ldo.rst>`_: the regulator's design, floorplan, pins, LEF abstract and behavioural model, its layout sign-off with the density of every layer and the planted faults, its benches and figures at every corner and crossing, the loop model and the OpenFASoC generator's example beside it, and its costs and throughput.
- `Design review table <design_review.rst>`_: the findings of the design reviews and what covers each.

The figure tables of the datasheets are written by ``doc/tables.py`` from signoff's ``values.csv`` and ``report.json`` (``make tables``, and ``make crossings`` for the crossings), and each names the command and commit that made it.

3 Open rows of release 1
========================

The pending list (``signoff/pending``) holds the open items below for release 1. The other rows of the list belong to release 2 and phase 2.

=====================================  ==================================================================
Row                                    Reason
=====================================  ==================================================================
miss:magic_met4_over_capm              the kit's Magic extraction counts met4 over met3 under the capm
=====================================  ==================================================================

4 Open rows of release 2
========================

The pending list holds the open items below for the regulator, each with its figure. ``signoff run signoff/ldo.toml`` ended in SIGNOFF PASS at commit be0031e, and at commit 8722979, where the row iq_hot is listed, it ends in SIGNOFF OPEN.

=====================================  ==================================================================
Row                                    Reason
=====================================  ==================================================================
ldo:spec:iq_hot                        binding row: 60.30 uA at ff, 100 C and VIN 1.98 V against 60 uA
crossing:ldo:slow_passives             idle finds no period of the no-load limit cycle there, so no row is judged
miss:ldo_ripple                        stretch row: 117.5 mV at ff_cold against 60 mV
miss:ldo_ripple_slow_clock             stretch row: 183.1 mV at 100 kHz against 60 mV
miss:ldo_undershoot                    stretch row: 1091 mV at ff_cold against 300 mV
miss:ldo_cycle_cost                    one extracted cycle costs 7.6 s alone against the 3.5 s budget
miss:ldo_sizing_grid_bleed             the sizing grid with the 4 um bleed misses three of its own limits
miss:ci_fault_eight_cores              CI with the fault took 3323 s on 8 cores against 45 minutes
miss:ci_two_cores                      CI took 8050 s on two cores against 60 minutes
miss:ldo_load_step_sensitivity         load at ff_cold moves 2.6 mV when the step is halved
miss:vlnggen_wide_ports                ngspice's d_cosim shim misreads output bits from 32 up
miss:ngspice_missing_library           ngspice runs a deck whose d_cosim library is missing and exits 0
run:ldo_monte_carlo                    the regulator's 40-sample Monte Carlo, outside CI
=====================================  ==================================================================
