* wide_port.cir : reads bits 38, 33, 6 and 1 of a 40-bit d_cosim output
* ==============================================================================
* Bits 33 and 6 of q are high in wide_port.v, and bits 38 and 1 low.  A shim
* that reads every bit right prints bit38 = 0, bit33 = 1.8, bit6 = 1.8 and
* bit1 = 0.  One that reads bit i as 1 << i in a 32-bit int reads bit 38 as
* bit 6 and bit 33 as bit 1.  Run from build/cases/vlnggen after
* "ngspice vlnggen wide_port.v" has built wide_port.so there ('make cases').

VCLK clk 0 pulse(0 1.8 5n 0.1n 0.1n 5n 10n)
AIN [clk] [dclk] logic_in
ADUT [dclk] [q39 q38 q37 q36 q35 q34 q33 q32 q31 q30 q29 q28 q27 q26 q25 q24 q23 q22 q21 q20
+            q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] wide
AOUT [q38 q33 q6 q1] [bit38 bit33 bit6 bit1] logic_out

.model wide      d_cosim    simulation="./wide_port.so"
.model logic_in  adc_bridge in_low=0.9 in_high=0.9
.model logic_out dac_bridge out_low=0 out_high=1.8

.control
tran 0.1n 40n
meas tran bit38 find v(bit38) at=30n
meas tran bit33 find v(bit33) at=30n
meas tran bit6 find v(bit6) at=30n
meas tran bit1 find v(bit1) at=30n
echo "tt, wide_port bit38 = $&bit38 bit33 = $&bit33 bit6 = $&bit6 bit1 = $&bit1"
.endc
.end
