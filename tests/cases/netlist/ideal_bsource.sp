* must be rejected: a behavioural source in a cell
* expect: an ideal element (B)
.subckt bad a y vss
B1 y vss v=v(a)*2
.ends
