# C-only parasitic extraction with coupling capacitance, on a flattened copy renamed to the top cell's name
# (the subcircuit keeps the cell's name and its ports in their text order). No resistance.
flatten drsar_pex_flat
load drsar_pex_flat
cellname delete @CELL@
cellname rename drsar_pex_flat @CELL@
select top cell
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
