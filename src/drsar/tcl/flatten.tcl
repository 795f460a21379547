# Flatten the loaded top cell into a copy that takes the top cell's name, so the extracted subcircuit keeps the
# cell's name and its ports in their text order (resistor networks need a flat cell: they hang off unconnected
# otherwise). Every extraction script of drsar.flow.pex runs after this.
flatten drsar_pex_flat
load drsar_pex_flat
cellname delete @CELL@
cellname rename drsar_pex_flat @CELL@
select top cell
