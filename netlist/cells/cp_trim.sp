* cp_trim: 3-bit DN-leg mismatch trim: binary legs of the NMOS output mirror (1, 2, 4 steps of
* the DN current) into the shared DN steering node nd, each enabled by a source switch;
* code t2t1t0 = trim_nom (kit table) gives the nominal 1:1. A leg has the mirror's length and step x its width
* (a longer leg of the same W/L had 17 % less current); bits 1 and 2 are 2 and 4 legs.
.subckt cp_trim t0 t1 t2 ng nd vss
MS0 s0 t0 vss vss nmos w=@trim_sw_w l=@l
MN0 nd ng s0 vss nmos w=@cp_n_w*@trim_step l=@cp_n_l m=1
MS1 s1 t1 vss vss nmos w=@trim_sw_w l=@l m=2
MN1 nd ng s1 vss nmos w=@cp_n_w*@trim_step l=@cp_n_l m=2
MS2 s2 t2 vss vss nmos w=@trim_sw_w l=@l m=4
MN2 nd ng s2 vss nmos w=@cp_n_w*@trim_step l=@cp_n_l m=4
.ends cp_trim
