* inv: static inverter; output buffer and the toolchain-confirmation cell.
.subckt inv a y vdd vss
MP y a vdd vdd pmos w=@inv_wp l=@l
MN y a vss vss nmos w=@inv_wn l=@l
.ends inv
