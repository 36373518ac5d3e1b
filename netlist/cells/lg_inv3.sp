* lg_inv3: static inverter of three times the logic width (two devices in parallel per type,
* 1.5 units each): the next-state inverters of the feedback divider, each driving a register's
* input and its wire. Parallel devices rather than fingers: SKY130's generator alternates the
* gate contacts of a multi-finger device at the logic length, which the row cell does not take.
.subckt lg_inv3 a y vdd vss
MPA y a vdd vdd pmos w=1.5*@lg_p_w l=@l
MPB y a vdd vdd pmos w=1.5*@lg_p_w l=@l
MNA y a vss vss nmos w=1.5*@lg_n_w l=@l
MNB y a vss vss nmos w=1.5*@lg_n_w l=@l
.ends lg_inv3
