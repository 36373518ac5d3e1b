* cp: charge pump: four cp_unit slices in parallel, the DN trim legs, and MOS decoupling of
* the cascode biases (the cascode gates switch onto them every cycle).
.subckt cp up upb dn dnb t0 t1 t2 vbn vbp vbnc vbpc out vdd vss
XU0 up upb dn dnb vbn vbp vbnc vbpc pg ng nd out vdd vss cp_unit
XU1 up upb dn dnb vbn vbp vbnc vbpc pg ng nd out vdd vss cp_unit
XU2 up upb dn dnb vbn vbp vbnc vbpc pg ng nd out vdd vss cp_unit
XU3 up upb dn dnb vbn vbp vbnc vbpc pg ng nd out vdd vss cp_unit
XT t0 t1 t2 ng nd vss cp_trim
XD vbpc vbnc vdd vss cp_decap
.ends cp
