# netgen setup for drsar.flow.pex: the extracted netlist (circuit 1) against the reference (circuit 2) with the
# kit's own setup file, then every plain SPICE capacitor of circuit 1 ignored. The kit's setup file has no rule
# for netgen's capacitor class "c": without this line every parasitic capacitor is an unmatched device. Ignored,
# a capacitor neither joins nor splits nets, so it can neither make the comparison match nor make it fail. A
# capacitor in the reference (circuit 2) is not ignored.
source @SETUP@
if {[lsearch -exact [cells list -all -circuit1] c] >= 0} {
    ignore class "-circuit1 c"
}
