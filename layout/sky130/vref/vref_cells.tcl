# Pass 1 of the SKY130 `vref` layout: generate every distinct transistor cell with the kit's
# gencell (sky130::sky130_fd_pr__nfet_01v8 / pfet_01v8) and save it, so that the geometry of
# each cell (finger pitch, contact strips, gate contacts) can be read back before placement.
#
# Run in the build folder (build/sky130/vref/layout), which holds cells_table.tcl:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         <repo>/layout/sky130/vref/vref_cells.tcl
# cells_table.tcl is written by guardref/layout/sky130_magic.py (one `vref::device_cell` a line).
snap internal
source [file join $::env(GUARDREF_TCL) vref_procs.tcl]
cellname rename (UNNAMED) vref_devgen
source cells_table.tcl
writeall force
puts "VREF_CELLS_DONE"
quit -noprompt
