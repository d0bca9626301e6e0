"""cell: a cell from its spec: the schematic netlist, the KLayout macro run that draws it, the build stage (draw,
kit DRC, kit LVS), the abutment array and the layout picture."""
