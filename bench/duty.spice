* duty: duty cycle at the corrector output q (rsff_duty on the VCO's outp/outn) near 100 MHz,
* 500 MHz and 1 GHz, and at the output of the output divider for every ratio (/1../32) near
* 1 GHz. Loads as in the PLL: q drives the output divider, qb the feedback divider (M = 10).
* The control voltages for the three frequencies come from a three-point scan of the corner's
* control range and linear interpolation. In the 1 GHz run the divider's select code steps
* through every ratio (segments of 3n+4 input periods). Duty cycle = high time / period at
* vdd/2, averaged over three periods for q, one period per divider ratio. Writes duty_min,
* duty_max (%) and the single figures.
.include corner.inc
* The dividers' dynamic (TSPC) nodes float at DC: power-on ramp and 1 Tohm node shunts.
.option rshunt=1e12
Vdd vdd 0 pwl(0 0 5n {vdd})
Vctl vctl 0 0.5
Iib vdd ib 10u
Vs0 sel0 0 0
Vs1 sel1 0 0
Vs2 sel2 0 0
Vm m 0 pwl(0 0 5n {vdd})
Xvco vctl ib outp outn vdd 0 vco
Xrs outp outn q qb vdd 0 rsff_duty
Xdo q sel2 sel1 sel0 o vdd 0 div_out
Xdf qb m 0 m 0 fb vdd 0 div_fb
.control
let vlo = p_vctl_hdr
let vhi = p_vdd - p_vctl_hdr
let vh = p_vdd/2
compose sv values 0 0 0
let sv[0] = vlo
let sv[1] = (vlo + vhi)/2
let sv[2] = vhi
let sf = vector(3)
* 1. scan (the bottom point gets a longer start-up window: standby current only)
let i = 0
let fprev = 20e6
while i < 3
  let v = sv[i]
  alter vctl dc = v
  let tstop = 60n + 8/fprev
  let tstep = 1/fprev/200
  tran $&tstep $&tstop 0 $&tstep
  let ta = 60n + 2/fprev
  let per = -1
  meas tran per trig v(outp) val=$&vh rise=1 td=$&ta targ v(outp) val=$&vh rise=3 td=$&ta
  let sf[i] = 2/per
  if per > 0
    let fprev = sf[i]
  end
  destroy all
  let i = i + 1
end
print sv sf
* 2. the three frequencies
compose ft values 100e6 500e6 1e9
let dmin = 100
let dmax = 0
let j = 0
while j < 3
  let fgoal = ft[j]
  * piecewise-linear inverse of the scan, clamped to the range
  let vt = sv[0] + (fgoal - sf[0])*(sv[1] - sv[0])/(sf[1] - sf[0])
  if fgoal > sf[1]
    let vt = sv[1] + (fgoal - sf[1])*(sv[2] - sv[1])/(sf[2] - sf[1])
  end
  if vt < vlo
    let vt = vlo
  end
  if vt > vhi
    let vt = vhi
  end
  alter vctl dc = vt
  let tp0 = 1/fgoal
  let ts = 40n + 10*tp0
  let tstop = ts + 5*tp0
  if j = 2
    * divider select segments: /1 /2 /4 /8 /16 /32 from ts on
    let u1 = ts + 7*tp0
    let u2 = ts + 17*tp0
    let u3 = ts + 33*tp0
    let u4 = ts + 61*tp0
    let u5 = ts + 113*tp0
    let tstop = ts + 214*tp0
    let w1 = u1 + 20p
    let w2 = u2 + 20p
    let w3 = u3 + 20p
    let w4 = u4 + 20p
    let w5 = u5 + 20p
    alter vs0 pwl = [ 0 0 $&u1 0 $&w1 $&p_vdd $&u2 $&p_vdd $&w2 0 $&u3 0 $&w3 $&p_vdd $&u4 $&p_vdd $&w4 0 $&u5 0 $&w5 $&p_vdd ]
    alter vs1 pwl = [ 0 0 $&u2 0 $&w2 $&p_vdd $&u4 $&p_vdd $&w4 0 ]
    alter vs2 pwl = [ 0 0 $&u4 0 $&w4 $&p_vdd ]
  end
  let tstep = tp0/150
  tran $&tstep $&tstop 0 $&tstep
  let per = -1
  meas tran per trig v(q) val=$&vh rise=1 td=$&ts targ v(q) val=$&vh rise=4 td=$&ts
  let fm = 3/per
  * duty of q over three periods
  let hsum = 0
  let k = 1
  while k <= 3
    meas tran tr when v(q)=$&vh rise=$&k td=$&ts
    meas tran tf when v(q)=$&vh fall=1 td=$&tr
    let hsum = hsum + (tf - tr)
    let k = k + 1
  end
  let dq = 100*hsum/per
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
  if dq < dmin
    let dmin = dq
  end
  if dq > dmax
    let dmax = dq
  end
  if j = 2
    * one period of the divider output per segment, from its second rising edge after the switch
    compose so values 0 7 17 33 61 113
    compose no values 1 2 4 8 16 32
    let k = 0
    while k < 6
      let n = no[k]
      let td = ts + so[k]*tp0
      meas tran ta when v(o)=$&vh rise=2 td=$&td
      meas tran tb when v(o)=$&vh rise=3 td=$&td
      meas tran tc when v(o)=$&vh fall=1 td=$&ta
      let dn = 100*(tc - ta)/(tb - ta)
      echo "duty_div$&n $&dn" >> out.meas
      if dn < dmin
        let dmin = dn
      end
      if dn > dmax
        let dmax = dn
      end
      let k = k + 1
    end
  end
  destroy all
  let j = j + 1
end
echo "duty_min $&dmin" >> out.meas
echo "duty_max $&dmax" >> out.meas
.endc
.end
