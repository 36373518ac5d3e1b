# SkyWater SKY130 kit table: every SKY130-specific fact lives here.
# Sourced by every Tcl script via kits/kit.tcl; values quoted from the kit's model files.
set kit(name)      sky130
set kit(pdk)       sky130A
set kit(vdd)       1.8
# Device models (LVS reference netlists carry these names).
set kit(nmos)      sky130_fd_pr__nfet_01v8
set kit(pmos)      sky130_fd_pr__pfet_01v8
set kit(cap)       sky130_fd_pr__cap_mim_m3_1
# The 0.35 um-wide variant: what Magic extracts (the model fixes w; netlists give l only).
set kit(res)       sky130_fd_pr__res_xhigh_po_0p35
# SPICE device-line formats: %1$s name, %2$s pins, %3$s model, %4$s w, %5$s l, %6$s fingers, %7$s mult,
# MOS only: %8$s ad, %9$s as, %10$s pd, %11$s ps (netlist/gen.tcl, from kit(diff_ext)).
# Models use scale=1u: sizes are written in um without a suffix. The sky130 models take no
# diffusion area by default (zero drain/source junction): the netlist states them as the
# Magic generator draws them (0.29 um contacted diffusion per strip), so schematic and
# extracted node capacitances agree.
set kit(fmt,mos)   {X%1$s %2$s %3$s w=%4$s l=%5$s nf=%6$s m=%7$s ad=%8$s as=%9$s pd=%10$s ps=%11$s}
set kit(diff_ext)  0.29
set kit(fmt,res)   {X%1$s %2$s %3$s l=%5$s m=%7$s}
set kit(fmt,cap)   {X%1$s %2$s %3$s w=%4$s l=%5$s m=%7$s}
set kit(unit)      ""
# The generic topology's w of a MOS is the total width; a finger must not exceed this.
set kit(wfinger_max) 10.0
# Minimum sizes (um).
set kit(lmin)      0.15
set kit(wmin)      0.42
set kit(res_w)     0.35
set kit(cap_min)   2.0
# Sheet/area figures (hand analysis): res_xhigh_po rs=2000 ohm/sq (parameters_res_nom.spice) on an
# effective width of ~0.27 um at w=0.35: 2582 ohm per drawn square, measured on an extracted
# probe (signoff/rc_probe.tcl); cap_mim_m3_1 ca=2 fF/um^2 (parameters_cap_nom.spice).
set kit(res_rsh)   2582.0
set kit(cap_ca)    2.0e-15
# Pelgrom coefficients per device (models_global.spice): sigma(dVt)=avt/sqrt(W*L), W,L in um.
# The sky130 models carry no mobility mismatch term.
set kit(avt,n)     3.356e-3
set kit(avt,p)     5.856e-3
set kit(abeta,n)   0.0
set kit(abeta,p)   0.0
# Model libraries: each corner loads one section per device family (MOS, resistor, capacitor)
# through the kit's own files under $PDK_ROOT, referenced in place. The kit's ss/ff sections
# of sky130.lib.spice pair slow/fast FETs with NOMINAL resistors and capacitors
# (parameters_res_nom, parameters_cap_nom); the spec's corners (spec/spec.tcl, spec(corner,*))
# pair slow devices with high R and C and fast ones with low R and C (issue 13). So the deck
# below is the kit's section with the R/C parameter files chosen per corner: the continuous
# parameter files of sky130.lib.spice's ss/ff (FET) and hh/ll (R/C) sections, in the order
# the kit's sections load them. %MOS% %RES% %CAP% %RESCAP% come from the corner record,
# %MM% from kit(mm) (0 nominal, 1 local mismatch, as the kit's *_mm sections set it).
# The combined library loads ~4x faster than libs.tech/ngspice (toolchain notes).
set kit(spiceinit) {$PDK_ROOT/sky130A/libs.tech/combined/spinit}
set kit(env)       {}
set kit(corner_deck) {
.param MC_MM_SWITCH=%MM% MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_%MOS%.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_%RES%.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_%CAP%.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/corners/%MOS%.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/corners/%MOS%/specialized_cells.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/rescap/%RESCAP%.spice"
.include "$PDK_ROOT/sky130A/libs.tech/combined/rescap/%RESCAP%__lin.spice"
}
set kit(mm)        {0 1}
set kit(corners)   {tt ss ff}
set kit(corner,tt) {mos tt res nom  cap nom  rescap res_typical__cap_typical temp 27  vscale 1.0}
set kit(corner,ss) {mos ss res high cap high rescap res_high__cap_high       temp 125 vscale 0.9}
set kit(corner,ff) {mos ff res low  cap low  rescap res_low__cap_low         temp -40 vscale 1.1}
# The PVT matrix (spec(pvt); kits/kit.tcl kit_pvt_expand makes a corner record of every point):
# the model sections of each process (the spec's sf: slow nMOS, fast pMOS; ssrl, ffrh: the
# extreme devices with the opposite R/C), the temperatures, the supplies, and the processes run at
# some temperatures only. The kit names its skewed sections the other way round: its 'sf'
# section loads fast nMOS and slow pMOS (bench/corner_char.spice at 27 C: nMOS drive +5.6 %,
# pMOS -12.4 % against tt; tests/corner_cases.tcl), so the spec's sf loads the kit's 'fs'.
set kit(pvt,process) {
    tt   {mos tt res nom  cap nom  rescap res_typical__cap_typical}
    ss   {mos ss res high cap high rescap res_high__cap_high}
    ff   {mos ff res low  cap low  rescap res_low__cap_low}
    sf   {mos fs res nom  cap nom  rescap res_typical__cap_typical}
    fs   {mos sf res nom  cap nom  rescap res_typical__cap_typical}
    ssrl {mos ss res low  cap low  rescap res_low__cap_low}
    ffrh {mos ff res high cap high rescap res_high__cap_high}
}
set kit(pvt,temps)    {m40 -40 27 27 125 125}
set kit(pvt,supplies) {lo 0.9 nom 1.0 hi 1.1}
set kit(pvt,only)     {ssrl 125 ffrh m40}
# Instance parameter that switches mismatch on (none needed: MC_MM_SWITCH in the deck does it).
set kit(mm_inst)   {}
# Tools.
set kit(magicrc)   {$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc}
set kit(netgen_setup) {$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl}
set kit(drc_deck)  {$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc}

# ---- Magic layout (layout/common.tcl): generator names, extra generator options, layers.
set kit(mag,nmos)     sky130::sky130_fd_pr__nfet_01v8
set kit(mag,pmos)     sky130::sky130_fd_pr__pfet_01v8
set kit(mag,res)      sky130::sky130_fd_pr__res_xhigh_po_0p35
set kit(mag,cap)      sky130::sky130_fd_pr__cap_mim_m3_1
# Guard-ring contacts land on local interconnect: a li-m1 via on the left side gives metal1.
set kit(mag,mosargs)  {viagl 100}
set kit(mag,m1)       metal1
# Magic layers that carry metal1 (metal1 and the contacts with a metal1 residue).
set kit(mag,m1layers) {metal1 viali mcon via1 m2contact}
# Layout rules used by the drawing scripts (um): metal1 width/spacing, nmos-ring to pmos-ring gap.
set kit(lay,m1w)      0.14
set kit(lay,m1s)      0.14
# Manufacturing grid (um): the smallest step a planted fault moves an edge by.
set kit(lay,grid)     0.005
set kit(lay,m1area)   0.083
set kit(lay,np_gap)   0.0

# ---- Sign-off (signoff/*.tcl). %GDS% %CELL% %RUN% are filled in by the scripts.
# KLayout DRC: without feol/beol the deck checks nothing (toolchain notes).
set kit(drc,dir)      {}
set kit(drc,cmd)      {klayout -b -r $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc -rd input=%GDS% -rd top_cell=%CELL% -rd report=%RUN%/%CELL%.lyrdb -rd feol=1 -rd beol=1 -rd offgrid=1 -rd floating_met=1 -rd thr=4}
# Gallery of signoff-cells (signoff/gallery.tcl): every leaf cell in one run of kit(drc,cmd),
# the cells gallery_gap um apart, more than the deck's longest reach (sky130A_mr.drc: dnwell.2,
# 6.3 um). Report items are attributed to the cell whose GDS bounding box, grown by
# gallery_margin um, holds them.
set kit(drc,gallery_gap)    20.0
set kit(drc,gallery_margin) 2.0
# LVS tool: netgen with the kit setup (kit(netgen_setup)).
set kit(lvs,tool)     netgen
# LVS property tolerance on MOS w and l (relative): netgen compares MOS w and l within a relative 1 % (the kit's netgen setup,
# sky130A_setup.tcl: property tolerance {l 0.01} {w 0.01}). The planted size
# faults just past it and just inside it (signoff/faults/table.tcl) hold the value.
set kit(lvs,mos_tol)  0.01

# ---- Sizes (um) used by netlist/cells through @name. One row per design decision.
set sz(l)          0.15
set sz(inv_wn)     0.84
set sz(inv_wp)     1.68

# ---- Design inputs of the hand analysis (analysis/pll.tcl).
# Device figures from bench/device_char.spice at tt (W/L=2/0.5, |Vds|=vdd/2).
set dsn(vtn)        0.58
set dsn(vtp)        0.93
set dsn(vgs_n_10u)  0.76
set dsn(vsg_p_10u)  1.21
# Overdrive the CP output mirrors are sized for, and the margin kept from triode.
set dsn(vov_cp)     0.15
set dsn(vmargin)    0.05
# Source-follower overdrive in the VIC (sets the second breakpoint).
set dsn(vov_sf)     0.10
# VCO intent: frequency at the first VIC breakpoint and at the top of the tt control range.
set dsn(f_lo)       60e6
set dsn(f_hi)       1.4e9
# Corner/nonlinearity spread of Kvco assumed by the loop design (min, max relative to nominal).
set dsn(kv_spread)  {0.6 1.6}
# CP-current DAC unit (A); standby current as a fraction of the switched current (kept small:
# its mismatch is not trimmed and sets part of the static phase offset, see analysis).
set dsn(i0)         2e-6
set dsn(istb_frac)  0.015625
# Standby sources are the base source's W/L scaled by istb_frac, drawn this many times longer.
set dsn(stb_lmul)   8
# Allowance for the systematic UP/DN offset the trim must also absorb (cp_mc means: up to 2.7 % seen).
set dsn(mm_sys)     3.0
# PFD reset pulse (both UP and DN on in lock), estimate for 1.8 V.
set dsn(t_rst)      150e-12
# MIM unit cell side (um) and loop-filter resistor width (um).
set dsn(mim_side)   20.0
set dsn(res_w)      0.35
# Switched-capacitance budget per VCO-rate node (F) for the power estimate.
set dsn(c_node)     8e-15

# ---- CP output mirrors and base sources (whole CP, all unit cells in parallel).
set sz(cp_n_w)      48
set sz(cp_n_l)      8
set sz(cp_p_w)      96
set sz(cp_p_l)      8
set sz(cp_sn_w)     32
set sz(cp_sn_l)     8
set sz(cp_sp_w)     64
set sz(cp_sp_l)     8

# ---- Front end (issue 3): PFD, CP slices (whole-CP sizes above; each cp_unit is 1/4), bias.
set sz(nor_wp)      1.68
set sz(nor_wn)      0.84
set sz(dff_wp)      1.0
set sz(dff_wn)      0.84
set sz(dff_wset)    1.68
set sz(dff_wkeep)   0.42
set sz(dff_wq_p)    1.68
set sz(dff_wq_n)    0.84
set sz(buf_wp)      2.0
set sz(buf_wn)      1.0
set sz(tg_wn)       1.0
set sz(tg_wp)       2.0
# CP cascode-gate switches (transmission gate to the bias, pull-off to the rail), per path;
# sized apart so the UP and DN paths lose the same on-time (cp_deadzone charge at zero phase).
# DN transmission gate 1.5x (1.0/2.0 -> 1.5/3.0): the in-lock charge balance (spo_cb, tt, code
# 15 at v_1g, trimmed) moved from -27 ps to +1.6 ps (ff -14 -> -10 ps; ss stays ~ +85 ps).
set sz(sw_up_n)     0.6
set sz(sw_up_p)     1.2
set sz(sw_up_off)   4
set sz(sw_dn_n)     1.5
set sz(sw_dn_p)     3.0
set sz(sw_dn_off)   0.5
set sz(cp_c_l)      0.5
# cascodes: small (their gates switch every cycle onto vbpc/vbnc), L = 0.5 for output
# resistance: the UP/DN currents stay within 1.3 % over the whole control range (cp_iv)
set sz(cp_pc_w)     8
set sz(cp_nc_w)     8
# MOS decoupling of vbpc/vbnc
set sz(cp_dec_w)    20
set sz(cp_dec_l)    5
set sz(cp_dec_nf)   4
set sz(cp_p_nf)     4
set sz(cp_n_nf)     2
set sz(cp_sp_nf)    2
set sz(cp_sn_nf)    1
set sz(trim_sw_w)   1.0
# nominal DN trim code (1:1): the systematic offset here is UP > DN (cp_iv: +3.7 %)
set sz(trim_nom)    3
set sz(bn_w)        8.0
set sz(bn_l)        2.0
set sz(bn_nf)       1
set sz(bp_w)        8.0
set sz(bp_l)        2.0
set sz(bp_nf)       1
set sz(bias_rs_w)   0.35
set sz(st_wp)       0.42
set sz(st_lp)       20.0
set sz(st_wn)       4.0
set sz(st_w3)       0.84
set sz(dac_sw_w)    1.0
set sz(casc_ratio)  16
set dsn(iref)       10e-6

# ---- VCO side (issue 4): VIC, ring, cross-coupled amplifier, duty corrector, dividers.
# Sizes (um) of netlist/cells/{vic,vco_delay_stage,vco_xamp,vco,rsff_duty,tff,div_out,div_fb}.sp.
# VIC: ib diode and standby copy (1:1 of the 10 uA bias), output diode, VCR, follower.
set sz(vic_ib_w)   1.0
set sz(vic_ib_l)   1.0
set sz(vic_stb_w) 0.42
set sz(vic_stb_nf) 1
set sz(vic_stb_l)  4.5
set sz(vic_pd_w)   48.0
set sz(vic_pd_l) 0.5
set sz(vic_pd_nf)  6
set sz(vic_vcr_w) 8.0
set sz(vic_rv_w) 0.35
set sz(vic_vcr_l) 0.5
set sz(vic_rv_l)   0.7
set sz(vic_k_w)  1.0
set sz(vic_k_nf)   1
set sz(vic_kp_w) 2.0
set sz(vic_kp_l)   1.0
set sz(vic_kp_nf)  1
set sz(vic_vcr_nf) 2
set sz(vic_f1_w)   2.0
set sz(vic_f1_l)   0.3
set sz(vic_f1_nf)  1
set sz(vic_fb_w)   1.0
set sz(vic_fb_nf)  1
set sz(vic_f2_w)   2.0
set sz(vic_f2_l) 0.5
set sz(vic_f2_nf)  1
set sz(vic_nr_w)   16.0
set sz(vic_nr_l) 0.5
set sz(vic_nr_nf)  2
set sz(vic_pl_w) 0.6
set sz(vic_pl_nf) 1
set sz(vic_nc_w)   4.0
set sz(vic_nc_l)   0.5
set sz(vic_nc_nf)  1
# Bench parameters: control-range headroom per side (= 2*vov_cp + vmargin of the hand analysis).
set kit(bp,vctl_hdr) [expr {2*$dsn(vov_cp) + $dsn(vmargin)}]
# Ring stage: switches (l = lmin) and starved sources (a 4:1 mirror of the VIC output device MPL,
# l = dly_s_l for both). dly_s_l 0.2 (issue 14, was 0.3): the top of the tuning range is the loads'
# saturated current at the lowest vbp the VIC reaches (hot-slow corner: vbp near 0.15 V), and a
# shorter load carries more of it for the same drain area on the ring node. One finger: at l = 0.2
# the generator joins the two fingers' gate contacts (lay_ringstage needs one per finger). The
# standby copy vic_stb_l 4.5 (was 6.0) keeps the bottom of the range near 40 MHz (the loads'
# single drain strip carries more capacitance). Loads 2.4 (was 3.0, MPL 0.6 for the same 4:1):
# less drain capacitance for the VCO power at 1 GHz. Switches stay 1.0: at 1.2 and 1.5 (faster
# fall, less power) the ring does not start from its operating point at the top of the range
# (vco_startup case B); a wider cross-coupled pair (0.6) restores it but costs speed and power.
set sz(dly_p_w)    1.0
set sz(dly_p_nf)   1
set sz(dly_n_w)    1.0
set sz(dly_n_nf)   1
set sz(dly_s_l)    0.2
set sz(dly_ps_w)   2.4
set sz(dly_ps_nf)  1
set sz(dly_ns_w)   4.0
set sz(dly_ns_nf)  1
# Cross-coupled amplifier (one per stage output pair), starved like the stages.
set sz(xa_p_w)     1.0
set sz(xa_p_nf)    1
set sz(xa_n_w)     0.42
set sz(xa_n_nf)    1
set sz(xa_ps_w)    12.0
set sz(xa_ps_nf)   1
set sz(xa_ns_w)    2.0
set sz(xa_ns_nf)   1
# Wiring load of the laid-out VCO-rate nets (issue 14), a design input of the schematic: the
# wiring capacitance of each net in the tiled PLL (Magic C-only extraction of the whole PLL,
# tclsh signoff/netload.tcl sky130 pll XV/a1 .. clkb -mode c, every capacitor on the net, to the
# rails and to other nets; measured on the merged layout of commit 4ebe53b). bench/run.tcl puts it on the net in
# every schematic bench (never in a cell); the ring, the buffers and the duty corrector are
# sized to carry it. Ring nets a1..b4 of the vco (the ring folded in two rows, a1/b1 also
# carry the output buffers' inputs); the PLL's nets between the VCO, the duty corrector and
# the dividers (clk: the port, a pin beside the corrector). The R+C form (-mode rc) agrees within
# 0.4 fF on the ring nets; on the VCO outputs its name search splits or fails (SG13G2 XV/outn).
set dsn(cw,vco) {a1 9.9e-15 b1 8.8e-15 a2 5.8e-15 b2 5.1e-15 a3 7.3e-15 b3 6.9e-15 a4 5.0e-15 b4 5.4e-15}
# dsn(cw,pll) the same (commit 4ebe53b); with the issue-14 duty corrector's layout (commit
# a8b1b46) outn's excess over outp fell from 6.9 to 3.6 fF (the dummy on s halved with it).
set dsn(cw,pll) {outp 24.3e-15 outn 28.1e-15 clk 25.1e-15 clkb 21.7e-15}
# Wiring load of the duty corrector's internal nets (issue 14), a design input of the schematic
# the same way: Magic C-only extraction of the cell (tclsh signoff/pex.tcl sky130 rsff_duty
# -mode c; every capacitor on the net summed; the flat extraction names these nets after no
# schematic label, so each is found by its devices: the inverter chains from s and r, the stacks
# and the latch nodes they drive); at commit faeb243 (the
# cell drawn and extracted from that commit's sources). bench/run.tcl puts them on every
# rsff_duty instance.
set dsn(cw,rsff_duty) {x 17.0e-15 xb 17.2e-15 sb1 9.1e-15 sb2 9.0e-15 sd1 6.3e-15 sd2 8.6e-15 sd3 4.4e-15 rb1 8.5e-15 rb2 8.9e-15 rd1 6.8e-15 rd2 8.7e-15 rd3 4.9e-15 ns 3.5e-15 nr 3.6e-15 ps 4.9e-15 pr 4.6e-15}
# Output buffer: two static inverters per side.
set sz(ob1_p_w)    0.84
set sz(ob1_p_nf)   1
set sz(ob1_n_w)    0.42
set sz(ob1_n_nf)   1
set sz(ob2_p_w)    2.52
set sz(ob2_p_nf)   1
set sz(ob2_n_w)    1.26
set sz(ob2_n_nf)   1
# Duty corrector (rsff_duty): edge-detector delay inverters, pull-downs, pull-ups, latch,
# outputs, keeper. Sized with the cell's own wiring on its internal nets (dsn(cw,rsff_duty):
# 14..15 fF on the latch nodes x/xb): with the former sizes (pull-downs 1.68 um, delay inverters
# l 0.35) q did not toggle at 1 GHz ss at all; pull-downs 3.36 um, pull-ups 1.5x, delay inverters
# at minimum length: 50.1 % at 1 GHz ss (schematic); with 2.52 um pull-downs clk stopped at the top.
# Issue 35 (the extracted PLL open loop at a fixed control voltage, scratch decks, one thread;
# docs/porting.md 'The clock over the whole control range'): at the ss top (VCO 1.165 GHz) the
# latch x/xb still toggled rail to rail, but clk swung only 0..0.97 V: the keeper pair on q/qb,
# then twice the output inverters, held q against them. Keeper 0.5x of the output inverters:
# clk full swing, but 54.5 % at 1.165 GHz and 62.5 % at 1.21 GHz (vctl 1.45 V): the detector
# window (three minimum inverters, each on 6..9 fF of wiring: 460 ps at ss against a half period
# of 430 ps) then outlasted half a period, and set and reset overlapped. Delay inverters twice
# the minimum width: 49.1 / 49.6 % at 1.165 / 1.21 GHz ss. Output inverters twice as wide as
# before (the keeper still half of them): 48.7 % against 48.1 % at tt 0.97 GHz, 47.7 % against
# 46.2 % at ff 2.0 GHz with the weaker keeper alone. The keeper now only keeps q and qb apart
# between edges; their crossing symmetry comes from the latch nodes both being driven.
set sz(rs_dp_w)    1.68
set sz(rs_dn_w)    0.84
set sz(rs_ip_w)    1.68
set sz(rs_in_w)    0.84
set sz(rs_d_l)     0.15
set sz(rs_pd_w)    [expr {8*0.42}]
set sz(rs_pd_nf)   1
set sz(rs_pu_w)    [expr {1.5*$sz(rs_pd_w)}]
set sz(rs_pu_nf)   1
# Dummy gate load on s (rs_dm: NMOS + PMOS gate, w x l) for the wiring outn carries beyond outp
# (dsn(cw,pll)): at the minimum size here: the extracted PLL sat 2 % below the schematic with loads
# (ss top 48.3 % with 0.84 x 0.25 um, 47.4 % with 0.84 x 0.5 um), the dummy's delay was not needed.
set sz(rs_dm_w)    0.42
set sz(rs_dm_l)    0.15
set sz(rs_lp_w)    0.84
set sz(rs_ln_w)    0.42
set sz(rs_op_w)    5.04
set sz(rs_op_nf)   1
set sz(rs_on_w)    2.52
set sz(rs_on_nf)   1
set sz(rs_kp_w)    [expr {0.5*$sz(rs_op_w)}]
set sz(rs_kn_w)    [expr {0.5*$sz(rs_on_w)}]
# weak ties (MNXW, MNQW): a DC state for the latch and the keeper pair, a few uA at mid-rail
set sz(rs_wk_w)    0.42
set sz(rs_wk_l)    0.5
# Divider logic (tff, dff_tspc, lg_*): static gates, transmission gates, TSPC stages.
# tff stage 3: wide pull-up, narrow pull-down: its output rises one stage later than it falls
# after the clock, which the sizes even out (46..48 % duty at /2 otherwise).
set sz(lg_n_w)     0.42
set sz(lg_p_w)     1.26
set sz(lg_n2_w)    0.84
set sz(lg_p2_w)    1.68
set sz(lg_tgn_w)   0.42
set sz(lg_tgp_w)   1.26
set sz(tf_p1_w)    1.68
set sz(tf_n1_w)    0.84
set sz(tf_p2_w)    1.68
set sz(tf_n2_w)    1.26
set sz(tf_p3_w)    3.36
set sz(tf_n3_w)    0.84
set sz(do_p_w)     [expr {2*$sz(lg_p_w)}]
set sz(do_p_nf)    1
set sz(do_n_w)     [expr {2*$sz(lg_n_w)}]
set sz(do_n_nf)    1
set kit(bp,div_fin)  1.2e9
# The ring-stage cell's own wiring (issue 14), a design input of bench/cell_delay_stage.spice
# only: the wiring capacitance of the stage's output and gate nets in the cell's own extraction
# (tclsh signoff/netload.tcl sky130 vco_delay_stage outp outn inp inn -mode rc, rc_tot, measured
# on the layout of commit 4ebe53b). Ports of the cell: no other bench puts them anywhere (the
# whole PLL's ring nets carry all of their wiring in dsn(cw,vco)).
set dsn(cw,vco_delay_stage) {outp 1.74e-15 outn 1.74e-15 inp 0.64e-15 inn 0.64e-15}

# ---- Layout: logic cells (layout/common.tcl lay_rowcell; layout/cells/*.tcl)
# Two device rows (nmos over the vss rail, pmos under the vdd rail), a routing channel between
# them: horizontal metal1 tracks, vertical metal2 columns, via1 where they meet.
set kit(mag,m2)       metal2
set kit(mag,via1)     via1
set kit(mag,nwell)    nwell
# Extra generator options of the row cells: the right ring side contacted as well (li-m1 vias).
set kit(mag,mosargs_row) {viagr 100}
# Compact ring cells (layout/common.tcl lay_ringstage, lay_ringxamp): generator options that
# put metal1 on the left, the right or both sides of a device's guard ring (the li-m1 vias of
# the ring sides; the other sides stay free for metal1 to cross).
# N-well minimum width (nwell.1): the well the ring group puts between its two rows.
set kit(lay,nwell_w)  0.84
set kit(mag,side,left)  {glc 1 grc 0 viagl 100 viagr 0}
set kit(mag,side,right) {glc 0 grc 1 viagl 0 viagr 100}
set kit(mag,side,both)  {glc 1 grc 1 viagl 100 viagr 100}
set kit(lay,m2w)      0.14
set kit(lay,m2s)      0.14
set kit(lay,m2area)   0.0676
# Metal1 space between a rail and the gate contacts along it (sg13g2: wide-metal rule M1.e).
set kit(lay,m1s_rail) 0.14
# via1 contact box (um) and the metal1 / metal2 pad beyond it: {each side, extra at the wire ends}
set kit(lay,v1)       0.26
set kit(lay,v1m1)     {0.0 0.03}
set kit(lay,v1m2)     {0.0 0.03}
# Rail width, space from the cell edge to the first device's fixed bbox, minimum gap between
# two device bboxes that do not share a guard-ring side.
set kit(lay,rail_w)   0.48
set kit(lay,edge)     0.3
set kit(lay,ringgap)  0.6
# Row heights (um, rail centre to rail centre) of the tiled rows: logic cells, ring cells.
set kit(lay,row,logic) 11.96
set kit(lay,row,ring)  7.82
# The duty corrector alone (its keepers and output inverters need more tracks).
set kit(lay,row,duty)  17.02

# ---- Layout: analog cells (layout/analog.tcl): via and track geometry (um) from the Magic
# rules (sky130A.tech: via1 0.26 with metal1/metal2 0.03 in one direction; via2 0.28 with
# metal2 0.045 in one direction and metal3 0.025 around; metal3 0.3/0.3).
set kit(ana,v1)          0.26
set kit(ana,v1m1)        {0.0 0.03}
set kit(ana,v1m2)        {0.03 0.0}
set kit(ana,v2)          0.28
set kit(ana,v2m2)        {0.045 0.0}
set kit(ana,v2m3)        {0.025 0.025}
set kit(ana,trk_w)       0.30
set kit(ana,trk_s)       0.16
set kit(ana,trk_minlen)  1.0
set kit(ana,m3w)         0.34
set kit(ana,m3s)         0.30
set kit(ana,devgap)      0.6
set kit(ana,ch_margin)   0.3
set kit(ana,stub_ovl)    0.1
set kit(ana,tie_col)     1.0
# Tap rings: {Magic layer, width, full ring | sides only}; ring_w the tap width.
set kit(ana,ring_w)      0.29
set kit(ana,ring_clear)  0.4
set kit(ana,ring_cgap)   0.3
set kit(ana,ring,ptap)   {{psubdiff 0.29 full} {locali 0.17 full} {metal1 0.23 full} {psubdiffcont 0.17 sides} {viali 0.17 sides}}
set kit(ana,ring,ntap)   {{nsubdiff 0.29 full} {locali 0.17 full} {metal1 0.23 full} {nsubdiffcont 0.17 sides} {viali 0.17 sides}}
set kit(ana,nwell_enc)   0.2
set kit(ana,np_gap)      0.8
set kit(ana,pwell)       pwell
# Resistors in MOS cells: series segments of at most res_lmax um; extra generator options.
set kit(ana,res_lmax)    10.0
set kit(ana,resargs)     {}
# Resistor body to other devices in a row (xhigh_po implant to diffusion, rpm.3+nsd.5a).
set kit(ana,resgap)      1.2
# MIM unit: bottom plate layer, label layers of the ports, abutment spacing between units
# (capm.2a 0.84 um plus margin), resistor unit ring clearance.
set kit(ana,mim,botplate) metal3
set kit(ana,mim,top)     metal4
set kit(ana,mim,bot)     metal3
set kit(ana,mim_pitchgap) 1.2
set kit(ana,res_ring_clear) 1.0
set kit(ana,res_term_enc) 0.0
# Resistor markers Magic does not write (none on this kit).
set kit(ana,res_hints)   {}
# Grid (um) the Magic device generators snap W/L to: finger widths and resistor lengths are
# split on it so that they add up exactly to the netlist value.
set kit(ana,gen_grid)    0.01
# Guard-ring check (signoff/guard_ring_check.tcl): Magic layers of the gates and of the taps
# after reading the GDS back.
set kit(gr,ndev)         {nmos}
set kit(gr,pdev)         {pmos}
set kit(gr,ptap)         {psubdiff psubdiffcont}
set kit(gr,ntap)         {nsubdiff nsubdiffcont}
# Resistor bodies after the read-back (checked inside a p-tap ring like the NMOS gates).
set kit(gr,res)          {xpolyres}
# MIM-to-MIM minimum spacing and the KLayout report category of that rule (the MIM spacing
# fault must be reported under it).
set kit(ana,mim_space)      0.84
set kit(ana,mim_space_rule) capm.2a
# Trimmed diffusion contacts (off-grid widths) keep these layers over the cut strip; mask
# hints closer than hint_merge um are merged.
set kit(ana,trim_cpaint) {locali}
set kit(ana,hint_merge)  0.5

# ---- Layout: the tiler (layout/tiler.tcl) of the composite cells and the whole PLL.
# Metal stack (Magic layers, bottom up) and the contacts between neighbours; a via is
# {contact size, pad beyond it on the lower metal in x and y, on the upper metal in x and y}
# (sky130A.tech: via1 0.26 + 0.03 one way; via2 0.28, metal2 0.045 one way, metal3 0.025;
# via3 0.32, metal3 0.03 one way, metal4 0.005; via4 1.18, metal5 0.12).
set kit(lay,tile,metals)    {metal1 metal2 metal3 metal4 metal5}
set kit(lay,tile,vias)      {via1 via2 via3 via4}
set kit(lay,tile,via,via1)  {0.26 0.03 0.0 0.03 0.0}
set kit(lay,tile,via,via2)  {0.28 0.045 0.0 0.025 0.025}
set kit(lay,tile,via,via3)  {0.32 0.0 0.03 0.005 0.005}
set kit(lay,tile,via,via4)  {1.18 0.0 0.0 0.12 0.12}
# {width space minimum area (um^2)} per metal.
set kit(lay,tile,metal,metal1) {0.14 0.14 0.083}
set kit(lay,tile,metal,metal2) {0.14 0.14 0.0676}
set kit(lay,tile,metal,metal3) {0.3 0.3 0.24}
set kit(lay,tile,metal,metal4) {0.3 0.3 0.24}
set kit(lay,tile,metal,metal5) {1.6 1.6 4.0}
# Routing layers: verticals in the gaps between items, tracks in the channel.
set kit(lay,tile,v)         metal3
set kit(lay,tile,h)         metal4
# Clearance from an item to a column or the channel, and the least gap between two items
# (nwell spacing 1.27 um, MIM to unrelated metal3 1.34 um: capm.11); widest escape wire.
set kit(lay,tile,clear)     1.4
set kit(lay,tile,gap)       1.4
set kit(lay,tile,escw_max)  0.5
# MIM arrays: top-strap and bottom-plate layers, the via from the top contact up to the strap
# layer ({} none: the contact's own metal4 is strapped), bridge width, bus gap under the
# array, lead length to the array's left edge.
set kit(lay,tile,mim,top)   metal4
set kit(lay,tile,mim,topvia) {}
set kit(lay,tile,mim,bot)   metal3
set kit(lay,tile,mim,bridge) 2.0
set kit(lay,tile,mim,busgap) 0.5
set kit(lay,tile,mim,edge)  3.0
# Magic layers that carry each metal (the metal and the contacts with it as a residue): what an
# escape wire must not cross.
set kit(lay,tile,carry,metal1) {metal1 viali mcon via1 m2contact}
set kit(lay,tile,carry,metal2) {metal2 via1 m2contact via2 m3contact}
set kit(lay,tile,carry,metal3) {metal3 via2 m3contact via3 m4contact}
set kit(lay,tile,carry,metal4) {metal4 via3 m4contact via4 m5contact mimcapcontact}
set kit(lay,tile,carry,metal5) {metal5 via4 m5contact}
# Fill of the finished tile (signoff/fill.tcl): Magic fill-pattern output style; none here (the
# kit's density deck sets maximum densities only: met_min_ca_density.lydrc).
set kit(lay,fill,style) {}
# Full KLayout deck on the finished tile (make signoff): the main deck and the density deck
# (maximum metal densities over the chip boundary 235/4, drawn from the tile's FIXED_BBOX).
set kit(drc,full)     {
    {klayout -b -r $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc -rd input=%GDS% -rd top_cell=%CELL% -rd report=%RUN%/%CELL%.lyrdb -rd feol=1 -rd beol=1 -rd offgrid=1 -rd floating_met=1 -rd thr=4}
    {klayout -b -r $PDK_ROOT/sky130A/libs.tech/klayout/drc/met_min_ca_density.lydrc -rd input=%GDS% -rd top_cell=%CELL% -rd report=%RUN%/%CELL%_density.lyrdb}
}
# The density deck alone (the density fault of make signoff).
set kit(drc,density)  {{klayout -b -r $PDK_ROOT/sky130A/libs.tech/klayout/drc/met_min_ca_density.lydrc -rd input=%GDS% -rd top_cell=%CELL% -rd report=%RUN%/%CELL%_density.lyrdb}}
# A metal3 plate over the whole tile must fail this density rule (the density fault).
set kit(drc,density_rule) {m3\.pd\.1d}
