# C-only parasitic extraction with coupling capacitance, after flatten.tcl. No resistance.
extract do local
extract do capacitance
extract do coupling
extract do adjust
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o @SPICE@
if {![file exists @SPICE@]} { error "ext2spice wrote no netlist" }
