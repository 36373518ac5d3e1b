# IHP SG13G2 kit table: every SG13G2-specific fact lives here.
# Sourced by every Tcl script via kits/kit.tcl; values quoted from the kit's model files.
set kit(name)      sg13g2
set kit(pdk)       ihp-sg13g2
set kit(vdd)       1.2
# Device models (LVS reference netlists carry these names).
set kit(nmos)      sg13_lv_nmos
set kit(pmos)      sg13_lv_pmos
set kit(cap)       cap_cmim
set kit(res)       rppd
# SPICE device-line formats: %1$s name, %2$s pins, %3$s model, %4$s w, %5$s l, %6$s fingers, %7$s mult.
# Models are in metres: sizes carry the suffix u. rppd: b=0 is a straight body.
# The sg13_lv models compute diffusion areas from w and ng when none are given (as=0).
set kit(fmt,mos)   {X%1$s %2$s %3$s w=%4$su l=%5$su ng=%6$s m=%7$s}
set kit(diff_ext)  0.0
set kit(fmt,res)   {X%1$s %2$s %3$s w=%4$su l=%5$su b=0 m=%7$s}
set kit(fmt,cap)   {X%1$s %2$s %3$s w=%4$su l=%5$su m=%7$s}
set kit(unit)      u
# A wide single sg13_lv finger gave ~4x too little current (toolchain notes): fingers <= 5 um.
set kit(wfinger_max) 5.0
# Minimum sizes (um).
set kit(lmin)      0.13
set kit(wmin)      0.15
set kit(res_w)     0.5
set kit(cap_min)   2.0
# Sheet/area figures (hand analysis): rppd rsh=260 ohm/sq (cornerRES.lib res_typ),
# cap_cmim 1.5 fF/um^2 (cornerCAP.lib cap_typ).
set kit(res_rsh)   260.0
set kit(cap_ca)    1.5e-15
# Pelgrom coefficients per device (sg13g2_moslv_mismatch.lib): sigma(dVt)=avt/sqrt(W*L),
# sigma(dbeta/beta)=abeta/sqrt(W*L), W,L in um.
set kit(avt,n)     3.9e-3
set kit(avt,p)     2.2e-3
set kit(abeta,n)   0.005
set kit(abeta,p)   0.0033
# Model libraries, found through the sourcepath set by the kit's .spiceinit (needs PDK=ihp-sg13g2):
# each corner loads one section per device family (MOS, resistor, capacitor) of the kit's own
# corner files. %MOS% %RES% %CAP% come from the corner record, %MM% from kit(mm) (the kit's
# *_mismatch sections switch local mismatch on). The kit pairs worst-case speed with high R
# and C (res_wcs, cap_wcs) and best-case with low (res_bcs, cap_bcs), as spec(corner,*) asks.
set kit(spiceinit) {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit}
set kit(env)       {PDK ihp-sg13g2}
set kit(corner_deck) {
.lib "cornerMOSlv.lib" %MOS%%MM%
.lib "cornerRES.lib" %RES%%MM%
.lib "cornerCAP.lib" %CAP%%MM%
}
set kit(mm)        {{} _mismatch}
set kit(corners)   {tt ss ff}
set kit(corner,tt) {mos mos_tt res res_typ cap cap_typ temp 27  vscale 1.0}
set kit(corner,ss) {mos mos_ss res res_wcs cap cap_wcs temp 125 vscale 0.9}
set kit(corner,ff) {mos mos_ff res res_bcs cap cap_bcs temp -40 vscale 1.1}
# The PVT matrix (spec(pvt); kits/kit.tcl kit_pvt_expand makes a corner record of every point):
# the model sections of each process (sf: slow nMOS, fast pMOS; ssrl, ffrh: the extreme devices
# with the opposite R/C), the temperatures, the supplies, and the processes run at some
# temperatures only.
set kit(pvt,process) {
    tt   {mos mos_tt res res_typ cap cap_typ}
    ss   {mos mos_ss res res_wcs cap cap_wcs}
    ff   {mos mos_ff res res_bcs cap cap_bcs}
    sf   {mos mos_sf res res_typ cap cap_typ}
    fs   {mos mos_fs res res_typ cap cap_typ}
    ssrl {mos mos_ss res res_bcs cap cap_bcs}
    ffrh {mos mos_ff res res_wcs cap cap_wcs}
}
set kit(pvt,temps)    {m40 -40 27 27 125 125}
set kit(pvt,supplies) {lo 0.9 nom 1.0 hi 1.1}
set kit(pvt,only)     {ssrl 125 ffrh m40}
# Tools.
set kit(magicrc)   {$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc}
set kit(netgen_setup) {$PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl}
set kit(drc_dir)   {$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc}
set kit(lvs_dir)   {$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs}

# ---- Magic layout (layout/common.tcl): generator names, extra generator options, layers.
set kit(mag,nmos)     sg13g2::sg13_lv_nmos
set kit(mag,pmos)     sg13g2::sg13_lv_pmos
set kit(mag,res)      sg13g2::rppd
set kit(mag,cap)      sg13g2::cap_cmim
# No metal2 stubs on source/drain/gate (they trip M2 minimum area, toolchain notes).
set kit(mag,mosargs)  {viasrc 0 viadrn 0 viagate 0}
set kit(mag,m1)       metal1
# Magic layers that carry metal1: here diffusion and poly contacts land directly on metal1.
set kit(mag,m1layers) {metal1 ndiffc pdiffc polycont psubdiffcont nsubdiffcont via1}
# Layout rules used by the drawing scripts (um): metal1 width/spacing, nmos-ring to pmos-ring gap.
set kit(lay,m1w)      0.16
set kit(lay,m1s)      0.18
# Manufacturing grid (um): the smallest step a planted fault moves an edge by.
set kit(lay,grid)     0.005
set kit(lay,m1area)   0.09
set kit(lay,np_gap)   0.0

# ---- Sign-off (signoff/*.tcl). %GDS% %CELL% %RUN% are filled in by the scripts.
set kit(drc,dir)      {$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc}
# Every rule of the deck in the kit's flat mode (--run_mode=flat, one thread: --density_thr sets
# the thread count of every deck): same items as its default deep mode and 2.5-4x faster here
# (2 cores: whole PLL 77 -> 29 s, gallery of the 25 leaf cells 91 -> 23 s; the sg13g2_maximal
# deck took most of the deep run).
set kit(drc,cmd)      {$PYTHON_EXE run_drc.py --path=%GDS% --topcell=%CELL% --run_dir=%RUN% --no_density --mp=1 --density_thr=1 --run_mode=flat}
# Gallery of signoff-cells (signoff/gallery.tcl): every leaf cell in one run of kit(drc,cmd),
# the cells gallery_gap um apart, more than the deck's longest reach: LBE.d (LBE to EdgeSeal)
# 150 um; next Padb.b 70 um, LU.b (N+Activ to a pSD-PWell tie, at most) 20 um. Report items are
# attributed to the cell whose GDS bounding box, grown by gallery_margin um, holds them.
set kit(drc,gallery_gap)    200.0
set kit(drc,gallery_margin) 2.0
# LVS tool: the kit's KLayout LVS (netgen with kit(netgen_setup) runs beside it as second opinion).
# Reference netlist: the kit's X device lines become M lines (KLayout reads X as a subcircuit).
set kit(lvs,tool)     klayout
# LVS property tolerance on MOS w and l (relative): the kit's KLayout LVS deck sets no tolerance on MOS w and l: they
# compare exactly. The planted size
# faults just past it and just inside it (signoff/faults/table.tcl) hold the value.
set kit(lvs,mos_tol)  0.0
set kit(lvs,dir)      {$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs}
set kit(lvs,cmd)      {$PYTHON_EXE run_lvs.py --layout=%GDS% --netlist=%REF% --topcell=%CELL% --run_dir=%RUN% --run_mode=deep}

# ---- Sizes (um) used by netlist/cells through @name. One row per design decision.
set sz(l)          0.13
set sz(inv_wn)     0.6
set sz(inv_wp)     1.2

# ---- Design inputs of the hand analysis (analysis/pll.tcl).
# Device figures from bench/device_char.spice at tt (W/L=2/0.5, |Vds|=vdd/2).
set dsn(vtn)        0.23
set dsn(vtp)        0.37
set dsn(vgs_n_10u)  0.39
set dsn(vsg_p_10u)  0.60
# Overdrive the CP output mirrors are sized for, and the margin kept from triode.
set dsn(vov_cp)     0.12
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
# PFD reset pulse (both UP and DN on in lock), estimate for 1.2 V.
set dsn(t_rst)      150e-12
# MIM unit cell side (um) and loop-filter resistor width (um).
set dsn(mim_side)   20.0
set dsn(res_w)      1.0
# Switched-capacitance budget per VCO-rate node (F) for the power estimate.
set dsn(c_node)     6e-15

# ---- CP output mirrors and base sources (whole CP, all unit cells in parallel).
set sz(cp_n_w)      40
set sz(cp_n_l)      8
set sz(cp_p_w)      80
set sz(cp_p_l)      8
set sz(cp_sn_w)     20
set sz(cp_sn_l)     8
set sz(cp_sp_w)     40
set sz(cp_sp_l)     8

# ---- Front end (issue 3): PFD, CP slices (whole-CP sizes above; each cp_unit is 1/4), bias.
set sz(nor_wp)      1.0
set sz(nor_wn)      0.5
set sz(dff_wp)      0.6
set sz(dff_wn)      0.5
set sz(dff_wset)    1.0
set sz(dff_wkeep)   0.3
set sz(dff_wq_p)    1.0
set sz(dff_wq_n)    0.5
set sz(buf_wp)      1.2
set sz(buf_wn)      0.6
set sz(tg_wn)       0.6
set sz(tg_wp)       1.2
# CP cascode-gate switches (transmission gate to the bias, pull-off to the rail), per path
set sz(sw_up_n)     0.6
set sz(sw_up_p)     1.2
set sz(sw_up_off)   1.2
set sz(sw_dn_n)     0.6
set sz(sw_dn_p)     1.2
set sz(sw_dn_off)   0.6
set sz(cp_c_l)      0.5
# cascodes: small (their gates switch every cycle onto vbpc/vbnc), L = 0.5 for output
# resistance; zero-phase CP charge -0.37/0.00/+0.29 fC at ss/tt/ff (cp_deadzone)
set sz(cp_pc_w)     6
set sz(cp_nc_w)     4
# MOS decoupling of vbpc/vbnc
set sz(cp_dec_w)    20
set sz(cp_dec_l)    5
set sz(cp_dec_nf)   4
set sz(cp_p_nf)     4
set sz(cp_n_nf)     2
set sz(cp_sp_nf)    2
set sz(cp_sn_nf)    1
set sz(trim_sw_w)   0.6
# nominal DN trim code (1:1): the systematic offset here is UP > DN (cp_mc means +2.6..+3.1 %)
set sz(trim_nom)    3
set sz(bn_w)        2.0
set sz(bn_l)        4.0
set sz(bn_nf)       1
set sz(bp_w)        8.0
set sz(bp_l)        2.0
set sz(bp_nf)       2
set sz(bias_rs_w)   1.0
set sz(st_wp)       0.3
set sz(st_lp)       20.0
set sz(st_wn)       2.0
set sz(st_w3)       0.5
set sz(dac_sw_w)    0.6
set sz(casc_ratio)  16
set dsn(iref)       10e-6

# ---- VCO side (issue 4): VIC, ring, cross-coupled amplifier, duty corrector, dividers.
# Sizes (um) of netlist/cells/{vic,vco_delay_stage,vco_xamp,vco,rsff_duty,tff,div_out,div_fb}.sp.
# VIC: ib diode and standby copy (1:1 of the 10 uA bias), output diode, VCR, follower.
set sz(vic_ib_w)   1.0
set sz(vic_ib_l)   1.0
set sz(vic_stb_w)  0.15
set sz(vic_stb_nf) 1
set sz(vic_stb_l)  8
set sz(vic_pd_w)   64
set sz(vic_pd_l)   1.0
set sz(vic_pd_nf)  32
set sz(vic_vcr_w)  40
set sz(vic_rv_w)   0.5
set sz(vic_vcr_l)  0.2
set sz(vic_rv_l)   8
set sz(vic_k_w)    4
set sz(vic_k_nf)   1
set sz(vic_kp_w)   16
set sz(vic_kp_l)   1.0
set sz(vic_kp_nf)  8
set sz(vic_vcr_nf) 8
set sz(vic_f1_w)   4
set sz(vic_f1_l)   0.13
set sz(vic_f1_nf)  1
set sz(vic_fb_w)   0.5
set sz(vic_fb_nf)  1
set sz(vic_f2_w)   8
set sz(vic_f2_l)   0.26
set sz(vic_f2_nf)  2
set sz(vic_nr_w)   64
set sz(vic_nr_l)   1.0
set sz(vic_nr_nf)  32
set sz(vic_pl_w)   1
set sz(vic_pl_nf)  1
set sz(vic_nc_w)   8.0
set sz(vic_nc_l)   0.5
set sz(vic_nc_nf)  4
# Bench parameters: control-range headroom per side (= 2*vov_cp + vmargin of the hand analysis).
set kit(bp,vctl_hdr) [expr {2*$dsn(vov_cp) + $dsn(vmargin)}]
# Ring stage: switches (l = lmin) and starved sources (a 4:1 mirror of the VIC output device MPL,
# l = dly_s_l for both). dly_s_l stays 0.3: at 0.2 (issue 14) the loads carried more of their
# saturated current at the hot-slow top (schematic ss fmax with the wiring loads 1158 -> 1467 MHz),
# but the ring no longer started from its operating point at the top of the range at ff
# (bench/vco_startup.spice case B; 0.3 starts there, both measured at commit aaf228e, short form);
# a wider amplifier (xa_n_w 1.5) or switch did not restore it. The VCR vic_vcr_l 0.2
# (was 0.26): its threshold is higher at the shorter length, so with the PLL's own bias current
# (about 7 uA at the hot-slow corner, not 10: a smaller offset Ik) it conducts less at the bottom
# of the range (whole-PLL schematic at ss: 5.6 uA per ring load at vc_lo, was 8.0).
set sz(dly_p_w)    1.0
set sz(dly_p_nf)   1
set sz(dly_n_w)    1.5
set sz(dly_n_nf)   1
set sz(dly_s_l)    0.3
set sz(dly_ps_w)   4
set sz(dly_ps_nf)  2
set sz(dly_ns_w)   14
set sz(dly_ns_nf)  7
# Cross-coupled amplifier (one per stage output pair), starved like the stages.
set sz(xa_p_w)     0.5
set sz(xa_p_nf)    1
set sz(xa_n_w)     1.0
set sz(xa_n_nf)    1
set sz(xa_ps_w)    10
set sz(xa_ps_nf)   5
set sz(xa_ns_w)    32
set sz(xa_ns_nf)   16
# Wiring load of the laid-out VCO-rate nets (issue 14), a design input of the schematic: the
# wiring capacitance of each net in the tiled PLL (Magic C-only extraction of the whole PLL,
# tclsh signoff/netload.tcl sg13g2 pll XV/a1 .. clkb -mode c, every capacitor on the net, to the
# rails and to other nets; measured on the merged layout of commit 4ebe53b). bench/run.tcl puts it on the net in
# every schematic bench (never in a cell); the ring, the buffers and the duty corrector are
# sized to carry it. Ring nets a1..b4 of the vco (the ring folded in two rows, a1/b1 also
# carry the output buffers' inputs); the PLL's nets between the VCO, the duty corrector and
# the dividers (clk: the port, a pin beside the corrector). The R+C form (-mode rc) agrees within
# 0.4 fF on the ring nets; on the VCO outputs its name search splits or fails (SG13G2 XV/outn).
set dsn(cw,vco) {a1 7.2e-15 b1 6.4e-15 a2 5.7e-15 b2 5.0e-15 a3 6.1e-15 b3 6.3e-15 a4 4.2e-15 b4 4.7e-15}
# dsn(cw,pll) the same (commit 4ebe53b), with the issue-14 duty corrector's layout (its r input
# runs across the cell: 11.1 fF of outn's wiring is inside it).
set dsn(cw,pll) {outp 28.2e-15 outn 36.5e-15 clk 23.8e-15 clkb 24.6e-15}
# Wiring load of the duty corrector's internal nets (issue 14), a design input of the schematic
# the same way: Magic C-only extraction of the cell (tclsh signoff/pex.tcl sg13g2 rsff_duty
# -mode c; every capacitor on the net summed), which gives the same figures as the whole PLL's
# extraction for the nets signoff/netload.tcl finds there by name (xb 15.7, sb1 9.5, rd2 7.9 fF);
# at commit c32702c (the cell drawn and extracted from that commit's sources). bench/run.tcl puts them on every rsff_duty instance.
set dsn(cw,rsff_duty) {x 16.2e-15 xb 17.7e-15 sb1 9.5e-15 sb2 10.0e-15 sd1 6.3e-15 sd2 9.0e-15 sd3 4.6e-15 rb1 10.1e-15 rb2 8.5e-15 rd1 6.2e-15 rd2 9.0e-15 rd3 4.4e-15 ns 3.8e-15 nr 3.4e-15 ps 5.6e-15 pr 5.5e-15}
# Output buffer: two static inverters per side.
set sz(ob1_p_w)    1.0
set sz(ob1_p_nf)   1
set sz(ob1_n_w)    0.5
set sz(ob1_n_nf)   1
set sz(ob2_p_w)    2.0
set sz(ob2_p_nf)   1
set sz(ob2_n_w)    1.0
set sz(ob2_n_nf)   1
# Duty corrector (rsff_duty): edge-detector delay inverters, pull-downs, pull-ups, latch,
# outputs, keeper. Sized with the cell's own wiring on its internal nets (dsn(cw,rsff_duty):
# 14..16 fF on the latch nodes x/xb): pull-downs 3 um and pull-ups 6 um to move them within the
# detector window, delay inverters at minimum length (at 0.3 um the window outlasted half a
# period at the top of the ss range, 1.16 GHz, and clk stopped); output NMOS 1.1 um (q's duty at
# 1 GHz ss 50.9 % with 1.0 um, 49.0 % with 1.2 um). Keepers twice the output inverters.
# Dummy gate load on s (rs_dm: NMOS + PMOS gate, w x l) for the 7.8 fF more wiring on outn than
# on outp (dsn(cw,pll)): the VCO outputs' phase split 50.2 % at 1 GHz ss with it.
set sz(rs_dp_w)    1.0
set sz(rs_dn_w)    0.5
set sz(rs_ip_w)    2.0
set sz(rs_in_w)    1.0
set sz(rs_d_l)     0.13
set sz(rs_pd_w)    3.0
set sz(rs_pd_nf)   2
set sz(rs_pu_w)    [expr {2*$sz(rs_pd_w)}]
set sz(rs_pu_nf)   2
set sz(rs_dm_w)    0.5
set sz(rs_dm_l)    0.8
set sz(rs_lp_w)    1.0
set sz(rs_ln_w)    0.5
set sz(rs_op_w)    [expr {2*1.0}]
set sz(rs_op_nf)   1
set sz(rs_on_w)    1.1
set sz(rs_on_nf)   1
set sz(rs_kp_w)    [expr {2*$sz(rs_op_w)}]
set sz(rs_kn_w)    [expr {2*$sz(rs_on_w)}]
# weak ties (MNXW, MNQW): a DC state for the latch and the keeper pair, a few uA at mid-rail
set sz(rs_wk_w)    0.3
set sz(rs_wk_l)    0.5
# Divider logic (tff, dff_tspc, lg_*): static gates, transmission gates, TSPC stages.
# tff stage 3: wide pull-up, narrow pull-down: its output rises one stage later than it falls
# after the clock, which the sizes even out (46..48 % duty at /2 otherwise).
set sz(lg_n_w)     0.5
set sz(lg_p_w)     1.0
set sz(lg_n2_w)    1.0
set sz(lg_p2_w)    2.0
set sz(lg_tgn_w)   0.5
set sz(lg_tgp_w)   1.0
set sz(tf_p1_w)    1.0
set sz(tf_n1_w)    0.5
set sz(tf_p2_w)    1.0
set sz(tf_n2_w)    1.0
set sz(tf_p3_w)    2.0
set sz(tf_n3_w)    0.6
set sz(do_p_w)     [expr {2*1.0}]
set sz(do_p_nf)    1
set sz(do_n_w)     [expr {2*0.5}]
set sz(do_n_nf)    1
set kit(bp,div_fin)  1.2e9
# The ring-stage cell's own wiring (issue 14), a design input of bench/cell_delay_stage.spice
# only: the wiring capacitance of the stage's output and gate nets in the cell's own extraction
# (tclsh signoff/netload.tcl sg13g2 vco_delay_stage outp outn inp inn -mode rc, rc_tot, measured
# on the layout of commit 4ebe53b). Ports of the cell: no other bench puts them anywhere (the
# whole PLL's ring nets carry all of their wiring in dsn(cw,vco)).
set dsn(cw,vco_delay_stage) {outp 1.34e-15 outn 1.34e-15 inp 0.53e-15 inn 0.53e-15}

# ---- Layout: logic cells (layout/common.tcl lay_rowcell; layout/cells/*.tcl)
# Two device rows (nmos over the vss rail, pmos under the vdd rail), a routing channel between
# them: horizontal metal1 tracks, vertical metal2 columns, via1 where they meet.
set kit(mag,m2)       metal2
set kit(mag,via1)     via1
set kit(mag,nwell)    nwell
# Extra generator options of the row cells (none: ring contacts land on metal1).
set kit(mag,mosargs_row) {}
# Compact ring cells (layout/common.tcl lay_ringstage, lay_ringxamp): generator options that
# put metal1 on the left, the right or both sides of a device's guard ring (its contacts land
# on metal1; the other sides stay free for metal1 to cross).
# N-well minimum width (NW.a): the well the ring group puts between its two rows.
set kit(lay,nwell_w)  0.62
set kit(mag,side,left)  {glc 1 grc 0}
set kit(mag,side,right) {glc 0 grc 1}
set kit(mag,side,both)  {glc 1 grc 1}
set kit(lay,m2w)      0.2
set kit(lay,m2s)      0.21
set kit(lay,m2area)   0.144
# Metal1 space between a rail and the gate contacts along it (wide-metal rule M1.e: 0.22 next
# to a line wider than 0.3 um over more than 1 um).
set kit(lay,m1s_rail) 0.22
# via1 contact box (um) and the metal1 / metal2 pad beyond it: {each side, extra at the wire ends}
set kit(lay,v1)       0.2
set kit(lay,v1m1)     {0.005 0.045}
set kit(lay,v1m2)     {0.0 0.045}
# Rail width, space from the cell edge to the first device's fixed bbox, minimum gap between
# two device bboxes that do not share a guard-ring side.
set kit(lay,rail_w)   0.48
set kit(lay,edge)     0.3
set kit(lay,ringgap)  0.6
# Row heights (um, rail centre to rail centre) of the tiled rows: logic cells, ring cells.
set kit(lay,row,logic) 12.0
set kit(lay,row,ring)  7.5
# The duty corrector alone (its keepers and output inverters need more tracks).
set kit(lay,row,duty)  14.0

# ---- Layout: analog cells (layout/analog.tcl): via and track geometry (um) from the Magic
# rules (ihp-sg13g2-drc.tech: via1/via2 0.2 with metal 0.045 in one direction, metal1 0.005
# around via1; metal2/metal3 0.2/0.21, 0.24 beside lines wider than 0.39).
set kit(ana,v1)          0.2
set kit(ana,v1m1)        {0.005 0.045}
set kit(ana,v1m2)        {0.045 0.0}
set kit(ana,v2)          0.2
set kit(ana,v2m2)        {0.045 0.0}
set kit(ana,v2m3)        {0.05 0.045}
set kit(ana,trk_w)       0.30
set kit(ana,trk_s)       0.22
set kit(ana,trk_minlen)  1.0
set kit(ana,m3w)         0.30
set kit(ana,m3s)         0.22
set kit(ana,devgap)      0.6
set kit(ana,ch_margin)   0.35
set kit(ana,stub_ovl)    0.1
set kit(ana,tie_col)     1.0
# Tap rings: {Magic layer, width, full ring | sides only}; ring_w the tap width.
set kit(ana,ring_w)      0.3
set kit(ana,ring_clear)  0.5
set kit(ana,ring_cgap)   0.3
set kit(ana,ring,ptap)   {{psubdiff 0.3 full} {metal1 0.26 full} {psubdiffcont 0.16 sides}}
set kit(ana,ring,ntap)   {{nsubdiff 0.3 full} {metal1 0.26 full} {nsubdiffcont 0.16 sides}}
set kit(ana,nwell_enc)   0.31
set kit(ana,np_gap)      1.0
set kit(ana,pwell)       pwell
# Resistors in MOS cells: series segments of at most res_lmax um; extra generator options
# (vias 0: terminals on metal1, no metal2 stubs).
set kit(ana,res_lmax)    10.0
set kit(ana,resargs)     {vias 0}
# Resistor body to other devices in a row.
set kit(ana,resgap)      1.2
# MIM unit: bottom plate layer, label layers of the ports, abutment spacing between units
# (MIM.b 0.6 um plus margin), resistor unit ring clearance.
set kit(ana,mim,botplate) metal5
set kit(ana,mim,top)     metal6
set kit(ana,mim,bot)     metal5
set kit(ana,mim_pitchgap) 1.2
set kit(ana,res_ring_clear) 1.0
set kit(ana,res_term_enc) 0.05
# Resistor marker Magic does not write (EXTBlock, GDS 111, needed by the KLayout LVS rppd
# extractor): a mask hint over the resistor poly grown by 0.18 um.
set kit(ana,res_hints)   {{EXTBLOCK 0.18 {poly polycont ppolyres}}}
# Grid (um) the Magic device generators snap W/L to: finger widths and resistor lengths are
# split on it so that they add up exactly to the netlist value.
set kit(ana,gen_grid)    0.01
# Guard-ring check (signoff/guard_ring_check.tcl): Magic layers of the gates and of the taps
# after reading the GDS back.
set kit(gr,ndev)         {nmos}
set kit(gr,pdev)         {pmos}
set kit(gr,ptap)         {psubdiff psubdiffcont}
set kit(gr,ntap)         {nsubdiff nsubdiffcont}
# Resistor bodies after the read-back: none (Magic reads the rppd body back as plain poly, the
# GDS has no resistor layer it maps), so resistors are not checked on this kit.
set kit(gr,res)          {}
# MIM-to-MIM minimum spacing (MIM.b) and the KLayout report category of that rule (the
# MIM spacing fault must be reported under it).
set kit(ana,mim_space)      0.6
set kit(ana,mim_space_rule) MIM.b
# Trimmed diffusion contacts (off-grid widths) keep these layers over the cut strip; mask
# hints closer than hint_merge um are merged (EXTB.b spacing).
set kit(ana,trim_cpaint) {metal1}
set kit(ana,hint_merge)  0.5

# ---- Layout: the tiler (layout/tiler.tcl) of the composite cells and the whole PLL.
# Metal stack (Magic layers, bottom up; metal6 = TopMetal1, metal7 = TopMetal2) and the
# contacts between neighbours; a via is {contact size, pad beyond it on the lower metal in x
# and y, on the upper metal in x and y} (ihp-sg13g2-drc.tech: via1..via4 0.2 with 0.045 one
# way; via5 = TopVia1 0.62 with TopMetal1 0.32 around; via6 = TopVia2 1.9, enclosures inside).
set kit(lay,tile,metals)    {metal1 metal2 metal3 metal4 metal5 metal6 metal7}
set kit(lay,tile,vias)      {via1 via2 via3 via4 via5 via6}
set kit(lay,tile,via,via1)  {0.2 0.045 0.005 0.045 0.0}
set kit(lay,tile,via,via2)  {0.2 0.045 0.0 0.0 0.045}
set kit(lay,tile,via,via3)  {0.2 0.0 0.045 0.045 0.0}
set kit(lay,tile,via,via4)  {0.2 0.045 0.0 0.045 0.0}
set kit(lay,tile,via,via5)  {0.62 0.0 0.0 0.32 0.32}
set kit(lay,tile,via,via6)  {1.9 0.0 0.0 0.05 0.05}
# {width space minimum area (um^2)} per metal.
set kit(lay,tile,metal,metal1) {0.16 0.18 0.09}
set kit(lay,tile,metal,metal2) {0.2 0.21 0.144}
set kit(lay,tile,metal,metal3) {0.2 0.21 0.144}
set kit(lay,tile,metal,metal4) {0.2 0.21 0.144}
set kit(lay,tile,metal,metal5) {0.2 0.21 0.144}
set kit(lay,tile,metal,metal6) {1.64 1.64 0}
set kit(lay,tile,metal,metal7) {2.0 2.0 0}
# Routing layers: verticals in the gaps between items, tracks in the channel.
set kit(lay,tile,v)         metal3
set kit(lay,tile,h)         metal4
# Clearance from an item to a column or the channel, and the least gap between two items
# (NWell space 1.8 um, NW.b); widest escape wire.
set kit(lay,tile,clear)     1.0
set kit(lay,tile,gap)       1.9
set kit(lay,tile,escw_max)  0.5
# MIM arrays: top-strap and bottom-plate layers, the via from the top contact up to the strap
# layer ({} none), bridge width, bus gap under the array, lead length to the array's left
# edge. The top plates are strapped on TopMetal2 through a TopVia2 on each contact: TopMetal1
# leaving a MIM is flagged by Magic's MIM.e rule (spacing to unrelated metal6) even when it
# is the MIM's own top plate.
set kit(lay,tile,mim,top)   metal7
set kit(lay,tile,mim,topvia) {via6 1.9}
set kit(lay,tile,mim,bot)   metal5
set kit(lay,tile,mim,bridge) 2.4
set kit(lay,tile,mim,busgap) 1.0
set kit(lay,tile,mim,edge)  4.0
# Magic layers that carry each metal (the metal and the contacts with it as a residue): what an
# escape wire must not cross.
set kit(lay,tile,carry,metal1) {metal1 ndiffc pdiffc polycont psubdiffcont nsubdiffcont via1}
set kit(lay,tile,carry,metal2) {metal2 via1 via2}
set kit(lay,tile,carry,metal3) {metal3 via2 via3}
set kit(lay,tile,carry,metal4) {metal4 via3 via4}
set kit(lay,tile,carry,metal5) {metal5 via4 via5}
set kit(lay,tile,carry,metal6) {metal6 via5 via6 mimcapcontact}
set kit(lay,tile,carry,metal7) {metal7 via6}
# Fill of the finished tile (signoff/fill.tcl): Magic's fill-pattern output style of the kit
# (Activ, GatPoly, Metal1-5 and TopMetal fill with the kit's keep-outs).
set kit(lay,fill,style) patternfill(tiled)
# Full KLayout deck on the finished tile (make signoff): run_drc.py with density, flat as
# kit(drc,cmd) (the density deck runs deep whatever the mode: density.drc sets it); filled
# whole PLL 92 -> 38 s on 2 cores, clean either way.
set kit(drc,full)     {{$PYTHON_EXE run_drc.py --path=%GDS% --topcell=%CELL% --run_dir=%RUN% --mp=1 --density_thr=1 --run_mode=flat}}
# The density deck alone (the density fault of make signoff).
set kit(drc,density)  {{$PYTHON_EXE run_drc.py --path=%GDS% --topcell=%CELL% --run_dir=%RUN% --density_only --density_thr=1}}
# A metal3 plate over the whole tile must fail this density rule (the density fault).
set kit(drc,density_rule) {M3\.k}
