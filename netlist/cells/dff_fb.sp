* dff_fb: the TSPC D flip-flop of dff_tspc with its third stage at twice the width and its
* static outputs at three times the logic width (wide devices as two in parallel): the registers of the feedback divider's shift register, whose outputs each drive
* a transmission gate, a gate of the terminal-count decode and their wires within one period
* of the divider's clock (half the VCO's frequency).
.subckt dff_fb d clk q qb vdd vss
MP1 n1a d vdd vdd pmos w=@tf_p1_w l=@l
MP2 n1 clk n1a vdd pmos w=@tf_p1_w l=@l
MN1 n1 d vss vss nmos w=@tf_n1_w l=@l
MP3 n2 clk vdd vdd pmos w=@tf_p2_w l=@l
MN2 n2 n1 n2a vss nmos w=@tf_n2_w l=@l
MN3 n2a clk vss vss nmos w=@tf_n2_w l=@l
MP4A t n2 vdd vdd pmos w=@tf_p3_w l=@l
MP4B t n2 vdd vdd pmos w=@tf_p3_w l=@l
MN4 t clk n3a vss nmos w=2*@tf_n3_w l=@l
MN5 n3a n2 vss vss nmos w=2*@tf_n3_w l=@l
MPBA q t vdd vdd pmos w=1.5*@lg_p_w l=@l
MPBB q t vdd vdd pmos w=1.5*@lg_p_w l=@l
MNBA q t vss vss nmos w=1.5*@lg_n_w l=@l
MNBB q t vss vss nmos w=1.5*@lg_n_w l=@l
MPOA qb q vdd vdd pmos w=1.5*@lg_p_w l=@l
MPOB qb q vdd vdd pmos w=1.5*@lg_p_w l=@l
MNOA qb q vss vss nmos w=1.5*@lg_n_w l=@l
MNOB qb q vss vss nmos w=1.5*@lg_n_w l=@l
.ends dff_fb
