* missing_library.cir : a d_cosim instance whose library does not exist
* ==============================================================================
* ngspice 45 reports that it cannot open the library, runs the transient with
* the instance's outputs held low, prints the result and exits 0.  'make cases'
* prints the exit code with the result.

VCLK clk 0 pulse(0 1.8 5n 0.1n 0.1n 5n 10n)
AIN [clk] [dclk] logic_in
ADUT [dclk] [q0] nothing
AOUT [q0] [bit0] logic_out

.model nothing   d_cosim    simulation="./no_such_library.so"
.model logic_in  adc_bridge in_low=0.9 in_high=0.9
.model logic_out dac_bridge out_low=0 out_high=1.8

.control
tran 0.1n 40n
meas tran bit0 find v(bit0) at=30n
echo "tt, missing_library bit0 = $&bit0"
.endc
.end
