# The CI short form: one line per test, each a shell command that exits 0 on success.
# Order matters a little: long tests first so two jobs stay busy.
foreach kit {sky130 sg13g2} {
    test toolchain-$kit     "make --no-print-directory KIT=$kit toolchain"
    test faults-inv-$kit    "make --no-print-directory KIT=$kit faults-inv"
    test benches-m1-$kit    "make --no-print-directory KIT=$kit benches"
    test analysis-$kit      "tclsh analysis/pll.tcl $kit"
}
test checker-cases          "tclsh tests/check_cases.tcl"
test netlist-rejects        "tclsh tests/netlist_cases.tcl"
