* a netlist that reads the flat extraction from a file beside it
.include extracted.spice
