* must be rejected: channel length below the kit minimum
* expect: below kit minimum
.subckt bad a b vss
MN a b vss vss nmos w=1 l=0.05
.ends
