#!/usr/bin/env tclsh
# Hand analysis of the Laptick PLL for one kit: control range and VIC breakpoints from headroom,
# Kvco, divider ratios, CP current DAC, DN-leg trim from Pelgrom coefficients, loop filter for
# phase margin and bandwidth, lock time, static phase offset and power budget.
# Usage: tclsh analysis/pll.tcl [sky130|sg13g2 ...]     (prints its numbers)
# Sourced by netlist/gen.tcl: analysis_sizes sets the derived sizes (loop filter, trim legs).
set analysis_dir [file dirname [file normalize [info script]]]
source [file join $analysis_dir .. kits kit.tcl]

set pi [expr {acos(-1)}]
# System figures the design is sized for: the specification's limits (spec/spec.tcl), repeated
# here; tests/request_cases.tcl holds them equal.
array set sys {fref 50e6 fvco_min 100e6 fvco_max 1e9 pm_min 55.0 pm_design 60.0 bw_frac 0.1
               mm_limit 2.0 spo_limit 20e-12 lock_limit 5e-6 p_limit 4e-3}

# ---- complex helpers: {re im}
proc c+ {a b} { list [expr {[lindex $a 0]+[lindex $b 0]}] [expr {[lindex $a 1]+[lindex $b 1]}] }
proc c* {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar*$br-$ai*$bi}] [expr {$ar*$bi+$ai*$br}] }
proc c/ {a b} { lassign $a ar ai; lassign $b br bi; set d [expr {$br*$br+$bi*$bi}]
                list [expr {($ar*$br+$ai*$bi)/$d}] [expr {($ai*$br-$ar*$bi)/$d}] }
proc cabs {a} { lassign $a r i; expr {hypot($r,$i)} }
proc carg {a} { lassign $a r i; expr {atan2($i,$r)} }

# Control range allowed by the cascode CP output at supply v: two overdrives plus margin per side.
proc control_range {v} {
    global dsn
    set h [expr {2*$dsn(vov_cp) + $dsn(vmargin)}]
    list $h [expr {$v - $h}]
}

# Square-law transconductance factors from the characterised devices (W/L=4 at 10 uA).
proc kp {type} {
    global dsn
    if {$type eq "n"} { set vov [expr {$dsn(vgs_n_10u)-$dsn(vtn)}] } else { set vov [expr {$dsn(vsg_p_10u)-$dsn(vtp)}] }
    expr {2*10e-6/(4.0*$vov*$vov)}
}

# Relative current mismatch (1 sigma) of a mirror pair of two devices W x L at current i.
proc pair_sigma {type w l i} {
    global kit
    set vov [expr {sqrt(2*$i/([kp $type]*$w/$l))}]
    # Weak inversion bounds gm/I at about 1/(n*Ut) = 25 /V.
    set gmi [expr {min(2.0/$vov, 25.0)}]
    set svt [expr {$kit(avt,$type)/sqrt($w*$l)}]
    set sb  [expr {$kit(abeta,$type)/sqrt($w*$l)}]
    expr {sqrt(2.0)*hypot($gmi*$svt, $sb)}
}

# Transimpedance of the loop filter vctl/icp at w: vcp node has R2+C1 to ground and R1 to
# vctl, which has C2 to ground (poles at 0 and ~1/(R1 C2), zero at 1/(R2 C1)).
proc filter_z {w r1 r2 c1 c2} {
    set za [c+ [list $r2 0] [list 0 [expr {-1.0/($w*$c1)}]]]
    set zb [c+ [list $r1 0] [list 0 [expr {-1.0/($w*$c2)}]]]
    set zp [c/ [c* $za $zb] [c+ $za $zb]]
    c/ $zp [list 1.0 [expr {$w*$r1*$c2}]]
}

# Open-loop gain Icp*Kv*Z/(j w N) (Kv in Hz/V); returns {wc pm_deg}.
proc crossover {icp kv n r1 r2 c1 c2} {
    set lo 1e3; set hi 1e10
    for {set k 0} {$k < 40} {incr k} {
        set w [expr {sqrt($lo*$hi)}]
        set g [c/ [c* [list [expr {$icp*$kv/$n}] 0] [filter_z $w $r1 $r2 $c1 $c2]] [list 0 $w]]
        if {[cabs $g] > 1} { set lo $w } else { set hi $w }
    }
    set w [expr {sqrt($lo*$hi)}]
    set g [c/ [c* [list [expr {$icp*$kv/$n}] 0] [filter_z $w $r1 $r2 $c1 $c2]] [list 0 $w]]
    list $w [expr {180.0 + [carg $g]*180.0/acos(-1)}]
}

# Feedback divider: a T-FF /2 followed by a programmable /M counter, N = 2M, M = 1..10.
proc divider_ratios {} {
    global sys
    set out {}
    for {set m 1} {$m <= 10} {incr m} { lappend out [expr {2*$m}] }
    return $out
}

# CP-current DAC code per divider ratio: keeps Icp/N, hence the loop bandwidth, within 4/3.
proc cp_code {n} { expr {max(1, min(15, round(0.75*$n)))} }

# Time-domain model of the linear loop (averaged CP) from a frequency error df0 at the VCO;
# returns the time after which |phase error| stays below tol for 10 reference cycles.
proc lock_time {icp kv n r1 r2 c1 c2 df0 tol} {
    global sys pi
    set tref [expr {1.0/$sys(fref)}]
    set dt [expr {min($tref/50.0, 0.1*$r1*$c2, 0.1*$r2*$c1)}]
    set vc1 0.0; set vcp 0.0; set vctl 0.0; set theta 0.0
    set ok_since -1; set t 0.0
    # theta: reference-minus-feedback phase error in seconds of reference time.
    while {$t < 40e-6} {
        set i [expr {$icp*$theta/$tref}]
        # node vcp: i = (vcp-vc1)/r2 + (vcp-vctl)/r1 ; solve algebraically for vcp
        set vcp [expr {($i + $vc1/$r2 + $vctl/$r1)/(1.0/$r2 + 1.0/$r1)}]
        set vc1 [expr {$vc1 + $dt*($vcp-$vc1)/($r2*$c1)}]
        set vctl [expr {$vctl + $dt*($vcp-$vctl)/($r1*$c2)}]
        set dfb [expr {($df0 + $kv*$vctl)/$n}]
        set theta [expr {$theta - $dt*$dfb*$tref}]
        set t [expr {$t + $dt}]
        if {abs($theta) < $tol} {
            if {$ok_since < 0} { set ok_since $t }
            if {$t - $ok_since >= 10*$tref} { return $ok_since }
        } else { set ok_since -1 }
    }
    return inf
}

proc design {kitname} {
    global kit sz dsn sys pi
    load_kit $kitname
    set d [dict create kit $kitname]
    # 1. Control range per corner and the usable VCO range.
    foreach c $kit(corners) {
        set v [dict get [kit_corner $c] vdd]
        dict set d range,$c [control_range $v]
    }
    # VIC: the VCR conducts once vctl passes Vtn plus the drop of the offset current Ik (a copy
    # of the 10 uA bias, vic_k_w/vic_ib_w) across RV; slope 1/RV above it.
    set rv [expr {$kit(res_rsh)*$sz(vic_rv_l)/$sz(vic_rv_w)}]
    set ik [expr {$dsn(iref)*$sz(vic_k_w)/$sz(vic_ib_w)}]
    set bp1 [expr {$dsn(vtn) + $ik*$rv}]
    set bp2 [expr {2*$dsn(vtn) + $dsn(vov_sf)}]
    dict set d bp1 $bp1; dict set d bp2 $bp2; dict set d rv $rv; dict set d ik $ik
    set vhi [lindex [dict get $d range,tt] 1]
    set kv [expr {($dsn(f_hi)-$dsn(f_lo))/($vhi-$bp1)}]
    dict set d kv $kv
    lassign $dsn(kv_spread) kmin kmax
    # 2. Divider ratios and CP codes.
    set ns [divider_ratios]
    set rmin 1e9; set rmax 0
    foreach n $ns { set r [expr {double([cp_code $n])/$n}]; set rmin [expr {min($rmin,$r)}]; set rmax [expr {max($rmax,$r)}] }
    dict set d ns $ns; dict set d rmin $rmin; dict set d rmax $rmax
    # 3. Loop filter. Bandwidth cap at the fastest case (Kv max, Icp/N max); phase margin at
    #    both ends of the crossover spread; smallest C1+C2 over the C1/C2 ratio and pole position.
    set wc_cap [expr {2*$pi*$sys(fref)*$sys(bw_frac)}]
    set i0 $dsn(i0)
    set r2 [expr {0.9*$wc_cap/($i0*$rmax*$kv*$kmax)}]
    set best {}
    foreach cr {16 24 32 48 64} {
    for {set x 1.2} {$x <= 4.0} {set x [expr {$x+0.2}]} {
        for {set b 6.0} {$b <= 60.0} {set b [expr {$b+2.0}]} {
            set wcmin [expr {$i0*$rmin*$kv*$kmin*$r2}]
            set wz [expr {$wcmin/$x}]
            set c1 [expr {1.0/($r2*$wz)}]
            set c2 [expr {$c1/$cr}]
            set r1 [expr {1.0/($b*$wz*$c2)}]
            set pms {}
            foreach {nn kk} [list 20 $kmin 2 $kmax 20 $kmax 2 $kmin] {
                lassign [crossover [expr {$i0*[cp_code $nn]}] [expr {$kv*$kk}] $nn $r1 $r2 $c1 $c2] wc pm
                lappend pms $pm
                if {$nn == 2 && $kk == $kmax} { set wcx $wc }
            }
            set pmw [tcl::mathfunc::min {*}$pms]
            if {$pmw >= $sys(pm_design) && $wcx <= $wc_cap} {
                if {$best eq "" || $c1 + $c2 < [dict get $best c1] + [dict get $best c2]} {
                    set best [dict create c1 $c1 c2 $c2 r1 $r1 r2 $r2 x $x b $b]
                }
                break
            }
        }
    }
    }
    if {$best eq ""} { error "$kitname: no loop filter meets PM $sys(pm_design) deg under the bandwidth cap" }
    # Quantise to MIM units and resistor lengths.
    set cu [expr {$kit(cap_ca)*$dsn(mim_side)*$dsn(mim_side)}]
    set n1 [expr {int(ceil([dict get $best c1]/$cu))}]
    set n2 [expr {max(1, int(round([dict get $best c2]/$cu)))}]
    set c1 [expr {$n1*$cu}]; set c2 [expr {$n2*$cu}]
    set r1 [dict get $best r1]; set r2 [dict get $best r2]
    dict set d lf [dict create r1 $r1 r2 $r2 c1 $c1 c2 $c2 n1 $n1 n2 $n2 cu $cu \
        r1_l [expr {$r1/$kit(res_rsh)*$dsn(res_w)}] r2_l [expr {$r2/$kit(res_rsh)*$dsn(res_w)}]]
    set table {}
    set pmw 1e9; set wmax 0
    foreach n {2 10 20} {
        foreach kk [list $kmin 1.0 $kmax] {
            set icp [expr {$i0*[cp_code $n]}]
            lassign [crossover $icp [expr {$kv*$kk}] $n $r1 $r2 $c1 $c2] wc pm
            set tl [lock_time $icp [expr {$kv*$kk}] $n $r1 $r2 $c1 $c2 [expr {-0.02*$n*$sys(fref)}] 100e-12]
            lappend table [list $n $kk $icp [expr {$wc/2/$pi}] $pm $tl]
            set pmw [expr {min($pmw,$pm)}]; set wmax [expr {max($wmax,$wc)}]
        }
    }
    dict set d loop $table
    dict set d pm_worst $pmw
    dict set d fc_max [expr {$wmax/2/$pi}]
    # 4. DN-leg trim from Pelgrom: UP path = NMOS source pair + PMOS output mirror pair,
    #    DN path = PMOS source pair + NMOS output mirror pair, at the mid code (8).
    set ib [expr {8*$i0*(1+$dsn(istb_frac))}]
    set s_up [expr {hypot([pair_sigma n $sz(cp_sn_w) $sz(cp_sn_l) $ib], [pair_sigma p $sz(cp_p_w) $sz(cp_p_l) $ib])}]
    set s_dn [expr {hypot([pair_sigma p $sz(cp_sp_w) $sz(cp_sp_l) $ib], [pair_sigma n $sz(cp_n_w) $sz(cp_n_l) $ib])}]
    set sig [expr {100.0*hypot($s_up,$s_dn)}]
    # Codes 0..7, nominal trim_nom: DN current scaled by 1+(code-trim_nom)*step. The shorter
    # side covers 3 sigma plus the systematic offset allowance with 25 % margin; residual step/2.
    set nom $sz(trim_nom)
    set step [expr {ceil(1.25*(3*$sig + $dsn(mm_sys))/min($nom, 7-$nom)*10.0)/10.0}]
    dict set d trim [dict create sigma $sig sigma3 [expr {3*$sig}] step $step lo [expr {-$nom*$step}] hi [expr {(7-$nom)*$step}] \
                        residual [expr {$step/2.0}]]
    # 5. Static phase offset: trim residual while both pulses are on, plus untrimmed standby
    #    imbalance over the reference period (standby source: base W/L x istb_frac, L x stb_lmul).
    set tref [expr {1.0/$sys(fref)}]
    set spo_trim [expr {$step/2.0/100.0*$dsn(t_rst)}]
    set m $dsn(stb_lmul)
    set s_stb [expr {3*hypot([pair_sigma n [expr {$sz(cp_sn_w)*$dsn(istb_frac)*$m}] [expr {$sz(cp_sn_l)*$m}] [expr {$ib*$dsn(istb_frac)}]], \
                             [pair_sigma p [expr {$sz(cp_sp_w)*$dsn(istb_frac)*$m}] [expr {$sz(cp_sp_l)*$m}] [expr {$ib*$dsn(istb_frac)}]])}]
    set spo_stb [expr {$tref*$dsn(istb_frac)*$s_stb}]
    dict set d spo [dict create trim $spo_trim stb $spo_stb total [expr {$spo_trim+$spo_stb}] s_stb $s_stb]
    # 6. Bias: beta multiplier with K=4: I = 1/(2 kp (W/L) R^2); DAC unit Iref/5.
    set rs [expr {sqrt(1.0/(2*[kp n]*$sz(bn_w)/$sz(bn_l)*$dsn(iref)))}]
    dict set d bias [dict create rs $rs iref $dsn(iref) i0 [expr {$dsn(iref)/5.0}]]
    # 7. Power at 1 GHz: switched capacitance of VCO-rate nodes plus static currents.
    set v $kit(vdd)
    set f $sys(fvco_max)
    # 8 ring nodes + 4 amp/corrector + 6 buffer/divider-input nodes at f; /2../32 chain ~ 1 node at f;
    # feedback /M counter ~ 8 nodes at f/2.
    set nodes_f 19.0
    set p_dyn [expr {($nodes_f*$f + 8*$f/2)*$dsn(c_node)*$v*$v}]
    # Ring crowbar: pseudo-inverters are current-starved, ~50 % extra.
    set p_vco [expr {0.5*8*$f*$dsn(c_node)*$v*$v}]
    set p_cp [expr {$v*15*$i0*(1+2*$dsn(istb_frac))*2}]
    set p_bias [expr {$v*6*20e-6}]
    set p_vic [expr {$v*2*100e-6}]
    dict set d power [dict create dyn $p_dyn vco_crowbar $p_vco cp $p_cp bias $p_bias vic $p_vic \
                         total [expr {$p_dyn+$p_vco+$p_cp+$p_bias+$p_vic}]]
    return $d
}

# Sizes derived from the analysis, for netlist/gen.tcl (loop filter and trim legs).
proc analysis_sizes {kitname} {
    global sz dsn
    set d [design $kitname]
    set lf [dict get $d lf]
    set sz(lf_res_w) $dsn(res_w)
    set sz(lf_r1_l) [dict get $lf r1_l]
    set sz(lf_r2_l) [dict get $lf r2_l]
    set sz(mim_side) $dsn(mim_side)
    set sz(lf_c1_n) [dict get $lf n1]
    set sz(lf_c2_n) [dict get $lf n2]
    set sz(trim_step) [expr {[dict get $d trim step]/100.0}]
    set sz(bias_rs_l) [expr {[dict get $d bias rs]/$::kit(res_rsh)*$sz(bias_rs_w)}]
    return $d
}

proc eng {v u} {
    if {$v eq "inf"} { return "inf $u" }
    foreach {e p} {9 G 6 M 3 k 0 {} -3 m -6 u -9 n -12 p -15 f} {
        if {abs($v) >= 10.0**$e*0.99999} { return "[format %.3g [expr {$v/10.0**$e}]] $p$u" }
    }
    return "[format %.3g $v] $u"
}

proc report {d} {
    global kit sys dsn sz
    set k [dict get $d kit]
    puts "=== Hand analysis: $k (vdd $kit(vdd) V) ==="
    puts "-- Control range (cascode CP output: 2*Vov=[expr {2*$dsn(vov_cp)}] V + [expr {$dsn(vmargin)}] V margin each side)"
    foreach c $kit(corners) {
        lassign [dict get $d range,$c] lo hi
        puts [format "   %-3s vdd=%-5s  vctl %.2f .. %.2f V  (span %.2f V)" $c [dict get [kit_corner $c] vdd] $lo $hi [expr {$hi-$lo}]]
    }
    puts [format "-- VIC: RV = %.2f kOhm, offset current %.0f uA: VCR on at Vtn + Ik*RV = %.2f V (slope %.0f uA/V); source follower on at 2Vtn+Vov_sf = %.2f V" \
        [expr {[dict get $d rv]/1e3}] [expr {[dict get $d ik]*1e6}] [dict get $d bp1] [expr {1e6/[dict get $d rv]}] [dict get $d bp2]]
    lassign [dict get $d range,ss] slo shi
    puts [format "   follower breakpoint inside the ss range (%.2f V): %s" $shi [expr {[dict get $d bp2] < $shi ? "yes" : "NO"}]]
    puts "-- Kvco estimate: [eng $dsn(f_lo) Hz] at [format %.2f [dict get $d bp1]] V .. [eng $dsn(f_hi) Hz] at tt top: Kvco = [eng [dict get $d kv] Hz/V] (spread $dsn(kv_spread))"
    puts "-- Feedback divider (T-FF /2, then /M, M=1..10): N = [dict get $d ns]"
    puts -nonewline "   VCO locks at"
    foreach n [dict get $d ns] { puts -nonewline " [eng [expr {$n*$sys(fref)}] Hz]" }
    puts ""
    puts "-- CP current: 4-bit DAC, Icp = code * [eng $dsn(i0) A], code 1..15 ([eng $dsn(i0) A] .. [eng [expr {15*$dsn(i0)}] A], step [eng $dsn(i0) A])"
    puts -nonewline "   code per N (Icp/N within [format %.2f [dict get $d rmin]]..[format %.2f [dict get $d rmax]] units):"
    foreach n [dict get $d ns] { puts -nonewline " $n:[cp_code $n]" }
    puts ""
    set t [dict get $d trim]
    puts [format "-- DN-leg trim (3 bit): UP/DN mismatch sigma %.2f %%, 3 sigma %.2f %%; step %.1f %%, range %.1f .. +%.1f %%, residual <= %.2f %% (limit %.1f %%)" \
        [dict get $t sigma] [dict get $t sigma3] [dict get $t step] [dict get $t lo] [dict get $t hi] [dict get $t residual] $sys(mm_limit)]
    set need [expr {[dict get $t sigma3] + $dsn(mm_sys)}]
    set have [expr {min([dict get $t hi], -[dict get $t lo])}]
    puts "   nominal code $sz(trim_nom); trim covers 3 sigma + [format %.1f $dsn(mm_sys)] % systematic either way: [expr {$have >= $need ? "yes" : "NO"}] (ratio [format %.2f [expr {$have/$need}]])"
    set lf [dict get $d lf]
    puts "-- Loop filter (vcp: R2+C1 to ground, R1 to vctl, C2 at vctl):"
    puts "   R1 = [eng [dict get $lf r1] Ohm] (w=$dsn(res_w) um, l=[format %.2f [dict get $lf r1_l]] um of $kit(res))"
    puts "   R2 = [eng [dict get $lf r2] Ohm] (w=$dsn(res_w) um, l=[format %.2f [dict get $lf r2_l]] um of $kit(res))"
    puts "   C1 = [eng [dict get $lf c1] F] ([dict get $lf n1] MIM units of $dsn(mim_side) um, [format %.0f [expr {[dict get $lf n1]*$dsn(mim_side)**2}]] um^2)"
    puts "   C2 = [eng [dict get $lf c2] F] ([dict get $lf n2] MIM units, [format %.0f [expr {[dict get $lf n2]*$dsn(mim_side)**2}]] um^2)"
    puts "   N   Kv/nom  Icp       fc          PM      lock(2 % pre-bias error, |phase err|<100 ps x10)"
    foreach row [dict get $d loop] {
        lassign $row n kk icp fc pm tl
        puts [format "   %-3d %-6.2f  %-8s  %-10s  %5.1f   %s" $n $kk [eng $icp A] [eng $fc Hz] $pm [eng $tl s]]
    }
    puts [format "   worst phase margin %.1f deg (limit %.0f); highest fc %s (limit fref/10 = %s)" [dict get $d pm_worst] $sys(pm_min) [eng [dict get $d fc_max] Hz] [eng [expr {$sys(fref)*$sys(bw_frac)}] Hz]]
    set s [dict get $d spo]
    puts "-- Static phase offset estimate: trim residual x t_rst = [eng [dict get $s trim] s], untrimmed standby (3 sigma [format %.2f [expr {100*[dict get $s s_stb]}]] % of Istb) = [eng [dict get $s stb] s], total [eng [dict get $s total] s] (limit [eng $sys(spo_limit) s])"
    set b [dict get $d bias]
    puts "-- Bias: constant-gm core K=4, Iref [eng [dict get $b iref] A] -> Rs = [eng [dict get $b rs] Ohm] ($kit(res)); DAC unit Iref/5 = [eng [dict get $b i0] A]"
    set p [dict get $d power]
    puts "-- Power at 1 GHz: switching [eng [dict get $p dyn] W], VCO crowbar [eng [dict get $p vco_crowbar] W], CP [eng [dict get $p cp] W], VIC [eng [dict get $p vic] W], bias [eng [dict get $p bias] W]; total [eng [dict get $p total] W] (limit [eng $sys(p_limit) W])"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set kits $argv
    if {![llength $kits]} { set kits {sky130 sg13g2} }
    foreach k $kits { report [design $k]; puts "" }
}
