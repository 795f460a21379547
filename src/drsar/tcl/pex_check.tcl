# The check extraction of drsar.flow.pex (after flatten.tcl): a separate Magic run on the same GDS copy with
# Magic's default extraction options (substrate and coupling capacitance, adjustment, lumped R, label check; no
# extresist) and no ext2spice. Only its .ext file is used: drsar.flow.pex.read_ext reads the node and cap records
# to judge the per-net capacitance of the netlist written by the other run. (With `extract no all` and only
# capacitance and coupling turned on again, Magic 8.3.629 gave the nets of one comp4 layout 90 to 230 times the
# total capacitance of its default options: options matter, so this run keeps Magic's defaults.)
extract do local
extract all
if {![file exists @EXT@]} { error "extract wrote no .ext file" }
