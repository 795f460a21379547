# RC extraction, part 1 (after flatten.tcl): extract with
# resistance, write the C-only netlist of these same options (the baseline for the per-net C comparison),
# run extresist, and write the RC netlist as Magic makes it. drsar.flow.pex then rewrites the .res.ext and
# .ext (see pex.rewrite_res_ext) and part 2 writes the corrected RC netlist from them.
extract do local
extract do capacitance
extract do coupling
extract do resistance
extract do adjust
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o @C_SAME@
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice extresist on
ext2spice -o @RC_RAW@
if {![file exists @RC_RAW@]} { error "ext2spice wrote no RC netlist" }
