* res_r2: loop-filter resistor R2 (the zero resistor; length from the hand analysis).
.subckt res_r2 a b sub
R1 a b sub res w=@lf_res_w l=round(@lf_r2_l*100)/100.0
.ends res_r2
