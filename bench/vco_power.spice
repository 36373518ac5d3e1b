* vco_power: supply power of the VCO path at 1 GHz: VCO (VIC, ring, amplifiers, buffers),
* duty corrector, output divider (set to /1, its buffer toggling at 1 GHz; the /2../32 chain
* runs too) and feedback divider (M = 10). The 10 uA bias current comes from its own source
* (the bias cell's), every other current from the measured supply. The control voltage for
* 1 GHz comes from a two-point scan and linear interpolation, then a check run. Writes
* p_vco_path (W), the frequency reached and the current.
.include corner.inc
.option rshunt=1e12
Vdd vdd 0 pwl(0 0 5n {vdd})
Vbias vb 0 pwl(0 0 5n {vdd})
Vctl vctl 0 0.5
Iib vb ib 10u
Xvco vctl ib outp outn vdd 0 vco
Xrs outp outn q qb vdd 0 rsff_duty
Xdo q 0 0 0 o vdd 0 div_out
Xdf q vdd 0 vdd 0 fb vdd 0 div_fb
.control
let vlo = p_vctl_hdr
let vhi = p_vdd - p_vctl_hdr
let vh = p_vdd/2
compose sv values 0 0
let sv[0] = (vlo + vhi)/2
let sv[1] = vhi
let sf = vector(2)
let i = 0
while i < 2
  let v = sv[i]
  alter vctl dc = v
  tran 5p 40n 0 5p
  let per = -1
  meas tran per trig v(outp) val=$&vh rise=1 td=25n targ v(outp) val=$&vh rise=5 td=25n
  let sf[i] = 4/per
  destroy all
  let i = i + 1
end
let vt = sv[0] + (1e9 - sf[0])*(sv[1] - sv[0])/(sf[1] - sf[0])
if vt > vhi
  let vt = vhi
end
alter vctl dc = vt
* 40 periods of the feedback divider's output clock would be 800 ns: the average over
* 4 of its periods (80 ns) after 40 ns of settling is within a few % of it.
let tstop = 40n + 80n
if p_short = 0
  let tstop = 40n + 160n
end
tran 5p $&tstop 0 5p
let per = -1
meas tran per trig v(outp) val=$&vh rise=1 td=40n targ v(outp) val=$&vh rise=21 td=40n
let fm = 20/per
meas tran iavg avg i(vdd) from=40n to=$&tstop
let p = -iavg*p_vdd
let ia = -iavg
echo "p_vco_path $&p" > out.meas
echo "f_power $&fm" >> out.meas
echo "i_vco_path $&ia" >> out.meas
echo "vctl_power $&vt" >> out.meas
.endc
.end
