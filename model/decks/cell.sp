* sokwl bitcell read current over mismatch samples

.include header.spice
.include supplies.spice
.include netlist.spice

* every cell reads 0 on its own BL source at VDDA with the wordline high
vvdda vdda 0 {vdda}
.include cells.spice

.control
set num_threads=1
op
.include measure.spice
.endc
.end
