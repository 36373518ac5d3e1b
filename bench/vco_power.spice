* vco_power: supply power of the VCO path at 1 GHz: VCO (VIC, ring, amplifiers, buffers),
* duty corrector, output divider (set to /1, its buffer toggling at 1 GHz; the /2../32 chain
* runs too) and feedback divider (M = 10). The 10 uA bias current comes from its own source
* (the bias cell's), every other current from the measured supply. The control voltage for
* 1 GHz comes from vco_tuning of the same corner. One transient from power-on; the current is
* averaged over four periods of the feedback divider (80 ns; full form 160 ns) after 40 ns.
* Writes p_vco_path (W), the frequency reached and the current.
*@ uses vco_tuning
.include corner.inc
.option rshunt=1e12
Vdd vdd 0 pwl(0 0 2n {vdd})
Vbias vb 0 pwl(0 0 2n {vdd})
Vctl vctl 0 {u_vco_tuning_v_1g}
Iib vb ib pwl(0 0 2n 10u)
Xvco vctl ib outp outn vdd 0 vco
Xrs outp outn q qb vdd 0 rsff_duty
Xdo q 0 0 0 o vdd 0 div_out
Xdf q vdd 0 vdd 0 fb vdd 0 div_fb
.control
let vh = p_vdd/2
let tstop = 40n + 80n
if p_short = 0
  let tstop = 40n + 160n
end
tran 5p $&tstop 0 50p
meas tran t1 when v(outp)=$&vh rise=1 td=40n
meas tran t21 when v(outp)=$&vh rise=21 td=40n
let fm = 20/(t21 - t1)
meas tran iavg avg i(vdd) from=40n to=$&tstop
let p = -iavg*p_vdd
let ia = -iavg
echo "p_vco_path $&p" > out.meas
echo "f_power $&fm" >> out.meas
echo "i_vco_path $&ia" >> out.meas
.endc
.end
