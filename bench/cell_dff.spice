* cell_dff: the PFD's latch D flip-flop cell (dff_latch) clocked and reset every 4 ns, q and qb
* each loading a gate (the CP buffer on q, the reset NOR on qb). Only dff_latch is taken from
* the cell netlist (by name): everything else is drawn here, so
*   tclsh bench/run.tcl <kit> tt cell_dff -netlist build/<kit>/pex/dff_latch.spice
* runs the same bench on the extracted cell. Writes tcq (clk rising to q rising), trq (rst
* rising to q falling), tcqb (clk rising to qb falling) and the average supply current.
*@ repeatability 1e-3
.include corner.inc
Vdd vdd 0 {vdd}
Vclk clk 0 pulse(0 {vdd} 1n 30p 30p 2n 4n)
Vrst rst 0 pulse(0 {vdd} 3n 30p 30p 0.5n 4n)
Vrstb rstb 0 pulse({vdd} 0 3n 30p 30p 0.5n 4n)
Xdut clk rst rstb q qb vdd 0 dff_latch
MLP1 l1 q vdd vdd pmos w=@buf_wp l=@l
MLN1 l1 q 0 0 nmos w=@buf_wn l=@l
MLP2 l2 qb vdd vdd pmos w=@nor_wp l=@l
MLN2 l2 qb 0 0 nmos w=@nor_wn l=@l
.control
tran 1p 9n
let vh = p_vdd/2
meas tran tcq trig v(clk) val=$&vh rise=2 targ v(q) val=$&vh rise=2
meas tran tcqb trig v(clk) val=$&vh rise=2 targ v(qb) val=$&vh fall=2
meas tran trq trig v(rst) val=$&vh rise=2 targ v(q) val=$&vh fall=2
meas tran iavg avg i(vdd) from=4.5n to=8.5n
let idd = -iavg
echo "tcq $&tcq" > out.meas
echo "tcqb $&tcqb" >> out.meas
echo "trq $&trq" >> out.meas
echo "idd $&idd" >> out.meas
.endc
.end
