# LVS netlist of the `vref` layout in the current folder: vref_lvs.spice (hierarchical, device
# cells as subcircuits, which netgen flattens).
snap internal
addpath .
load vref
select top cell
extract all
ext2spice lvs
ext2spice -o vref_lvs.spice
puts "VREF_EXTRACT_DONE"
quit -noprompt
