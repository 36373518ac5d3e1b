* nor2: reset NOR of the PFD (inputs are the two DFFs' Out- nodes).
.subckt nor2 a b y vdd vss
MPA x a vdd vdd pmos w=@nor_wp l=@l
MPB y b x vdd pmos w=@nor_wp l=@l
MNA y a vss vss nmos w=@nor_wn l=@l
MNB y b vss vss nmos w=@nor_wn l=@l
.ends nor2
