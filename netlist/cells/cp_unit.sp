* cp_unit: one slice of the charge pump; the cp places four in parallel (common centroid).
* UP path: NMOS base sink -> PMOS low-voltage-cascode mirror whose output current is steered
* between two cascodes sharing the mirror drain pu: the output cascode to out (up) and the
* standby cascode to ground (upb). Transmission gates switch each cascode gate between the
* cascode bias and the rail (the UP and DN gate switches are sized apart so both paths lose
* the same on-time), so the mirror never switches off and pu never moves; out sees only
* the output cascode's drain. The DN path mirrors it with an NMOS mirror and the node nd.
* pg/ng are the shared mirror gates, nd the shared DN steering node (the cp_trim legs join it).
* The DN output is (1-trim_nom*step) wide: the trim legs add the rest (code trim_nom = 1:1).
.subckt cp_unit up upb dn dnb vbn vbp vbnc vbpc pg ng nd out vdd vss
* UP side
MSN pg vbn vss vss nmos w=@cp_sn_w/4 l=@cp_sn_l nf=@cp_sn_nf
MP1 pc1 pg vdd vdd pmos w=@cp_p_w/4 l=@cp_p_l nf=@cp_p_nf
MP1C pg vbpc pc1 vdd pmos w=@cp_pc_w/4 l=@cp_c_l
MP2 pu pg vdd vdd pmos w=@cp_p_w/4 l=@cp_p_l nf=@cp_p_nf
MP2C out gcu pu vdd pmos w=@cp_pc_w/4 l=@cp_c_l
MP2S vss gsu pu vdd pmos w=@cp_pc_w/4 l=@cp_c_l
MTUN vbpc up gcu vss nmos w=@sw_up_n l=@l
MTUP vbpc upb gcu vdd pmos w=@sw_up_p l=@l
MPU gcu up vdd vdd pmos w=@sw_up_off l=@l
MTUSN vbpc upb gsu vss nmos w=@sw_up_n l=@l
MTUSP vbpc up gsu vdd pmos w=@sw_up_p l=@l
MPUS gsu upb vdd vdd pmos w=@sw_up_off l=@l
* DN side
MSP ng vbp vdd vdd pmos w=@cp_sp_w/4 l=@cp_sp_l nf=@cp_sp_nf
MN1 nc1 ng vss vss nmos w=@cp_n_w/4 l=@cp_n_l nf=@cp_n_nf
MN1C ng vbnc nc1 vss nmos w=@cp_nc_w/4 l=@cp_c_l
MN2 nd ng vss vss nmos w=@cp_n_w/4*(1-@trim_nom*@trim_step) l=@cp_n_l nf=@cp_n_nf
MN2C out gcd nd vss nmos w=@cp_nc_w/4 l=@cp_c_l
MN2S vdd gsd nd vss nmos w=@cp_nc_w/4 l=@cp_c_l
MTDN vbnc dn gcd vss nmos w=@sw_dn_n l=@l
MTDP vbnc dnb gcd vdd pmos w=@sw_dn_p l=@l
MND gcd dnb vss vss nmos w=@sw_dn_off l=@l
MTDSN vbnc dnb gsd vss nmos w=@sw_dn_n l=@l
MTDSP vbnc dn gsd vdd pmos w=@sw_dn_p l=@l
MNDS gsd dn vss vss nmos w=@sw_dn_off l=@l
.ends cp_unit
