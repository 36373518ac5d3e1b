* dff_tspc: dynamic D flip-flop (TSPC), rising-edge: the stages of tff with d as stage-1 input;
* stage 3 gives not d, the static inverters q = d and qb. Registers of the feedback counter.
.subckt dff_tspc d clk q qb vdd vss
MP1 n1a d vdd vdd pmos w=@tf_p1_w l=@l
MP2 n1 clk n1a vdd pmos w=@tf_p1_w l=@l
MN1 n1 d vss vss nmos w=@tf_n1_w l=@l
MP3 n2 clk vdd vdd pmos w=@tf_p2_w l=@l
MN2 n2 n1 n2a vss nmos w=@tf_n2_w l=@l
MN3 n2a clk vss vss nmos w=@tf_n2_w l=@l
MP4 t n2 vdd vdd pmos w=@tf_p3_w l=@l
MN4 t clk n3a vss nmos w=@tf_n3_w l=@l
MN5 n3a n2 vss vss nmos w=@tf_n3_w l=@l
MPB q t vdd vdd pmos w=@lg_p_w l=@l
MNB q t vss vss nmos w=@lg_n_w l=@l
MPO qb q vdd vdd pmos w=@lg_p_w l=@l
MNO qb q vss vss nmos w=@lg_n_w l=@l
.ends dff_tspc
