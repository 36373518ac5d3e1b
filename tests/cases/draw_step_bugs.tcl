# Deliberate test bugs for tests/draw_step_cases.tcl, applied to a scratch copy of the project,
# never to the product: each rewrites the copy's layout/<kit>/lg_inv.tcl.
#   tcl_error   the drawing script stops on a Tcl error before it writes the cell
#   no_gds      the drawing script runs to its end without writing the cell (lay_finish left out)
proc draw_step_bug {copy kit bug} {
    set f [file join $copy layout $kit lg_inv.tcl]
    set fh [open $f]; set text [read $fh]; close $fh
    switch -- $bug {
        tcl_error { set text [string map [list "\nlay_finish\n" "\nerror {deliberate test bug: the drawing script stops here}\nlay_finish\n"] $text] }
        no_gds    { set text [string map [list "\nlay_finish\n" "\n"] $text] }
        default   { error "draw_step_bug: unknown bug $bug" }
    }
    set fh [open $f w]; puts -nonewline $fh $text; close $fh
}
