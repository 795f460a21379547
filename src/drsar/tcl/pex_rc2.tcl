# RC extraction, part 2: write the RC netlist from the rewritten .ext and .res.ext of part 1 (no new
# extraction: ext2spice reads the files in the run folder).
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o @RC@
if {![file exists @RC@]} { error "ext2spice wrote no RC netlist" }
