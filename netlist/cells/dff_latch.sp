* dff_latch: dynamic differential-latch D flip-flop of the PFD (D tied high), after the
* wide-band clock generator paper, section 2.1 and figure 2 (the proposed dynamic D-FF). Node arm is precharged while clk is low and reset is off; the clk rising edge then
* discharges qb through the clk/arm stack and the latch sets q. rst pulls q low directly
* (direct reset device on Out+), discharges arm and pulls qb high through rstb.
.subckt dff_latch clk rst rstb q qb vdd vss
* arm precharge: only with clk low and rst low (series PMOS), discharge by rst
MPA1 pa clk vdd vdd pmos w=@dff_wp l=@l
MPA2 arm rst pa vdd pmos w=@dff_wp l=@l
MNA arm rst vss vss nmos w=@dff_wn l=@l
* set: qb discharged by the clk/arm stack on the clk rising edge
MNS1 qb clk ns vss nmos w=@dff_wset l=@l
MNS2 ns arm vss vss nmos w=@dff_wset l=@l
* qb keeper while clk is low (off while clk is high, so the set stack never fights it)
MPK1 pk q vdd vdd pmos w=@dff_wkeep l=@l
MPK2 qb clk pk vdd pmos w=@dff_wkeep l=@l
* qb reset pull-up
MPR qb rstb vdd vdd pmos w=@dff_wp l=@l
* q = not qb, with the direct reset device on q
MPQ q qb vdd vdd pmos w=@dff_wq_p l=@l
MNQ q qb vss vss nmos w=@dff_wq_n l=@l
MNR q rst vss vss nmos w=@dff_wq_n l=@l
.ends dff_latch
