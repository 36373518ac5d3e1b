* duty: duty cycle at the corrector output q (rsff_duty on the VCO's outp/outn) near 100 MHz,
* 500 MHz and 1 GHz, and at the output of the output divider for every ratio (/1../32) near
* 1 GHz. Loads as in the PLL: q drives the output divider, qb the feedback divider (M = 10).
* The control voltages for the three frequencies come from vco_tuning of the same corner. One
* transient from the operating point (the VCO starts by itself, see vco_startup; after a
* supply ramp the VIC's nanoampere-level nodes settle for over 150 ns at the ff corner): the
* control voltage steps through the three values; in the 1 GHz
* step the divider's select code steps through every ratio (segments of 3n+4 input periods).
* Duty cycle = high time / period at vdd/2, averaged over three periods for q, one period per
* divider ratio; the same output period against the VCO's checks every output ratio at 1 GHz.
* The supply power of the VCO path (VCO, corrector, both dividers; the 10 uA bias current from
* its own source) is averaged over the last five feedback-divider periods of the 1 GHz step
* (output divider at /32 then). Writes the single duty figures, div_out_ok and p_vco_path (W);
* duty_min and duty_max (%) are their least and greatest, declared below (bench/run.tcl).
*@ uses vco_tuning
*@ reduce duty_min min duty_q_* duty_div*
*@ reduce duty_max max duty_q_* duty_div*
*@ repeatability 1e-3
.include corner.inc
* The dividers' dynamic (TSPC) nodes float at DC: 1 Gohm node shunts. With 1 Tohm the SG13G2 ff
* bench with the shift-register feedback divider (commit da2b03c) found no operating point
* ('Transient op failed, timestep too small'), as the tuning and lock benches did (issue 35). The
* shunts' own current (at most 2 nA a node, a few hundred nodes) adds under 1 uA to the supply
* current the VCO path's power is read from.
.option rshunt=1e9
Vdd vdd 0 {vdd}
Vbias vb 0 {vdd}
Iib vb ib 10u
Vctl vctl 0 0
Vs0 sel0 0 0
Vs1 sel1 0 0
Vs2 sel2 0 0
Vm m 0 {vdd}
Xvco vctl ib outp outn vdd 0 vco
Xrs outp outn q qb vdd 0 rsff_duty
* wiring loads of the tiled PLL's nets on the VCO's and the corrector's outputs (kit table
* dsn(cw,pll); bench/run.tcl: 0 on an extracted netlist), as these nodes carry them in the PLL
Cwop outp 0 {cw_pll_outp}
Cwon outn 0 {cw_pll_outn}
Cwq q 0 {cw_pll_clk}
Cwqb qb 0 {cw_pll_clkb}
Xdo q sel2 sel1 sel0 o vdd 0 div_out
Xdf qb m 0 m 0 fb vdd 0 div_fb
.control
let vh = p_vdd/2
compose ft values 100e6 500e6 1e9
compose vt values 0 0 0
let vt[0] = p_u_vco_tuning_v_100m
let vt[1] = p_u_vco_tuning_v_500m
let vt[2] = p_u_vco_tuning_v_1g
* steps, 3 periods measured at the end of each: 100 MHz 300 ns (the ring starts from its
* operating point, slowest at the bottom of the range: 150 ns left the phase of the two
* sides still settling at the ff corner), 500 MHz 50 ns
let tb = vector(4)
let tb[0] = 0
let tb[1] = 300n
let tb[2] = tb[1] + 50n
* 1 GHz step: settle 35 ns, then the divider segments /1 /2 /4 /8 /16 /32
let ts = tb[2] + 35n
let tp = 1n
let u1 = ts + 7*tp
let u2 = ts + 17*tp
let u3 = ts + 33*tp
let u4 = ts + 61*tp
let u5 = ts + 113*tp
let tb[3] = ts + 214*tp
let w1 = u1 + 20p
let w2 = u2 + 20p
let w3 = u3 + 20p
let w4 = u4 + 20p
let w5 = u5 + 20p
let pw = vector(10)
let pw[0] = 0
let pw[1] = vt[0]
let pw[2] = tb[1]
let pw[3] = vt[0]
let pw[4] = tb[1] + 1n
let pw[5] = vt[1]
let pw[6] = tb[2]
let pw[7] = vt[1]
let pw[8] = tb[2] + 1n
let pw[9] = vt[2]
alter @vctl[pwl] = pw
let tstop = tb[3]
alter @vs0[pwl] = [ 0 0 $&u1 0 $&w1 $&p_vdd $&u2 $&p_vdd $&w2 0 $&u3 0 $&w3 $&p_vdd $&u4 $&p_vdd $&w4 0 $&u5 0 $&w5 $&p_vdd ]
alter @vs1[pwl] = [ 0 0 $&u2 0 $&w2 $&p_vdd $&u4 $&p_vdd $&w4 0 ]
alter @vs2[pwl] = [ 0 0 $&u4 0 $&w4 $&p_vdd ]
tran 5p $&tstop 0 50p
let j = 0
while j < 3
  * the last three periods of q before the end of the step (window 6 nominal periods: room for
  * a frequency 30 % below the target, which the coarse short-form tuning curve can give)
  let te = tb[j+1]
  let tw = te - 6/ft[j]
  meas tran ta when v(q)=$&vh rise=1 td=$&tw
  meas tran tz when v(q)=$&vh rise=4 td=$&tw
  let per = (tz - ta)/3
  let hsum = 0
  let k = 1
  while k <= 3
    meas tran tr when v(q)=$&vh rise=$&k td=$&tw
    meas tran tf when v(q)=$&vh fall=1 td=$&tr
    let hsum = hsum + (tf - tr)
    let k = k + 1
  end
  let dq = 100*hsum/(tz - ta)
  let fm = 1/per
  if j = 0
    echo "duty_q_100m $&dq" > out.meas
    echo "f_q_100m $&fm" >> out.meas
  end
  if j = 1
    echo "duty_q_500m $&dq" >> out.meas
    echo "f_q_500m $&fm" >> out.meas
  end
  if j = 2
    echo "duty_q_1g $&dq" >> out.meas
    echo "f_q_1g $&fm" >> out.meas
  end
  let j = j + 1
end
* one period of the divider output per segment, from its second rising edge after the switch;
* a miscount is off by at least one VCO period (the check allows 1/4)
compose so values 0 7 17 33 61 113
compose no values 1 2 4 8 16 32
let okout = 1
let k = 0
while k < 6
  let n = no[k]
  let td = ts + so[k]*tp
  meas tran ta when v(o)=$&vh rise=2 td=$&td
  meas tran tb2 when v(o)=$&vh rise=3 td=$&td
  meas tran tc when v(o)=$&vh fall=1 td=$&ta
  let dn = 100*(tc - ta)/(tb2 - ta)
  * the VCO period at the start of that output period (the frequency still drifts by a few %
  * over the 1 GHz step as the VIC settles)
  meas tran tq1 when v(q)=$&vh rise=1 td=$&ta
  meas tran tq3 when v(q)=$&vh rise=3 td=$&ta
  let r = 2*(tb2 - ta)/(tq3 - tq1)
  if abs(r - n) > 0.25
    let okout = 0
  end
  echo "duty_div$&n $&dn" >> out.meas
  echo "r_out_$&n $&r" >> out.meas
  let k = k + 1
end
echo "div_out_ok $&okout" >> out.meas
meas tran iavg avg i(vdd) from=$&u5 to=$&tstop
let p = -iavg*p_vdd
echo "p_vco_path $&p" >> out.meas
.endc
.end
