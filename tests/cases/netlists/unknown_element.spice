* a voltage source inside a cell
.subckt bad A B VSS
V1 A VSS 1.0
.ends
