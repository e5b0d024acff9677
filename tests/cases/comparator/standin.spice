* standin.spice : behavioural clocked comparator for the bench tests
* ==============================================================================
* OUT takes the sign of sense * (INP - INN) - vos at each rising CLK edge,
* after trise or tfall, and VIN feeds a 180 kOhm load.  With stuck = 1 OUT
* stays low, and with stuck = 2 it sits at half of VIN.

.subckt comparator CLK INP INN OUT VIN VSS
.param vos=0 sense=1 trise=2n tfall=1n stuck=0
Bdiff  diff VSS v = sense * v(INP, INN) - vos
Bclock half VSS v = v(CLK, VSS) - v(VIN, VSS) / 2
Asense [diff half] [ddiff dclk] sense
.model sense adc_bridge(in_low=-1n in_high=1n rise_delay=1p fall_delay=1p)
Aflop  ddiff dclk zero zero dq dqb flop
Azero  zero low
.model low d_pulldown
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay={trise} fall_delay={tfall} ic=0)
Adrive [dq] [level] drive
.model drive dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)
Bout   OUT VSS v = stuck == 1 ? 0 : stuck == 2 ? v(VIN, VSS) / 2 : v(level) * v(VIN, VSS)
Rload  VIN VSS 180k
.ends
