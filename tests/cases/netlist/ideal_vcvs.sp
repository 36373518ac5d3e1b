* must be rejected: a voltage-controlled voltage source in a cell
* expect: an ideal element (E)
.subckt bad a y vss
E1 y vss a vss 2
.ends
