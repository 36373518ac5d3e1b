* vco_buf: VCO output buffer, two static inverters (the first small, a light load on the ring
* node; the second drives the duty corrector).
.subckt vco_buf a y vdd vss
MP1 m a vdd vdd pmos w=@ob1_p_w l=@l nf=@ob1_p_nf
MN1 m a vss vss nmos w=@ob1_n_w l=@l nf=@ob1_n_nf
MP2 y m vdd vdd pmos w=@ob2_p_w l=@l nf=@ob2_p_nf
MN2 y m vss vss nmos w=@ob2_n_w l=@l nf=@ob2_n_nf
.ends vco_buf
