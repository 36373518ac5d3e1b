# The customer's request (`../shared/notes/request.md`, "What our customer asked for") as the
# inventory this project builds and judges: its specification table, its kits, corners and
# views, the leaf cells, the benches, the planted faults and the later releases it names. This
# file summarises the request in the project's words; it quotes only the table, and only
# through the fixture below.
#
# Terms used across the project:
#   the request          the customer's whole request (the notes file above)
#   requested figure     the customer's own figure for a row of the specification table, as the
#                        request states it; printed beside each limit of the specification
#   limit                the figure a row is judged against: always the specification's
#                        (spec/spec.tcl), never eased past the requested figure
#
# The request's specification table is copied unchanged into tests/fixtures/request-table.md
# (its lines, header included). tests/request_cases.tcl holds that fixture against the request
# file and against the sha256 below (the table's content, not its history), and holds each row
# below against the table: its label and limit text as the table writes them, and the figures
# parsed from that text.

set request(table_fixture) tests/fixtures/request-table.md
set request(table_sha256)  6a5b52dd754a6e720d42071cd181bab1676980c9357cf755ea895a928af7fd5e

set request(kits)    {sky130 sg13g2}
# "TT and two extreme corners; schematic and extracted"
set request(corners) {tt ss ff}
set request(views)   {schematic extracted}

# The nine rows of the table: id, the table's row label and limit text (word for word), how the
# figure is held (max, min, within, spans, nominal), the requested figure per kit, unit.
# 'nominal': the supply the block runs from (a specification range around it must contain it).
set request(rows) {supply vco_range reference power lock spo mismatch duty trim_cover}
set request(row,supply)     {label {supply} text {1.8 V (SKY130), 1.2 V (SG13G2)} kind nominal sky130 1.8 sg13g2 1.2 unit V}
set request(row,vco_range)  {label {VCO range} text {100 MHz to 1.0 GHz} kind spans sky130 {100e6 1e9} sg13g2 {100e6 1e9} unit Hz}
set request(row,reference)  {label {reference} text {50 MHz} kind within sky130 {50e6 50e6} sg13g2 {50e6 50e6} unit Hz}
set request(row,power)      {label {total power at 1 GHz} text {at most 4 mW} kind max sky130 4e-3 sg13g2 4e-3 unit W}
set request(row,lock)       {label {lock time} text {at most 5 us} kind max sky130 5e-6 sg13g2 5e-6 unit s}
set request(row,spo)        {label {static phase offset after trim} text {at most 20 ps} kind max sky130 20e-12 sg13g2 20e-12 unit s}
set request(row,mismatch)   {label {UP/DN current mismatch after trim} text {at most 2 %} kind max sky130 2 sg13g2 2 unit %}
set request(row,duty)       {label {output duty cycle} text {50 +/- 2 %} kind within sky130 {48 52} sg13g2 {48 52} unit %}
set request(row,trim_cover) {label {trim range} text {covers the 3-sigma Monte Carlo spread} kind min sky130 1 sg13g2 1 unit {}}

# Leaf cells ("Layout and sign-off") and the whole PLL, each needing DRC, LVS and RC extraction
# per kit.
set request(cells) {latch_dff reset_nor cp_unit delay_stage xamp tff rsff mim_unit res_unit bias_mirror pll}
set request(cell,latch_dff)   {latch DFF}
set request(cell,reset_nor)   {reset NOR}
set request(cell,cp_unit)     {CP unit cell}
set request(cell,delay_stage) {delay stage}
set request(cell,xamp)        {cross-coupled amplifier}
set request(cell,tff)         {T-FF}
set request(cell,rsff)        {RS-FF}
set request(cell,mim_unit)    {MIM unit}
set request(cell,res_unit)    {resistor unit}
set request(cell,bias_mirror) {bias mirror}
set request(cell,pll)         {the whole PLL}
set request(cell_checks) {drc lvs pex}

# Benches ("Benches (ngspice), each with a short form in CI"), per kit: each is built when the
# rows spec(benches) maps it to exist, and met when each of them is measured at every corner.
set request(benches) {pfd cp_codes vic_linearity vco_tuning duty short_lock cp_mc30}
set request(bench,pfd)           {PFD transfer and dead zone}
set request(bench,cp_codes)      {CP current against control voltage for each trim code}
set request(bench,vic_linearity) {VIC I-V linearity}
set request(bench,vco_tuning)    {VCO tuning}
set request(bench,duty)          {duty cycle}
set request(bench,short_lock)    {a short lock from a pre-biased control voltage}
set request(bench,cp_mc30)       {a 30-run fixed-seed Monte Carlo on CP mismatch, before and after trim}

# Planted faults ("Planted faults that must be caught"), each to be caught, per kit.
set request(faults) {cp_dn_half r1_open delay_short mim_space guard_missing mis_sized net_short net_open space_cut}
set request(fault,cp_dn_half)    {half of one CP DN cell (SPO past its limit)}
set request(fault,r1_open)       {R1 opened in layout (no lock)}
set request(fault,delay_short)   {adjacent delay-stage outputs shorted}
set request(fault,mim_space)     {a MIM spacing cut}
set request(fault,guard_missing) {a missing guard ring around the CP mirrors}
set request(fault,mis_sized)     {a key device mis-sized}
set request(fault,net_short)     {a net shorted in layout}
set request(fault,net_open)      {a net opened in layout}
set request(fault,space_cut)     {a spacing cut}

# Later releases ("Later releases (scope now, built later)"), per kit: listed not-built until
# spec(later) names what judges them.
set request(later) {jitter handover dpll_frontend}
set request(later,jitter)        {jitter bench with trnoise sized from a .noise analysis of one delay stage; jitter figures in the datasheet}
set request(later,handover)      {Liberty, LEF and Verilog of the PLL macro, each entry checked against an independent simulation, placed and routed by the installed digital flow}
set request(later,dpll_frontend) {binary PFD plus counter phase-to-digital path with a digital loop filter (the digital PLL paper), swapped in for the analog PFD}
