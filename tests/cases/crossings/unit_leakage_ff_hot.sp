* unit_leakage_ff_hot.sp : unit_switch leakage at fast and hot, both supply ends
* ==============================================================================
* The unit bench's conditions (gate at VIN, VREG at 1.2 V) at ff, 100 C and
* VIN 1.62 V and 1.98 V, on the schematic.  Run by 'make cases'.

.include ../../../build/cases/models_ff.spice
.include ../../../netlists/unit_switch.spice
.temp 100

XDUT vin vin vreg 0 unit_switch
VIN  vin  0 1.62
VREG vreg 0 1.2

.control
foreach supply 1.62 1.98
  alter VIN dc = $supply
  op
  let ioff_na = -i(VIN) * 1e9
  echo "ff, 100 C, VIN $supply V: ioff_na = $&ioff_na"
end
.endc

.end
