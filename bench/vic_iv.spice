* vic_iv: VIC output current (mirrored by a copy of the ring's PMOS source device) against the
* control voltage over the corner's usable control range (vctl_hdr .. vdd-vctl_hdr, from the
* hand analysis). Writes the end currents, the monotonicity flag and the linearity error (worst
* deviation from the least-squares line, % of the full-scale current change) over the range,
* and the linearity over the locking window, the control voltages where the VCO crosses 100 MHz
* and 1 GHz (from vco_tuning): the slope of each 50 mV segment of the window against the mean
* slope over the window (gm_rel_s<k>); their least and greatest (gm_rel_min, gm_rel_max: the
* vic_linearity row) are declared reductions (bench/run.tcl).
*@ uses vco_tuning
*@ reduce gm_rel_min min gm_rel_s*
*@ reduce gm_rel_max max gm_rel_s*
*@ repeatability 1e-3
.include corner.inc
Vdd vdd 0 {vdd}
Vctl vctl 0 0
Iib vdd ib 10u
Xvic vctl ib vbp vdd 0 vic
* A copy of one ring load (gate vbp) into a source held at mid-supply.
Mout vm vbp vdd vdd pmos w=@dly_ps_w l=@dly_s_l nf=@dly_ps_nf
Vm vm 0 {vdd/2}
.control
let vlo = p_vctl_hdr
let vhi = p_vdd - p_vctl_hdr
let step = 5m
if p_short = 0
  let step = 1m
end
dc vctl 0 $&p_vdd $&step
let iout = i(vm)
wrdata vic_iv_curve.txt iout
* window = usable control range
let n = length(iout)
let vv = v(vctl)
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
let k = 0
let m = 0
let mono = 1
let imin = 1
let imax = 0
while k < n
  if vv[k] >= vlo - 1e-9
    if vv[k] <= vhi + 1e-9
      let x = vv[k]
      let y = iout[k]
      let sx = sx + x
      let sy = sy + y
      let sxx = sxx + x*x
      let sxy = sxy + x*y
      let m = m + 1
      if k > 0
        if iout[k] < iout[k-1]
          let mono = 0
        end
      end
    end
  end
  let k = k + 1
end
let slope = (m*sxy - sx*sy)/(m*sxx - sx*sx)
let icpt = (sy - slope*sx)/m
* the currents at the two ends of the range
let k = 0
let ilo = 0
let ihi = 0
while k < n
  if vv[k] >= vlo - 1e-9
    if vv[k] <= vhi + 1e-9
      if ilo = 0
        let ilo = iout[k]
      end
      let ihi = iout[k]
    end
  end
  let k = k + 1
end
* worst deviation from the line inside the range: ngspice's maximum() over the deviations,
* zero outside the range (tests/reduce_cases.tcl runs maximum() and minimum() both ways)
let inw = (vv ge (vlo - 1e-9)) * (vv le (vhi + 1e-9))
let dev = abs(iout - (slope*vv + icpt))*inw
let emax = maximum(dev)
let lin = 100*emax/(ihi - ilo)
let gm = slope
echo "i_at_vctl_lo $&ilo" > out.meas
echo "i_at_vctl_hi $&ihi" >> out.meas
echo "lin_err_pct $&lin" >> out.meas
echo "monotonic $&mono" >> out.meas
echo "gm_fit $&gm" >> out.meas
echo "vctl_lo $&vlo" >> out.meas
echo "vctl_hi $&vhi" >> out.meas
* ---- the locking window: local slope over 50 mV against the window's mean slope
let wlo = p_u_vco_tuning_v_100m
let whi = p_u_vco_tuning_v_1g
let seg = floor(50m/step + 0.5)
let k = 0
let klo = -1
let khi = -1
while k < n
  if vv[k] >= wlo - 1e-9
    if vv[k] <= whi + 1e-9
      if klo < 0
        let klo = k
      end
      let khi = k
    end
  end
  let k = k + 1
end
let gmean = (iout[khi] - iout[klo])/(vv[khi] - vv[klo])
echo "gm_window_lo $&wlo" >> out.meas
echo "gm_window_hi $&whi" >> out.meas
echo "gm_mean $&gmean" >> out.meas
* whole 50 mV segments from the window's bottom (the last, shorter, remainder is left out)
let k = 0
let a = klo
while a + seg <= khi
  let g = (iout[a+seg] - iout[a])/(vv[a+seg] - vv[a])/gmean
  echo "gm_rel_s$&k $&g" >> out.meas
  let a = a + seg
  let k = k + 1
end
.endc
.end
