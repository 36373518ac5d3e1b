# SG13G2 DRC table of the sign-off scripts (signoff/lib.tcl so_klayout_drc): what each KLayout
# deck command of kits/sg13g2.tcl (kit(drc,cmd), kit(drc,full), kit(drc,density)) must give
# before its count is believed, and the rules of the planted DRC faults. Loaded by so_init after
# kits/sg13g2.tcl. Kept apart from that table on purpose: its hash stamps every bench result
# (check/prov.tcl), and a sign-off check must not make the committed simulation results stale.
# Record fields: see kits/sky130_drc.tcl.
#
# The kit's run_drc.py runs several KLayout decks in turn (ihp-sg13g2.drc "main", density.drc
# unless --no_density, rule_decks/sg13g2_maximal.drc), each with its report, then merges the
# reports into <gds>_<top>_full.lyrdb and deletes the parts; with one deck (--density_only) it
# keeps that one, <gds>_<top>_density.lyrdb. A deck that fails raises CalledProcessError: the
# script stops with a traceback and leaves the reports it had (seen: the main deck's alone
# when sg13g2_maximal.drc was missing). It exits 1 when the report holds violations, 0 when not.
# What a clean run writes (measured here, KLayout 0.30.8, the kit's decks as installed):
#   main + sg13g2_maximal (kit(drc,cmd)): 862 categories, the same on the inverter and on the
#   whole PLL: 590 of the main deck, the rest only in sg13g2_maximal (MIM.a, MIM.b, EXTB.*:
#   without that deck the MIM spacing fault would go unseen);
#   main + density + sg13g2_maximal (kit(drc,full)) on the filled PLL: 869;
#   density alone on the filled PLL: 7 (Slt.i_M1 .. Slt.i_TM2; a density rule names its
#   category only when violated), so its log must show the rules it executed.

# Log lines that are errors: a Python traceback (CalledProcessError of a deck that failed),
# KLayout's own "ERROR: ..." lines, and the script's ERROR-level log lines ...
set kit(drc,log_error) {(?i)traceback|exception|error:|^ERROR|\| ERROR }
# ... except those of its verdict on a report with violations (the report gives the count).
set kit(drc,log_allow) {\| ERROR   \| (=+|.*KLayout DRC Check Failed: Violations were detected in the layout.*|Violated rules are : .*)$}

set kit(drc,deck,main) {
    need   {run_drc.py ihp-sg13g2.drc rule_decks/layers_def.drc rule_decks/sg13g2_maximal.drc}
    report %RUN%/%CELL%_%CELL%_full.lyrdb
    rc     {0 clean 1 items}
    cats   862
    names  {Act.a Gat.a Gat.b Cnt.b M1.b V1.b MIM.a MIM.b EXTB.a}
    log    {{\| INFO    \| Using DRC JSON file: .*/sg13g2_tech_mod\.json$} {\| INFO    \| Running IHP-SG13G2 main checks }
            {\| INFO    \| Completed running Sg13g2_maximal checks\.} {\| INFO    \| Total DRC Run time: }}
}
set kit(drc,deck,full) {
    need   {run_drc.py ihp-sg13g2.drc rule_decks/layers_def.drc rule_decks/sg13g2_maximal.drc rule_decks/density.drc}
    report %RUN%/%CELL%_%CELL%_full.lyrdb
    rc     {0 clean 1 items}
    cats   869
    names  {Act.a Gat.a Gat.b Cnt.b M1.b V1.b MIM.a MIM.b EXTB.a Slt.i_M1 Slt.i_M3 Slt.i_TM2}
    log    {{\| INFO    \| Using DRC JSON file: .*/sg13g2_tech_mod\.json$} {\| INFO    \| Running IHP-SG13G2 main checks }
            {\| INFO    \| Completed running Density checks\.} {Executing rule M3\.k$}
            {\| INFO    \| Completed running Sg13g2_maximal checks\.} {\| INFO    \| Total DRC Run time: }}
}
set kit(drc,deck,density) {
    need   {run_drc.py rule_decks/density.drc}
    report %RUN%/%CELL%_%CELL%_density.lyrdb
    rc     {0 clean 1 items}
    cats   7
    names  {Slt.i_M1 Slt.i_M2 Slt.i_M3 Slt.i_M4 Slt.i_M5 Slt.i_TM1 Slt.i_TM2}
    log    {{\| INFO    \| Running IHP-SG13G2 density checks } {Executing rule M1\.j$} {Executing rule M3\.k$}
            {Executing rule TM2\.c$} {\| INFO    \| Completed running Density checks\.} {\| INFO    \| Total DRC Run time: }}
}
# The records of each command list, in its order.
set kit(drc,decks,cmd)     {main}
set kit(drc,decks,full)    {full}
set kit(drc,decks,density) {density}

# Planted DRC faults (signoff/faults/make.tcl polyspace): the GatPoly spacing rule.
set kit(drc,poly_space)      0.18
set kit(drc,poly_space_rule) Gat.b
# Planted MIM spacing fault and control (signoff/faults/analog.tcl mimgrid, mimat): how far the
# top metal of the MIM plate reaches beyond its contact (none: Magic flags TopMetal1 over the
# MIM beyond its contact as unrelated metal, MIM.e).
set kit(drc,mim_top_over) 0.0
# The kit's deck folder, as its path is written in the kit tables, and what a copy of it must
# find beside it (run_drc.py reads ../../python/sg13g2_pycell_lib/sg13g2_tech_mod.json from its
# own folder; without it, it falls back to another rule file): tests/drc_gate_cases.tcl copies
# the folder outside the repository and damages the copy.
set kit(drc,deck_dir)   {$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc}
set kit(drc,deck_links) {../../python}
