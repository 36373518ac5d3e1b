* must be rejected: an ideal switch in a cell
* expect: an ideal element (S)
.subckt bad a b c vss
S1 a b c vss swmod
.ends
