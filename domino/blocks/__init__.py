"""blocks: blocks of our cells: the 4-bit add-compare-select slice (its model, cases, structural netlist and
Icarus check) and its run through OpenROAD-flow-scripts beside the static baseline."""
