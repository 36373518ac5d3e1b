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
set kit(fmt,mos)   {X%1$s %2$s %3$s w=%4$su l=%5$su ng=%6$s m=%7$s}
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
# Model libraries, found through the sourcepath set by the kit's .spiceinit (needs PDK=ihp-sg13g2).
set kit(spiceinit) {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit}
set kit(env)       {PDK ihp-sg13g2}
set kit(corners)   {tt ss ff}
set kit(corner,tt) {libs {{cornerMOSlv.lib mos_tt} {cornerRES.lib res_typ} {cornerCAP.lib cap_typ}} temp 27  vscale 1.0}
set kit(corner,ss) {libs {{cornerMOSlv.lib mos_ss} {cornerRES.lib res_wcs} {cornerCAP.lib cap_wcs}} temp 125 vscale 0.9}
set kit(corner,ff) {libs {{cornerMOSlv.lib mos_ff} {cornerRES.lib res_bcs} {cornerCAP.lib cap_bcs}} temp -40 vscale 1.1}
set kit(mm,tt)     {{cornerMOSlv.lib mos_tt_mismatch} {cornerRES.lib res_typ_mismatch} {cornerCAP.lib cap_typ_mismatch}}
set kit(mm,ss)     {{cornerMOSlv.lib mos_ss_mismatch} {cornerRES.lib res_wcs_mismatch} {cornerCAP.lib cap_wcs_mismatch}}
set kit(mm,ff)     {{cornerMOSlv.lib mos_ff_mismatch} {cornerRES.lib res_bcs_mismatch} {cornerCAP.lib cap_bcs_mismatch}}
# Tools.
set kit(magicrc)   {$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc}
set kit(netgen_setup) {$PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl}
set kit(drc_dir)   {$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc}
set kit(lvs_dir)   {$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs}

# ---- Sizes (um) used by netlist/cells through @name. One row per design decision.
set sz(l)          0.13
set sz(inv_wn)     0.6
set sz(inv_wp)     1.2
