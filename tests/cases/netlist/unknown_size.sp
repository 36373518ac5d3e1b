* must be rejected: a size name missing from the kit table
* expect: bad size expression
.subckt bad a b vss
MN a b vss vss nmos w=@no_such_size l=@l
.ends
