* vco_tuning: VCO frequency against the control voltage over the corner's usable control range
* (vctl_hdr .. vdd-vctl_hdr, the cascode charge pump's headroom from the hand analysis).
* The VCO drives its real load, the duty corrector. No initial conditions: the supply and the
* bias current come up from 0 V (power-on), then the control voltage climbs a staircase
* through the points while the VCO runs (as the loop moves it); the frequency of each step is
* measured over two periods in the second half of the step, or one where two do not fit (a slow
* VCO at a point of the PVT matrix: at a step of 30 ns two periods need 200 MHz, one 133 MHz;
* with two periods only, slow but running points read 0 and failed the oscillation row). Steps near the bottom of the
* range are longer (standby current only: slow). Writes the frequency of every point (f_p<i>)
* and the Kvco of every step inside the band (kvco_s<i>), the control voltages where the
* curve crosses 100 MHz, 500 MHz and 1 GHz (the duty, power and loop benches start there),
* Kvco at the band edges, a monotonicity flag (from 100 MHz up) and a flag that the VCO
* oscillates at every point; fmin and fmax (the least and greatest frequency of the curve) and
* the least and greatest Kvco inside the band are declared reductions of those (bench/run.tcl).
* The curve goes to vco_curve.txt (vctl f) for plots. Forms: full 21 points, short 8, ends 2 (the
* bottom and the top of the range, the short form's first and last points: what CI runs at
* every point of the PVT matrix, held against the committed short form by tests/pvt_cases.tcl).
*@ may-fail t1 t2 t3
*@ reduce fmin min f_p*
*@ reduce fmax max f_p*
*@ reduce kvco_min min kvco_s*
*@ reduce kvco_max max kvco_s*
*@ repeatability 1e-3
.include corner.inc
Vdd vdd 0 pwl(0 0 2n {vdd})
Vctl vctl 0 0
Iib vdd ib pwl(0 0 2n 10u)
Xvco vctl ib outp outn vdd 0 vco
Xload outp outn q qb vdd 0 rsff_duty
* wiring loads of the tiled PLL's nets on the VCO's and the corrector's outputs (kit table
* dsn(cw,pll); bench/run.tcl: 0 on an extracted netlist), as these nodes carry them in the PLL
Cwop outp 0 {cw_pll_outp}
Cwon outn 0 {cw_pll_outn}
Cwq q 0 {cw_pll_clk}
Cwqb qb 0 {cw_pll_clkb}
.control
let vlo = p_vctl_hdr
let vhi = p_vdd - p_vctl_hdr
let vh = p_vdd/2
let npts = 21
if p_short = 1
  let npts = 8
end
* the ends form (CI over the PVT matrix): the first and the last point of the short form
if p_ends = 1
  let npts = 2
end
let vc = vector(npts)
let fv = vector(npts)
let ts = vector(npts + 1)
* staircase: step i at vc[i] from ts[i] to ts[i+1]
let t = 0
let i = 0
while i < npts
  let x = i/(npts - 1)
  let vc[i] = vlo + x*(vhi - vlo)
  let d = 30n
  if x < 0.4
    let d = 80n
  end
  if x < 0.25
    let d = 150n
  end
  if x < 0.1
    let d = 250n
  end
  let ts[i] = t
  let t = t + d
  let i = i + 1
end
let ts[npts] = t
* the PWL source: vc[i] from ts[i] (1 ns ramps: the loop filter cannot step vctl faster)
let np = 2*npts
let pw = vector(2*np)
let i = 0
while i < npts
  let pw[4*i] = ts[i] + 1n
  let pw[4*i+1] = vc[i]
  let pw[4*i+2] = ts[i+1]
  let pw[4*i+3] = vc[i]
  let i = i + 1
end
let pw[0] = 0
alter @vctl[pwl] = pw
let tstop = ts[npts]
tran 10p $&tstop 0 100p
echo "* vctl_V f_Hz" > vco_curve.txt
echo "# vco_tuning: points, then the figures" > out.meas
let i = 0
while i < npts
  let tm = (ts[i] + ts[i+1])/2
  let te = ts[i+1]
  let v = vc[i]
  let t1 = -1
  let t2 = -1
  let t3 = -1
  meas tran t1 when v(outp)=$&vh rise=1 td=$&tm
  meas tran t2 when v(outp)=$&vh rise=2 td=$&tm
  meas tran t3 when v(outp)=$&vh rise=3 td=$&tm
  * two periods where the half step holds them, else one (a VCO slower than the step's length
  * assumes: the curve moves over the PVT matrix); no full period in the half step: 0
  let f = 0
  if t1 > 0
    if t2 > t1
      if t2 < te
        let f = 1/(t2 - t1)
      end
    end
    if t3 > t1
      if t3 < te
        let f = 2/(t3 - t1)
      end
    end
  end
  let fv[i] = f
  echo "$&v $&f" >> vco_curve.txt
  echo "f_p$&i $&f" >> out.meas
  let i = i + 1
end
* control voltages where f crosses 100 MHz, 500 MHz and 1 GHz (linear interpolation),
* Kvco there, least and greatest Kvco inside the band, monotonicity over the whole range
let v100 = -1
let v500 = -1
let v1g = -1
let k100 = 0
let k1g = 0
let mono = 1
let osc = 1
if fv[0] <= 0
  let osc = 0
end
let i = 1
* monotonic: inside the band and above it (the standby plateau below 100 MHz is flat)
while i < npts
  let f0 = fv[i-1]
  let f1 = fv[i]
  let k = (f1 - f0)/(vc[i] - vc[i-1])
  if f1 <= 0
    let osc = 0
  end
  if f1 >= 100e6
    if f1 <= f0
      let mono = 0
    end
  end
  if f0 < 100e6
    if f1 >= 100e6
      let v100 = vc[i-1] + (100e6 - f0)/k
      let k100 = k
    end
  end
  if f0 < 500e6
    if f1 >= 500e6
      let v500 = vc[i-1] + (500e6 - f0)/k
    end
  end
  if f0 < 1e9
    if f1 >= 1e9
      let v1g = vc[i-1] + (1e9 - f0)/k
      let k1g = k
    end
  end
  if f1 > 100e6
    if f0 < 1e9
      echo "kvco_s$&i $&k" >> out.meas
    end
  end
  let i = i + 1
end
echo "v_100m $&v100" >> out.meas
echo "v_500m $&v500" >> out.meas
echo "v_1g $&v1g" >> out.meas
echo "kvco_100m $&k100" >> out.meas
echo "kvco_1g $&k1g" >> out.meas
echo "monotonic $&mono" >> out.meas
echo "oscillates $&osc" >> out.meas
echo "vctl_lo $&vlo" >> out.meas
echo "vctl_hi $&vhi" >> out.meas
.endc
.end
