# Magic extraction for LVS: devices and connectivity only (no parasitics), written in the run folder.
select top cell
extract do local
extract no all
extract all
ext2spice lvs
ext2spice -o @SPICE@
if {![file exists @SPICE@]} { error "ext2spice wrote no netlist" }
