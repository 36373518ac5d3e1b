* pll_power: total supply power of the PLL locked at 1 GHz (every block: bias, PFD, CP, loop
* filter, VCO, duty corrector, both dividers with the output divider at /1), all from the one
* supply source. Measured in the N = 20 transient of pll_lock (mean Vdd current over its last
* 10 locked reference cycles x vdd): that bench already runs the whole PLL locked at 1 GHz, so
* no second transient of the same circuit is spent on it (CI time). p_total is written only if
* that case locked; vdd is the corner's supply.
*@ uses pll_lock
.include corner.inc
Vdd vdd 0 {vdd}
Rl vdd 0 1k
.control
echo "vdd $&p_vdd" > out.meas
if p_u_pll_lock_locked_n20 = 1
  echo "p_total $&p_u_pll_lock_p_1g" >> out.meas
  echo "fref_1g $&p_u_pll_lock_fref_n20" >> out.meas
end
.endc
.end
