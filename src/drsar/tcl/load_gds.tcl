# Read a GDS and open its top cell (drsar.flow.magic.load_gds). A top cell missing from the GDS is an error:
# Magic's `load` would otherwise create an empty cell of that name.
set drsar_gds @GDS@
set drsar_cell @CELL@
if {![file readable $drsar_gds]} { error "GDS not readable: $drsar_gds" }
gds read $drsar_gds
if {[lsearch -exact [cellname list allcells] $drsar_cell] < 0} {
    error "top cell '$drsar_cell' is not in $drsar_gds"
}
load $drsar_cell
select top cell
