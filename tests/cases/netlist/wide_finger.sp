* must be rejected: one finger wider than the kit's finger limit
* expect: exceeds
.subckt bad a b vss
MN a b vss vss nmos w=40 l=@l nf=1
.ends
