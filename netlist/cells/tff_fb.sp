* tff_fb: the TSPC T flip-flop of tff with a tapered static output: q at six times the logic
* width (three double-width devices in parallel) drives the clock of the feedback divider's five registers and its wire.
.subckt tff_fb clk q qb vdd vss
MP1 n1a t vdd vdd pmos w=@tf_p1_w l=@l
MP2 n1 clk n1a vdd pmos w=@tf_p1_w l=@l
MN1 n1 t vss vss nmos w=@tf_n1_w l=@l
MP3 n2 clk vdd vdd pmos w=@tf_p2_w l=@l
MN2 n2 n1 n2a vss nmos w=@tf_n2_w l=@l
MN3 n2a clk vss vss nmos w=@tf_n2_w l=@l
MP4 t n2 vdd vdd pmos w=@tf_p3_w l=@l
MN4 t clk n3a vss nmos w=@tf_n3_w l=@l
MN5 n3a n2 vss vss nmos w=@tf_n3_w l=@l
MPB qb t vdd vdd pmos w=2*@lg_p_w l=@l
MNB qb t vss vss nmos w=2*@lg_n_w l=@l
MPOA q qb vdd vdd pmos w=2*@lg_p_w l=@l
MPOB q qb vdd vdd pmos w=2*@lg_p_w l=@l
MPOC q qb vdd vdd pmos w=2*@lg_p_w l=@l
MNOA q qb vss vss nmos w=2*@lg_n_w l=@l
MNOB q qb vss vss nmos w=2*@lg_n_w l=@l
MNOC q qb vss vss nmos w=2*@lg_n_w l=@l
.ends tff_fb
