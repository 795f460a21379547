# Magic drc(full) on the whole top cell, flattened so that every shape of every sub-cell is checked together.
# Writes the listall report (one RULE line per rule, one BOX line per error area, END last) and prints the
# total count between two marker lines for drsar.flow.drc to parse.
drc style drc(full)
flatten drsar_drc_flat
load drsar_drc_flat
select top cell
drc check
drc catchup
set drsar_fh [open @LISTALL@ w]
foreach {drsar_why drsar_boxes} [drc listall why] {
    puts $drsar_fh "RULE\t[llength $drsar_boxes]\t$drsar_why"
    foreach drsar_box $drsar_boxes { puts $drsar_fh "BOX\t$drsar_box" }
}
puts $drsar_fh "END"
close $drsar_fh
puts stdout "DRSAR_COUNT_BEGIN"
drc count total
puts stdout "DRSAR_COUNT_END"
