* ldo_ctrl_cosim.sp : ldo_ctrl in d_cosim under the fixed cmp pattern
* ==============================================================================
* The controller runs in d_cosim as the Verilator library that 'make cosim'
* builds, under the stimulus of the testbench's pattern test.  One line is
* printed for each of the 119 falling edges in the testbench's 120 cycles, with
* the units on (zeros of ctrl) that the edge acts on.

.param vdd    = 1.8
.param period = 100n
.param edge   = 100p
.param cycles = 119
.func  cmp_time(cycle) {(cycle - 0.4) * period}

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* cmp for cycle k is set a tenth of a period after rising edge k.  It is low up
* to cycle 39, high from cycle 40 to 79, then high in cycles 82 and 83 of every
* four.  Every edge is centred on the testbench's time for it.
VCLK   vclk   0     pulse(0 {vdd} {period / 2 - edge / 2} {edge} {edge} {period / 2 - edge} {period})
VRST   vrst_n 0     pwl(0 {vdd} {1n - edge / 2} {vdd} {1n + edge / 2} 0 {31n - edge / 2} 0 {31n + edge / 2} {vdd})
VHOLD  vcmp   pairs pwl(0 0 {cmp_time(40) - edge / 2} 0 {cmp_time(40) + edge / 2} {vdd}
+                       {cmp_time(80) - edge / 2} {vdd} {cmp_time(80) + edge / 2} 0)
VPAIRS pairs  0     pulse(0 {vdd} {cmp_time(82) - edge / 2} {edge} {edge} {2 * period - edge} {4 * period})

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
* Ports go in the order of the header that Verilator writes: inputs clk, rst_n
* and cmp, outputs dir_n then ctrl, most significant bit first.
AINPUTS [vclk vrst_n vcmp] [clk rst_n cmp] logic_in

ADUT [clk rst_n cmp]
+    [dir_n1 dir_n0
+     ctrl31 ctrl30 ctrl29 ctrl28 ctrl27 ctrl26 ctrl25 ctrl24
+     ctrl23 ctrl22 ctrl21 ctrl20 ctrl19 ctrl18 ctrl17 ctrl16
+     ctrl15 ctrl14 ctrl13 ctrl12 ctrl11 ctrl10 ctrl9  ctrl8
+     ctrl7  ctrl6  ctrl5  ctrl4  ctrl3  ctrl2  ctrl1  ctrl0] ldo_ctrl

AWORD [ctrl31 ctrl30 ctrl29 ctrl28 ctrl27 ctrl26 ctrl25 ctrl24
+      ctrl23 ctrl22 ctrl21 ctrl20 ctrl19 ctrl18 ctrl17 ctrl16
+      ctrl15 ctrl14 ctrl13 ctrl12 ctrl11 ctrl10 ctrl9  ctrl8
+      ctrl7  ctrl6  ctrl5  ctrl4  ctrl3  ctrl2  ctrl1  ctrl0]
+     [vctrl31 vctrl30 vctrl29 vctrl28 vctrl27 vctrl26 vctrl25 vctrl24
+      vctrl23 vctrl22 vctrl21 vctrl20 vctrl19 vctrl18 vctrl17 vctrl16
+      vctrl15 vctrl14 vctrl13 vctrl12 vctrl11 vctrl10 vctrl9  vctrl8
+      vctrl7  vctrl6  vctrl5  vctrl4  vctrl3  vctrl2  vctrl1  vctrl0] logic_out

* The library path is relative to this folder, and the control section changes
* into it before the analysis, when d_cosim opens the library.
.model ldo_ctrl  d_cosim     simulation="../../build/cosim/ldo_ctrl.so"
.model logic_in  adc_bridge  in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
.model logic_out dac_bridge  out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.options noinit
.csparam vdd    = {vdd}
.csparam period = {period}
.csparam cycles = {cycles}

* ------------------------------------------------------------------------------
* Run and units on at each falling edge
* ------------------------------------------------------------------------------
.control
let step = 1n
let stop = (cycles + 0.5) * period
cd $inputdir
tran $&step $&stop
linearize

* ones of the word, and bits caught between logic levels
let ones = 0 * time
let between = 0 * time
let bit = 0
while bit < 32
  let level = v(vctrl$&bit) / vdd
  let ones = ones + (level gt 0.5)
  let between = between + ((level gt 0.1) and (level lt 0.9))
  let bit = bit + 1
end
let units = 32 - ones

* The word is read a quarter period before each falling edge.  The reset sets
* ctrl to all ones at 1 ns, so 0 units at cycle 1 shows that d_cosim loaded the
* controller.
let cycle = 1
while cycle <= cycles
  let index = floor((cycle - 0.25) * period / step + 0.5)
  if between[index] > 0
    echo "Error: ctrl is between logic levels at cycle $&cycle"
    quit 1
  end
  if ( cycle = 1 ) & ( units[index] <> 0 )
    echo "Error: ctrl is not all ones in reset at cycle 1"
    quit 1
  end
  let count = units[index]
  echo "cycle $&cycle units $&count"
  let cycle = cycle + 1
end
.endc

.end
