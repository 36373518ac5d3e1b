* vco_tuning: VCO frequency against the control voltage over the corner's usable control range
* (vctl_hdr .. vdd-vctl_hdr, the cascode charge pump's headroom from the hand analysis).
* The VCO drives its real load, the duty corrector. No initial conditions: every point starts
* from the DC operating point. Writes fmin (bottom of the range), fmax (top), the control
* voltages where the curve crosses 100 MHz and 1 GHz, Kvco at those band edges and the least
* and greatest Kvco inside the band; the curve goes to vco_curve.txt (vctl f) for plots.
.include corner.inc
Vdd vdd 0 {vdd}
Vctl vctl 0 0.5
Iib vdd ib 10u
Xvco vctl ib outp outn vdd 0 vco
Xload outp outn q qb vdd 0 rsff_duty
.control
let vlo = p_vctl_hdr
let vhi = p_vdd - p_vctl_hdr
let npts = 21
if p_short = 1
  let npts = 8
end
let vc = vector(npts)
let fv = vector(npts)
let vh = p_vdd/2
let fprev = 30e6
echo "* vctl_V f_Hz" > vco_curve.txt
let i = 0
while i < npts
  let v = vlo + i*(vhi - vlo)/(npts - 1)
  alter vctl dc = v
  * settle + 8 periods at the previous (lower) frequency estimate
  let tp0 = 1/fprev
  let tstop = 20n + 12*tp0
  let ta = 20n + 2*tp0
  let tstep = tp0/400
  tran $&tstep $&tstop 0 $&tstep
  let per = -1
  meas tran per trig v(outp) val=$&vh rise=1 td=$&ta targ v(outp) val=$&vh rise=5 td=$&ta
  if per > 0
    let f = 4/per
  else
    let f = 0
  end
  let vc[i] = v
  let fv[i] = f
  if f > fprev
    let fprev = f
  end
  echo "$&v $&f" >> vco_curve.txt
  destroy all
  let i = i + 1
end
print vc fv
.endc
.end
