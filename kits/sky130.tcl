# SkyWater SKY130 kit table: every SKY130-specific fact lives here.
# Sourced by every Tcl script via kits/kit.tcl; values quoted from the kit's model files.
set kit(name)      sky130
set kit(pdk)       sky130A
set kit(vdd)       1.8
# Device models (LVS reference netlists carry these names).
set kit(nmos)      sky130_fd_pr__nfet_01v8
set kit(pmos)      sky130_fd_pr__pfet_01v8
set kit(cap)       sky130_fd_pr__cap_mim_m3_1
set kit(res)       sky130_fd_pr__res_xhigh_po
# SPICE device-line formats: %1$s name, %2$s pins, %3$s model, %4$s w, %5$s l, %6$s fingers, %7$s mult.
# Models use scale=1u: sizes are written in um without a suffix.
set kit(fmt,mos)   {X%1$s %2$s %3$s w=%4$s l=%5$s nf=%6$s m=%7$s}
set kit(fmt,res)   {X%1$s %2$s %3$s w=%4$s l=%5$s m=%7$s}
set kit(fmt,cap)   {X%1$s %2$s %3$s w=%4$s l=%5$s m=%7$s}
set kit(unit)      ""
# The generic topology's w of a MOS is the total width; a finger must not exceed this.
set kit(wfinger_max) 10.0
# Minimum sizes (um).
set kit(lmin)      0.15
set kit(wmin)      0.42
set kit(res_w)     0.35
set kit(cap_min)   2.0
# Sheet/area figures (hand analysis): res_xhigh_po rs=2000 ohm/sq (parameters_res_nom.spice),
# cap_mim_m3_1 ca=2 fF/um^2 (parameters_cap_nom.spice).
set kit(res_rsh)   2000.0
set kit(cap_ca)    2.0e-15
# Pelgrom coefficients per device (models_global.spice): sigma(dVt)=avt/sqrt(W*L), W,L in um.
# The sky130 models carry no mobility mismatch term.
set kit(avt,n)     3.356e-3
set kit(avt,p)     5.856e-3
set kit(abeta,n)   0.0
set kit(abeta,p)   0.0
# Model libraries. A corner is a list of {library section} pairs plus temperature and supply scale.
# The combined library loads ~4x faster than libs.tech/ngspice (toolchain notes).
set kit(spiceinit) {$PDK_ROOT/sky130A/libs.tech/combined/spinit}
set kit(env)       {}
set kit(corners)   {tt ss ff}
set kit(corner,tt) {libs {{$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt}} temp 27  vscale 1.0}
set kit(corner,ss) {libs {{$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss}} temp 125 vscale 0.9}
set kit(corner,ff) {libs {{$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff}} temp -40 vscale 1.1}
# Same corners with local mismatch switched on (Monte Carlo).
set kit(mm,tt)     {{$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm}}
set kit(mm,ss)     {{$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss_mm}}
set kit(mm,ff)     {{$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff_mm}}
# Instance parameter that switches mismatch on (none needed: the _mm sections do it).
set kit(mm_inst)   {}
# Tools.
set kit(magicrc)   {$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc}
set kit(netgen_setup) {$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl}
set kit(drc_deck)  {$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc}

# ---- Sizes (um) used by netlist/cells through @name. One row per design decision.
set sz(l)          0.15
set sz(inv_wn)     0.84
set sz(inv_wp)     1.68
