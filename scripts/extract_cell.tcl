# Magic: a drawn cell's devices and wiring capacitance, for simulation (CELL from the environment)
set cell $env(CELL)
drc off
gds read build/layout/$cell.gds
load $cell
# flattened first, so coupling between the device cells is extracted as between any shapes
flatten ${cell}_flat
load ${cell}_flat
extract path build/layout/ext_$cell
# wiring capacitance, no resistance
extract no resistance
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice format ngspice
ext2spice cthresh 0
ext2spice merge none
ext2spice -p build/layout/ext_$cell -o build/layout/${cell}_ext.spice
quit -noprompt
