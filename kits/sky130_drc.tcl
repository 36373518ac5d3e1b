# SKY130 DRC table of the sign-off scripts (signoff/lib.tcl so_klayout_drc): what each KLayout
# deck command of kits/sky130.tcl (kit(drc,cmd), kit(drc,full), kit(drc,density)) must give
# before its count is believed, and the rules of the planted DRC faults. Loaded by so_init after
# kits/sky130.tcl. Kept apart from that table on purpose: its hash stamps every bench result
# (check/prov.tcl), and a sign-off check must not make the committed simulation results stale.
#
# A deck record (kit(drc,deck,<name>)), a dict:
#   need    files the command reads besides those its words name (each word of the command that
#           is a path is checked too); relative ones to kit(drc,dir); $PDK_ROOT expanded
#   report  the report database the command itself writes (%RUN% %CELL% filled in): the one
#           read, no other .lyrdb of the run folder counts
#   rc      exit code -> what it says: any (the count is read from the report), clean (the
#           report must hold no item), items (it must hold at least one); any other code fails
#   cats    least number of rule categories the report's <categories> names
#   names   categories the report must name (the deck's parts ran; the planted faults' rules)
#   log     regular expressions the command's log must match (%REPORT%: the report's path)
# What a clean run writes (measured here, KLayout 0.30.8, the kit's decks as installed):
#   sky130A_mr.drc with feol, beol, offgrid, floating_met: 241 categories, the same on the
#   inverter and on the whole PLL (every rule's output() names its category, errors or not);
#   met_min_ca_density.lydrc: no category at all on a clean tile (it names one only for a
#   density below its minimum), so its log must give the six densities it computed.

# Log lines that are errors: KLayout prints "ERROR: ..." and exits 1 for a missing deck
# ("Unable to open file"), a script error, a GDS it refuses and a top cell it cannot find.
set kit(drc,log_error) {^ERROR}
# error lines that belong to a normal verdict: none here
set kit(drc,log_allow) {}

set kit(drc,deck,mr) {
    need   {}
    report %RUN%/%CELL%.lyrdb
    rc     {0 any}
    cats   241
    names  {poly.1a difftap.1 licon.1 m1.2 via.2 m5.1 capm.2a poly.2 m1.x diff_OFFGRID}
    log    {{^Writing report database: %REPORT% } {^Total elapsed: }}
}
set kit(drc,deck,density) {
    need   {}
    report %RUN%/%CELL%_density.lyrdb
    rc     {0 any}
    cats   0
    names  {}
    log    {{^li1_ca_density is [0-9.eE+-]+$} {^m1_ca_density is [0-9.eE+-]+$} {^m2_ca_density is [0-9.eE+-]+$}
            {^m3_ca_density is [0-9.eE+-]+$} {^m4_ca_density is [0-9.eE+-]+$} {^m5_ca_density is [0-9.eE+-]+$}
            {^Writing report database: %REPORT% } {^Total elapsed: }}
}
# The records of each command list, in its order.
set kit(drc,decks,cmd)     {mr}
set kit(drc,decks,full)    {mr density}
set kit(drc,decks,density) {density}

# Planted DRC faults (signoff/faults/make.tcl polyspace): the poly spacing rule.
set kit(drc,poly_space)      0.21
set kit(drc,poly_space_rule) poly.2
# Planted MIM spacing fault and control (signoff/faults/analog.tcl mimgrid, mimat): how far the
# top metal of the MIM plate reaches beyond its contact (Magic's met4.3 wants metal4 beyond
# the via3 contact).
set kit(drc,mim_top_over) 0.1
# The kit's deck folder, as its path is written in the kit tables, and what a copy of it must
# find beside it (nothing): tests/drc_gate_cases.tcl copies the folder outside the repository
# and damages the copy.
set kit(drc,deck_dir)   {$PDK_ROOT/sky130A/libs.tech/klayout/drc}
set kit(drc,deck_links) {}
