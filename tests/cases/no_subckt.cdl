* a schematic without the subcircuit it is named for
.subckt other A Z VPWR VGND
.ends other
