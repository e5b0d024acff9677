* idle_no_bleed.sp : VREG held above VREF with every switch off
* ==============================================================================
* Every switch of a 32-unit array is off (gates at VIN) and VREG starts 150 mV
* above VREF on 100 pF of decoupling, with no load.  Nothing else draws current
* from VREG, so VREG should stay put or creep up on the array's leakage.  Run
* by 'make cases'.

.include ../../../build/cases/models_ff.spice
.include ../../../netlists/unit_switch.spice

.param vin=1.98
.param cdec=100p

VIN  vin  0 {vin}
VG   gate 0 {vin}
CDEC vreg 0 {cdec}
X1  gate vin vreg 0 unit_switch
X2  gate vin vreg 0 unit_switch
X3  gate vin vreg 0 unit_switch
X4  gate vin vreg 0 unit_switch
X5  gate vin vreg 0 unit_switch
X6  gate vin vreg 0 unit_switch
X7  gate vin vreg 0 unit_switch
X8  gate vin vreg 0 unit_switch
X9  gate vin vreg 0 unit_switch
X10 gate vin vreg 0 unit_switch
X11 gate vin vreg 0 unit_switch
X12 gate vin vreg 0 unit_switch
X13 gate vin vreg 0 unit_switch
X14 gate vin vreg 0 unit_switch
X15 gate vin vreg 0 unit_switch
X16 gate vin vreg 0 unit_switch
X17 gate vin vreg 0 unit_switch
X18 gate vin vreg 0 unit_switch
X19 gate vin vreg 0 unit_switch
X20 gate vin vreg 0 unit_switch
X21 gate vin vreg 0 unit_switch
X22 gate vin vreg 0 unit_switch
X23 gate vin vreg 0 unit_switch
X24 gate vin vreg 0 unit_switch
X25 gate vin vreg 0 unit_switch
X26 gate vin vreg 0 unit_switch
X27 gate vin vreg 0 unit_switch
X28 gate vin vreg 0 unit_switch
X29 gate vin vreg 0 unit_switch
X30 gate vin vreg 0 unit_switch
X31 gate vin vreg 0 unit_switch
X32 gate vin vreg 0 unit_switch

.ic v(vreg)=1.35
.options method=gear

.control
option temp=-40
tran 1u 1m uic
meas tran vreg_end_cold find v(vreg) at=1m
echo "ff, -40 C, VIN 1.98 V: VREG from 1.35 V to $&vreg_end_cold V after 1 ms"
option temp=100
tran 1u 5m uic
meas tran vreg_end_hot find v(vreg) at=1m
meas tran vreg_late_hot find v(vreg) at=5m
meas tran t_up_hot when v(vreg)=1.45 rise=1
echo "ff, 100 C, VIN 1.98 V: VREG from 1.35 V to $&vreg_end_hot V after 1 ms and $&vreg_late_hot V after 5 ms, 100 mV up after $&t_up_hot s"
.endc

.end
