* must be rejected: a capacitor without the kit model in a cell
* expect: no kit model
.subckt bad a b
C1 a b 1p
.ends
