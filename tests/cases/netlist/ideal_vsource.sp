* must be rejected: an independent voltage source in a cell
* expect: an ideal element (V)
.subckt bad a vss
V1 a vss 0.9
.ends
