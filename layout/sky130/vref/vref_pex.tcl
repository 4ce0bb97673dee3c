# Parasitic extraction of the `vref` layout (R and C, flattened first: a hierarchical run kept
# subcells and gave a negative coupling capacitance). Reads vref.mag from $GUARDREF_LAYOUT, writes vref_flat.spice
# in the current folder (build/sky130/vref/pex); sky130_magic.py renames it to vref_pex.spice
# with the schematic's pin order.
snap internal
addpath $::env(GUARDREF_LAYOUT)
load vref
flatten vref_flat
load vref_flat
select top cell
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o vref_flat.spice
puts "VREF_PEX_DONE"
quit -noprompt
