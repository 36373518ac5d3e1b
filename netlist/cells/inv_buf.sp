* inv_buf: inverter sized to drive the CP transmission gates.
.subckt inv_buf a y vdd vss
MP y a vdd vdd pmos w=@buf_wp l=@l
MN y a vss vss nmos w=@buf_wn l=@l
.ends inv_buf
