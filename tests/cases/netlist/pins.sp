* must be rejected: MOS with three pins
* expect: needs 4 pins
.subckt bad a b vss
MN a b vss nmos w=1 l=@l
.ends
