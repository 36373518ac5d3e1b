* tff: dynamic T flip-flop (true single-phase clock, TSPC), toggles on every rising clk edge:
* the "dynamic CMOS T-FF" of the wide-band clock generator paper, section 2.4, the repeatable
* cell of both dividers.
* Stage 1 (MP1/MP2/MN1, transparent while clk is low): n1 = not t.
* Stage 2 (MP3/MN2/MN3): precharged high while clk is low, n2 = not n1 after clk rises.
* Stage 3 (MP4/MN4/MN5): t = not n2 while clk is high, held while clk is low.
* The output t feeds stage 1, so t = not t(previous) at every rising edge. Static inverters
* give q (in phase with t) and qb and keep the dynamic node lightly loaded.
.subckt tff clk q qb vdd vss
MP1 n1a t vdd vdd pmos w=@tf_p1_w l=@l
MP2 n1 clk n1a vdd pmos w=@tf_p1_w l=@l
MN1 n1 t vss vss nmos w=@tf_n1_w l=@l
MP3 n2 clk vdd vdd pmos w=@tf_p2_w l=@l
MN2 n2 n1 n2a vss nmos w=@tf_n2_w l=@l
MN3 n2a clk vss vss nmos w=@tf_n2_w l=@l
MP4 t n2 vdd vdd pmos w=@tf_p3_w l=@l
MN4 t clk n3a vss nmos w=@tf_n3_w l=@l
MN5 n3a n2 vss vss nmos w=@tf_n3_w l=@l
MPB qb t vdd vdd pmos w=@lg_p_w l=@l
MNB qb t vss vss nmos w=@lg_n_w l=@l
MPO q qb vdd vdd pmos w=@lg_p_w l=@l
MNO q qb vss vss nmos w=@lg_n_w l=@l
.ends tff
