===========================
Controller datasheet
===========================

The controller holds the regulator's thermometer word. On every falling edge of the clock it takes the comparator's decision, made on the rising edge half a cycle earlier, and turns one more power switch on while VREG is below VREF or one more off while VREG is above, holding at both ends. The direct switches follow the comparator within the same cycle. The design is ``rtl/ldo_ctrl.v``, placed and routed on sky130_fd_sc_hd by OpenROAD-flow-scripts and signed off by ``signoff run signoff/ldo_ctrl.toml`` (signoff 1.6c). Every figure below names the run that gave it.

1 Function
==========

The word ``ctrl`` is active low, one bit a power switch. Units turn on from bit 0 upwards, so the number of units on is the number of zeros at the bottom of the word. A high ``cmp`` shifts a one in at the top (one unit fewer on), and a low ``cmp`` shifts a zero in at the bottom (one unit more on). Reset sets every bit to one, so every switch is off.

The reset input is asynchronous. It clears a two-stage synchroniser at once, and the synchroniser clears the word. Release reaches the word on the second falling edge after ``rst_n`` rises, so the word leaves reset on a clock edge wherever in the cycle the release falls. ``dir_n`` is ``cmp`` buffered to each direct switch with no register, so the direct switches conduct for the rest of any cycle that starts with VREG low.

The array size N and the direct switch count D are set in ``rtl/ldo_ctrl_params.vh``. Until the sizing study writes that file, N is 32 and D is 2.

2 Ports
=======

The ports are listed below.

=======  =========  =======  ==============================================================
Port     Direction  Width    Function
=======  =========  =======  ==============================================================
clk      in         1        loop clock, 100 ns at 10 MHz; the word moves on the falling edge
rst_n    in         1        asynchronous reset, active low, released through two stages
cmp      in         1        comparator output, high when VREG is above VREF
ctrl     out        N (32)   active-low gates of the array units, all ones in reset
dir_n    out        D (2)    active-low gates of the direct switches, copies of cmp
=======  =========  =======  ==============================================================

3 Verification
==============

The testbench ``tb/ldo_ctrl_tb.v`` drives the controller against a count model of the loop. The model keeps the number of units on, moves ``cmp`` a tenth of a cycle after each rising edge (high while more units are on than a load schedule takes), and checks the whole word against the expected thermometer code on every rising edge, and ``dir_n`` against ``cmp`` after every change. It ends with BENCH PASS or BENCH FAIL, and a watchdog stops it after 1000 cycles. Its runs are listed below.

===============  ===================================================================
Run              Schedule
===============  ===================================================================
+test=track      loads of 10, 25, 3 and 17 units, 30 to 40 cycles each
+test=ends       a load above N, then none, then exactly N, each N + 20 cycles
+test=reset      reset asserted and released in the middle of cycles, and a pulse of a
                 tenth of a cycle
+test=pattern    the fixed cmp pattern of the co-simulation, printing the units on at
                 every falling edge
===============  ===================================================================

``make test`` runs every run in Icarus (``tests/test_ldo_ctrl.py``), and signoff runs the same file in Verilator as the bench of ``designs/ldo_ctrl.json``. In ``signoff run signoff/ldo_ctrl.toml`` the four runs pass on the RTL and on the synthesised and final netlists from three random starts and from all ones (gatesim), cover 100% of the RTL's lines and branches, and catch every drawn mutant (100% of the 30 over all modules and of the 20 in control logic).

The planted fault ``tests/faults/inverted_sense.patch`` inverts ``cmp`` at the shift, so the word moves the wrong way. Its ``[[fault]]`` entry fails the ``bench`` check in the sign-off run, and every Icarus run fails on it as well (``tests/test_ldo_ctrl.py``).

4 Co-simulation
===============

``make cosim`` builds the controller into a shared library with ``ngspice vlnggen`` and runs ``benches/cosim/ldo_ctrl_cosim.sp``, in which a d_cosim instance holds the controller and analog sources drive its clock, reset and ``cmp`` at the times of ``+test=pattern``. The deck reads the word a quarter period before each falling edge and prints the units on, one line for each of the 119 falling edges of the Icarus run. ``tests/test_cosim.py``, which ``make test`` runs, compares that sequence with the Icarus run cycle by cycle, requires the Icarus run to end with BENCH PASS, and compares both with a count model of the pattern in the test itself. It fails on a missing library or tool, a crash, an unparsed or short output and a mismatch.

Verilator starts the synchroniser at zero, so the reset at 1 ns gives it no falling edge to act on, while Icarus takes the step from X to 0 as one. The library is therefore built with ``--x-initial-edge``, and with it all 119 cycles agree. Building the library takes about 10 s and the run 0.4 s.

With ``tests/faults/inverted_sense.patch`` applied to a copy of the tree, the co-simulation and Icarus still agree with each other, since both run the patched RTL, but the test fails twice: the Icarus run ends with BENCH FAIL (116 errors in 119 cycles), and the co-simulation leaves the count model at cycle 4, where the pattern turns the first unit on and the patched controller keeps every unit off (pattern 1, co-simulation 0).

5 Layout
========

The flow is configured in ``flow/ldo_ctrl/config.mk`` with the constraints of ``flow/ldo_ctrl/constraint.sdc``, and ``make ctrl`` runs it as part of ``make build``. It repairs timing at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) corners, and again after the clock tree once the SDC has been read against it. Fill is plain, with no decap cells, so no device is added after synthesis. The 32 ``ctrl`` pins and the two ``dir_n`` pins leave the bottom edge on met2 every 0.92 um, the pitch of the switch array's gate pins, in the order ctrl[0] to ctrl[31] then dir_n[0] and dir_n[1] from the left. ``clk``, ``rst_n`` and ``cmp`` are on the top edge.

The figures of the layout from ``signoff run signoff/ldo_ctrl.toml`` are listed below.

=======================  ==================
Figure                   Value
=======================  ==================
Die                      70 x 60 um, 4200 um2
Core                     60.72 x 48.96 um
Cell area                1916.8 um2
Utilisation              66.2%
Cells placed             145 (67 of logic, 34 of them registers)
Cells after synthesis    74, against 400 planned
Wire length              2972 um
=======================  ==================

6 Timing
========

The SDC holds the 100 ns clock with 0.2 ns setup and 0.05 ns hold uncertainty, input and output budgets of 0 to 20 ns from the mean clock arrival, a sky130_fd_sc_hd__buf_4 driver and 20 fF on every output, and 5% early and late derates. The reset keeps a maximum delay of 50 ns and no hold check. The slacks of the sign-off run at each corner are listed below.

==============  ==============  ===============  =====================
Corner          Setup (ns)      Hold (ns)        Clock arrival (ns)
==============  ==============  ===============  =====================
ss_100C_1v60    27.08           0.537            0.669
tt_025C_1v80    28.37           0.235            0.373
ff_n40C_1v95    28.89           0.128            0.254
==============  ==============  ===============  =====================

The clock skew is 0.102 ns and the clock slew 68 ps. The power of the bench's track run at tt is 0.033 mW, of which the clock takes 0.014 mW, about 18 uA from a 1.8 V supply at 10 MHz, which counts against the regulator's iq limit.

7 Run times
===========

The flow took 77 s of wall time on this machine (``make ctrl`` alone, 68 s on a later run), and ``signoff run signoff/ldo_ctrl.toml`` 24 s. ``.ci/run`` builds the controller with the other cells and runs its sign-off beside the primitives' and the comparator's. On a clean clone of commit 642d592, with an empty HOME, it passed and printed a CI wall time of 260 s.
