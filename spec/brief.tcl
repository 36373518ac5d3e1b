# The brief's inventory: what the product statement asks for, copied from it on 2026-12-17
# (issue 12) and NEVER edited afterwards. Every figure below is the brief's own; the limits in
# force are in spec/spec.tcl, held against these by tests/spec_cases.tcl (no limit eased), and
# what is not yet built or met is printed by `make unmet` (check/unmet.tcl).
#
# The product statement, word for word:
#   "a wide-range charge-pump PLL clock multiplier for microcontroller dies on two open kits,
#    SKY130 (1.8 V) and IHP SG13G2 (1.2 V)"
#   "The brief's table, per kit, at TT and two extreme corners, schematic AND extracted:
#    VCO 100 MHz-1 GHz, reference 50 MHz, power <= 4 mW at 1 GHz, lock <= 5 us, static phase
#    offset after trim <= 20 ps, UP/DN mismatch after trim <= 2 %, duty 50 +/- 2 %, trim covers
#    the 3-sigma Monte Carlo spread."
#   "full-range PFD from a dynamic differential-latch DFF with a direct reset device on Out+
#    and a reset NOR; charge pump with standby sources, transmission-gate switches, cascode
#    mirrors, symmetric UP/DN; 2-pole 1-zero filter; VCO = VIC (source follower +
#    voltage-controlled resistor + standby current) into four pseudo-inverter stages with a
#    cross-coupled amplifier; RS-FF duty corrector; T-FF divider /1../32. Bias: PTAT/constant-gm
#    reference, 4-bit CP-current and 3-bit DN-leg trim."
#   "Layout: leaf cells ... (common-centroid CP mirrors, dummies, guard rings). Sign-off: kit
#    KLayout DRC on both kits, netgen LVS (SKY130), KLayout LVS (SG13G2), Magic RC extraction."
# and the issue that asked for this inventory (issue 12) names the leaf cells and the planted
# faults below.

set brief(kits)    {sky130 sg13g2}
# TT and the two extreme corners
set brief(corners) {tt ss ff}
set brief(views)   {schematic extracted}

# The nine rows: id, the brief's words, how the figure is held (max, min, within, spans,
# nominal), its figure per kit, unit. 'nominal': the supply the block runs from (a spec range
# around it must contain it).
set brief(rows) {supply vco_range reference power lock spo mismatch duty trim_cover}
set brief(row,supply)     {text {SKY130 (1.8 V) and IHP SG13G2 (1.2 V)} kind nominal sky130 1.8 sg13g2 1.2 unit V}
set brief(row,vco_range)  {text {VCO 100 MHz-1 GHz} kind spans sky130 {100e6 1e9} sg13g2 {100e6 1e9} unit Hz}
set brief(row,reference)  {text {reference 50 MHz} kind within sky130 {50e6 50e6} sg13g2 {50e6 50e6} unit Hz}
set brief(row,power)      {text {power <= 4 mW at 1 GHz} kind max sky130 4e-3 sg13g2 4e-3 unit W}
set brief(row,lock)       {text {lock <= 5 us} kind max sky130 5e-6 sg13g2 5e-6 unit s}
set brief(row,spo)        {text {static phase offset after trim <= 20 ps} kind max sky130 20e-12 sg13g2 20e-12 unit s}
set brief(row,mismatch)   {text {UP/DN mismatch after trim <= 2 %} kind max sky130 2 sg13g2 2 unit %}
set brief(row,duty)       {text {duty 50 +/- 2 %} kind within sky130 {48 52} sg13g2 {48 52} unit %}
set brief(row,trim_cover) {text {trim covers the 3-sigma Monte Carlo spread} kind min sky130 1 sg13g2 1 unit {}}

# Leaf cells and the whole PLL, each needing DRC, LVS and RC extraction per kit.
set brief(cells) {latch_dff reset_nor cp_unit delay_stage xamp tff rsff mim_unit res_unit bias_mirror pll}
set brief(cell,latch_dff)   {latch DFF}
set brief(cell,reset_nor)   {reset NOR}
set brief(cell,cp_unit)     {CP unit cell}
set brief(cell,delay_stage) {delay stage}
set brief(cell,xamp)        {cross-coupled amplifier}
set brief(cell,tff)         {T-FF}
set brief(cell,rsff)        {RS-FF}
set brief(cell,mim_unit)    {MIM unit}
set brief(cell,res_unit)    {resistor unit}
set brief(cell,bias_mirror) {bias mirror}
set brief(cell,pll)         {the whole PLL}
set brief(cell_checks) {drc lvs pex}

# Planted faults, each to be caught, per kit.
set brief(faults) {cp_dn_half r1_open delay_short mim_space guard_missing mis_sized net_open}
set brief(fault,cp_dn_half)    {halved CP DN cell}
set brief(fault,r1_open)       {open R1}
set brief(fault,delay_short)   {shorted adjacent delay-stage outputs}
set brief(fault,mim_space)     {cut MIM spacing}
set brief(fault,guard_missing) {missing guard ring}
set brief(fault,mis_sized)     {mis-sized device}
set brief(fault,net_open)      {opened net}
