* vco_delay_stage: one differential stage of the ring, two pseudo inverters: a PMOS current
* source load (gate vbp, a copy of the VIC current) and an NMOS switch. The switch pulls its
* output down at once; the load charges it back up at the VIC-set current, so the stage delay
* and the ring frequency follow the control current. outp = not inn, outn = not inp:
* non-inverting differentially; the ring closes with crossed wires.
.subckt vco_delay_stage inp inn outp outn vbp vdd vss
MPA  outn vbp vdd vdd pmos w=@dly_ps_w l=@dly_s_l nf=@dly_ps_nf
MNA  outn inp vss vss nmos w=@dly_n_w l=@l nf=@dly_n_nf
MPB  outp vbp vdd vdd pmos w=@dly_ps_w l=@dly_s_l nf=@dly_ps_nf
MNB  outp inn vss vss nmos w=@dly_n_w l=@l nf=@dly_n_nf
.ends vco_delay_stage
