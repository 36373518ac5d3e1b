# GDSII stream in plain Tcl, for the gallery of signoff/gallery.tcl: reads the sign-off GDS
# files of the cells record by record, tells a structure's bounding box, and writes one
# library holding every cell's structures byte for byte (only structure names changed, so
# that structures of the same name in two files cannot clash) plus a top structure that
# places them. No geometry is converted: the gallery holds exactly what each cell's own GDS
# holds (Magic's .mag -> GDS round trip does not: on SG13G2 it drops the rppd EXTBlock).

namespace eval gds {
    # record types used here
    array set rt {HEADER 0 BGNLIB 1 LIBNAME 2 UNITS 3 ENDLIB 4 BGNSTR 5 STRNAME 6 ENDSTR 7
        BOUNDARY 8 PATH 9 SREF 10 AREF 11 TEXT 12 WIDTH 15 XY 16 ENDEL 17 SNAME 18 COLROW 19
        NODE 21 STRANS 26 MAG 27 ANGLE 28 BGNEXTN 48 ENDEXTN 49 BOX 45}
}

# GDS 8-byte real (excess-64, base 16) -> double.
proc gds::real {bytes} {
    binary scan $bytes Wu w
    set e [expr {$w >> 56}]
    set m [expr {$w & 0xFFFFFFFFFFFFFF}]
    set v [expr {$m / double(1 << 56) * pow(16.0, ($e & 0x7F) - 64)}]
    return [expr {($e & 0x80) ? -$v : $v}]
}

# A record: 2-byte length (header included), type, data type, data.
proc gds::rec {type dtype data} {
    return [binary format Sucucu [expr {4 + [string length $data]}] $type $dtype]$data
}
proc gds::str {s} {
    if {[string length $s] % 2} { append s \0 }
    return $s
}

# Reads a GDS file: dict with
#   head  the raw HEADER and BGNLIB records,  units  the raw UNITS record,
#   dbu   database unit in um,  order  structure names in file order,
#   str   name -> {bgnstr records}: the raw BGNSTR record and the list of the structure's
#         element records (STRNAME and ENDSTR left out).
# A file that is not a whole GDSII stream is refused (error), as KLayout refuses it: it must
# start with HEADER and BGNLIB, every record must lie inside the file, every structure must be
# closed, and it must end with ENDLIB (only zero padding after it): a file cut short has none.
proc gds::read {file} {
    set fh [open $file rb]; set d [::read $fh]; close $fh
    set n [string length $d]
    if {$n == 0} { error "$file: empty file" }
    set i 0
    set res [dict create head {} order {}]
    set cur ""
    set instr 0
    set end -1
    set k 0
    while {$i < $n} {
        if {$i + 4 > $n} { error "$file: a record header cut off at byte $i of $n (file cut short)" }
        binary scan $d @${i}Sucucu len type dt
        if {$len < 4 || $len % 2} { error "$file: bad record length $len at byte $i" }
        if {$i + $len > $n} { error "$file: the record at byte $i ($len bytes) runs past the end of the file ($n bytes): cut short" }
        if {$k == 0 && $type != 0} { error "$file: not a GDSII stream (no HEADER record first)" }
        if {$k == 1 && $type != 1} { error "$file: no BGNLIB record after HEADER" }
        incr k
        set r [string range $d $i [expr {$i + $len - 1}]]
        incr i $len
        switch -- $type {
            0 - 1 { dict append res head $r }
            3 {
                dict set res units $r
                dict set res dbu [expr {[gds::real [string range $r 12 19]] * 1e6}]
            }
            4 { set end $i; break }
            5 {
                if {$instr} { error "$file: BGNSTR inside structure $cur" }
                set bgn $r; set body {}; set instr 1
            }
            6 { set cur [string trimright [string range $r 4 end] \0] }
            7 {
                if {!$instr} { error "$file: ENDSTR outside a structure at byte [expr {$i - $len}]" }
                if {[dict exists $res str $cur]} { error "$file: structure $cur twice" }
                dict set res str $cur [list $bgn $body]
                dict lappend res order $cur
                set cur ""; set instr 0
            }
            2 {}
            default { if {$cur ne ""} { lappend body $r } }
        }
    }
    if {$end < 0} { error "$file: no ENDLIB record: the file is cut short" }
    if {$instr} { error "$file: structure $cur not closed before ENDLIB" }
    if {[string trimright [string range $d $end end] \0] ne ""} { error "$file: [expr {$n - $end}] byte(s) after ENDLIB that are not padding" }
    if {![dict exists $res units]} { error "$file: no UNITS record" }
    return $res
}

# Bounding box {x1 y1 x2 y2} (database units) of structure name of a read library (gds::read),
# through its references; {} when empty. Paths are grown by their half width and end
# extension on every side (an over-estimate, never an under-estimate). memo: an array name.
proc gds::bbox {lib name memo} {
    upvar #0 $memo m
    if {[info exists m($name)]} { return $m($name) }
    if {![dict exists $lib str $name]} { error "no structure $name" }
    set pts {}
    set el ""; set xy {}; set w 0; set ext 0; set sname ""; set strans 0; set mag 1.0; set ang 0.0; set cr {1 1}
    foreach r [lindex [dict get $lib str $name] 1] {
        binary scan $r @2cucu type dt
        switch -- $type {
            8 - 9 - 10 - 11 - 12 - 21 - 45 {
                set el $type; set xy {}; set w 0; set ext 0; set sname ""; set strans 0; set mag 1.0; set ang 0.0; set cr {1 1}
            }
            16 { binary scan $r @4I* xy }
            15 { binary scan $r @4I w; set w [expr {abs($w)}] }
            48 - 49 { binary scan $r @4I e; set ext [expr {max($ext, abs($e))}] }
            18 { set sname [string trimright [string range $r 4 end] \0] }
            26 { binary scan $r @4Su strans }
            27 { set mag [gds::real [string range $r 4 11]] }
            28 { set ang [gds::real [string range $r 4 11]] }
            19 { binary scan $r @4SuSu c rr; set cr [list $c $rr] }
            17 {
                if {$el in {10 11}} {
                    set cb [gds::bbox $lib $sname $memo]
                    if {$cb ne {}} {
                        lassign $xy ox oy
                        set places [list [list $ox $oy]]
                        if {$el == 11} {
                            lassign $cr nc nr
                            lassign $xy ox oy cx cy rx ry
                            set dcx [expr {($cx - $ox) / double($nc)}]; set dcy [expr {($cy - $oy) / double($nc)}]
                            set drx [expr {($rx - $ox) / double($nr)}]; set dry [expr {($ry - $oy) / double($nr)}]
                            set places {}
                            foreach a [list 0 [expr {$nc - 1}]] {
                                foreach b [list 0 [expr {$nr - 1}]] {
                                    lappend places [list [expr {$ox + $a*$dcx + $b*$drx}] [expr {$oy + $a*$dcy + $b*$dry}]]
                                }
                            }
                        }
                        set t [expr {$ang * acos(-1) / 180.0}]
                        set co [expr {cos($t)}]; set si [expr {sin($t)}]
                        set fy [expr {($strans & 0x8000) ? -1 : 1}]
                        lassign $cb x1 y1 x2 y2
                        foreach p $places {
                            lassign $p px py
                            foreach {x y} [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
                                set y [expr {$y * $fy}]
                                lappend pts [expr {$px + $mag*($x*$co - $y*$si)}] [expr {$py + $mag*($x*$si + $y*$co)}]
                            }
                        }
                    }
                } elseif {$el ne ""} {
                    set g [expr {$el == 9 ? $w / 2.0 + $ext : 0}]
                    foreach {x y} $xy {
                        lappend pts [expr {$x - $g}] [expr {$y - $g}] [expr {$x + $g}] [expr {$y + $g}]
                    }
                }
                set el ""
            }
        }
    }
    if {![llength $pts]} { set m($name) {}; return {} }
    set xs {}; set ys {}
    foreach {x y} $pts { lappend xs $x; lappend ys $y }
    set m($name) [list [expr {floor([tcl::mathfunc::min {*}$xs])}] [expr {floor([tcl::mathfunc::min {*}$ys])}] \
        [expr {ceil([tcl::mathfunc::max {*}$xs])}] [expr {ceil([tcl::mathfunc::max {*}$ys])}]]
    return $m($name)
}

# The structures of a read library with new names: rename is a dict old -> new (names not in
# it stay); STRNAME and every SNAME follow. Returns the bytes of all structures.
proc gds::structures {lib rename} {
    set out ""
    foreach name [dict get $lib order] {
        lassign [dict get $lib str $name] bgn body
        set nn [expr {[dict exists $rename $name] ? [dict get $rename $name] : $name}]
        append out $bgn [gds::rec 6 6 [gds::str $nn]]
        foreach r $body {
            binary scan $r @2cu type
            if {$type == 18} {
                set s [string trimright [string range $r 4 end] \0]
                if {[dict exists $rename $s]} { set r [gds::rec 18 6 [gds::str [dict get $rename $s]]] }
            }
            append out $r
        }
        append out [gds::rec 7 0 ""]
    }
    return $out
}

# A structure placing other structures without rotation: places = list of {name x y} (dbu).
proc gds::top {bgn name places} {
    set out $bgn[gds::rec 6 6 [gds::str $name]]
    foreach p $places {
        lassign $p s x y
        append out [gds::rec 10 0 ""] [gds::rec 18 6 [gds::str $s]] [gds::rec 16 3 [binary format II $x $y]] [gds::rec 17 0 ""]
    }
    return $out[gds::rec 7 0 ""]
}
