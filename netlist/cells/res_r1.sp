* res_r1: loop-filter resistor R1 (length from the hand analysis, on the 10 nm generator grid).
.subckt res_r1 a b sub
R1 a b sub res w=@lf_res_w l=round(@lf_r1_l*100)/100.0
.ends res_r1
