#!/usr/bin/env tclsh
# Cases of the gallery DRC's attribution (signoff/lib.tcl so_lyrdb_located, so_attribute;
# used by signoff/gallery.tcl): a report database in KLayout's format, built by the procedures
# below from the cases' coordinates, with items found in placed cells (also rotated, mirrored,
# through an intermediate cell and in a subcell placed in two cells), and items that must come
# out as stray (in the gap between cells, straddling a cell box, without coordinates, in a cell
# with no way up to the top).
# No tool runs. Ends with "N passed, N failed".
set top [file normalize [file join [file dirname [info script]] ..]]
source [file join $top signoff lib.tcl]

proc cell {name refs} {
    set r ""
    foreach {par tr} $refs { append r "<ref><parent>$par</parent><trans>$tr</trans></ref>" }
    return "<cell><name>$name</name><variant/><layout-name>$name</layout-name><references>$r</references></cell>"
}
proc item {cat cell value} {
    return "<item><tags/><category>'$cat'</category><cell>$cell</cell><visited>false</visited><multiplicity>1</multiplicity><values><value>$value</value></values></item>"
}
# placed cells: A at 0..10 x 0..10, B at 100..110 x 0..20 (um), margin 1
set boxes {A {0 0 10 10} B {100 0 110 20}}
set db "<?xml version='1.0' encoding='utf-8'?><report-database><categories/><cells>"
append db [cell G {}]
append db [cell A {G {r0 *1 0,0}}]
append db [cell B {G {r90 *1 110,0}}]
append db [cell C {A {m0 *1 5,5}}]
append db [cell D {A {r0 *1 1,1} B {r0 *1 1,1}}]
append db [cell E {}]
append db "</cells><items>"
set cases {}
# 1 in A, its own frame (= top frame, A at the origin)
append db [item a1 A {edge-pair: (1,1;2,1)|(1,1.1;2,1.1)}];     lappend cases A a1
# 2 in B: r90 about the origin then +110,0: (2,3)->(-3,2)->(107,2)
append db [item b1 B {polygon: (2,3;4,3;4,5;2,5)}];             lappend cases B b1
# 3 in C, mirrored into A: (1,2) -> (1,-2) + (5,5) = (6,3)
append db [item c1 C {box: (1,2;2,3)}];                         lappend cases A c1
# 4 in D, placed in A and in B (B rotated: (1,0) -> (109,2)): counted in both
append db [item d1 D {edge: (0,0;1,0)}];                        lappend cases {A B} d1
# 5 at the top, in the gap between A and B
append db [item gap G {polygon: (50,5;51,5;51,6;50,6)}];        lappend cases stray gap
# 6 at the top, straddling A's box beyond the margin
append db [item edge G {box: (9,9;12,9.5)}];                    lappend cases stray edge
# 7 at the top, inside A's margin: A
append db [item near G {box: (10.5,-0.5;10.9,0)}];              lappend cases A near
# 8 no coordinates at all
append db [item text G {float: 3.5}];                           lappend cases stray text
# 9 in a cell with no placement
append db [item lost E {box: (1,1;2,2)}];                       lappend cases stray lost
append db "</items></report-database>"

set f [file join $top build tests gallery_cases.lyrdb]
file mkdir [file dirname $f]
set fh [open $f w]; puts $fh $db; close $fh
lassign [so_attribute [so_lyrdb_located $f G] $boxes 1.0] counts stray

set pass 0; set fail 0
proc check {what ok} {
    if {$ok} { incr ::pass; puts "PASS $what" } else { incr ::fail; puts "FAIL $what" }
}
set strays {}
foreach {k loc} $stray { lappend strays $k }
foreach {want cat} $cases {
    set got {}
    foreach c {A B} { if {[dict exists [dict get $counts $c] $cat]} { lappend got $c } }
    if {$cat in $strays} { lappend got stray }
    check "item $cat -> $want (got $got)" [expr {$got eq $want}]
}
check "nothing else: A=[dict get $counts A] B=[dict get $counts B] stray=$strays" \
    [expr {[dict size [dict get $counts A]] == 4 && [dict size [dict get $counts B]] == 2 && [llength $strays] == 4}]
check "transform r90 110,0 of (2,3)" [expr {[so_trans_mul [so_trans {r90 *1 110,0}] {1 0 0 1 0 0}] eq {0 -1 1 0 110 0}}]
puts "$pass passed, $fail failed"
exit [expr {$fail ? 1 : 0}]
