* tgate: transmission gate (CP switch): conducts between a and b while en is high.
.subckt tgate a b en enb vdd vss
MN a en b vss nmos w=@tg_wn l=@l
MP a enb b vdd pmos w=@tg_wp l=@l
.ends tgate
