* mim_unit: one MIM capacitor unit of the loop filter (side mim_side from the hand analysis).
.subckt mim_unit top bot
C1 top bot cap w=@mim_side l=@mim_side
.ends mim_unit
