# Pass 2 of the SKY130 `vref` layout: place the device cells of pass 1 and draw wells, tap rings,
# buses, rails, tracks and pins from layout_table.tcl into vref_hier, then flatten it into `vref`
# and save vref.mag and vref.gds. The flat top is what DRC, LVS and PEX see: the bare kit device
# cells fail latch-up / well-tap rules when checked alone (their taps are the group's rings), so
# a hierarchical DRC total would count errors that the assembled layout does not have.
#
# Run in the build folder (build/sky130/vref/layout):
#   GUARDREF_TCL=<repo>/layout/sky130/vref magic -dnull -noconsole \
#         -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc <repo>/layout/sky130/vref/vref_layout.tcl
# layout_table.tcl is written by guardref/layout/sky130_magic.py from the design's netlist.
snap internal
source [file join $::env(GUARDREF_TCL) vref_procs.tcl]
addpath .
cellname rename (UNNAMED) vref_hier
load vref_hier
tech unlock *
source layout_table.tcl
save vref_hier
flatten vref
load vref
select top cell
set bb [box values]
set f [open bbox.txt w]
puts $f "bbox $bb"
close $f
save vref
gds write vref.gds
puts "VREF_LAYOUT_DONE"
quit -noprompt
