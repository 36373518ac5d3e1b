* inv_delay: propagation delay of the inverter cell driving a fan-out of 4.
* Used to confirm the toolchain: the same bench runs on the schematic and the extracted cell.
*@ repeatability 1e-3
.include corner.inc
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 0.2n 20p 20p 1n 2n)
Xdrv in a vdd 0 inv
Xdut a y vdd 0 inv
Xl1 y l1 vdd 0 inv
Xl2 y l2 vdd 0 inv
Xl3 y l3 vdd 0 inv
Xl4 y l4 vdd 0 inv
.control
tran 1p 4.5n
let vh = p_vdd/2
meas tran tphl trig v(a) val=$&vh rise=2 targ v(y) val=$&vh fall=2
meas tran tplh trig v(a) val=$&vh fall=2 targ v(y) val=$&vh rise=2
meas tran iavg avg i(vdd) from=2.2n to=4.2n
let p = -iavg*p_vdd
echo "tphl $&tphl" > out.meas
echo "tplh $&tplh" >> out.meas
echo "power $&p" >> out.meas
.endc
.end
