* cp_decap: MOS decoupling of the CP cascode biases (the cascode gates switch onto them every
* cycle): a PMOS on vbpc and an NMOS on vbnc, gates on the bias, channel on the rail.
.subckt cp_decap vbpc vbnc vdd vss
MDP vdd vbpc vdd vdd pmos w=@cp_dec_w l=@cp_dec_l nf=@cp_dec_nf
MDN vss vbnc vss vss nmos w=@cp_dec_w l=@cp_dec_l nf=@cp_dec_nf
.ends cp_decap
