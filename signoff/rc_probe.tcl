#!/usr/bin/env tclsh
# Checks Magic's extraction of the kit's resistor and MIM capacitor: draws the probe
# (layout/<kit>/rc_probe.tcl), extracts it flat, then
#   1. the device lines: model names (kit(res), kit(cap)) and W/L against the drawn sizes;
#   2. R and C of the extracted device lines in ngspice (tt models) against the kit table's
#      sheet figures: R = kit(res_rsh)*L/W, C = kit(cap_ca)*W*L;
#   3. the parasitic capacitors Magic adds around them (cthresh 0).
# Usage: tclsh signoff/rc_probe.tcl <kit>        Output: build/<kit>/rc_probe/
source [file join [file dirname [file normalize [info script]]] lib.tcl]
if {[llength $argv] < 1} { puts stderr "usage: rc_probe.tcl <kit>"; exit 2 }
set kitname [lindex $argv 0]
load_kit $kitname
set run [file join $::so_top build $kitname rc_probe]
file delete -force $run
file mkdir $run

# Draw.
set ::so_kit $kitname; set ::so_cell rc_probe
set ::so_build [file join $::so_top build $kitname]
set ::so_laydir [file join $::so_build layout]
lassign [so_exec $::so_top [file join $run layout.log] [list magic -dnull -noconsole \
    -rcfile [so_path $kit(magicrc)] [file join $::so_top layout $kitname rc_probe.tcl]]] rc out
if {![regexp -line {^RC_PROBE res w=(\S+) l=(\S+) cap w=(\S+) l=(\S+)} $out -> rw rl cw cl]} {
    so_die "probe layout failed (see $run/layout.log)"
}

# Extract: device netlist, and with all parasitic capacitors.
so_magic $run extract [string map [list %RUN% $run] {
    cd %RUN%
    load $::so_cell
    select top cell
    flatten rc_probe_flat
    load rc_probe_flat
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice -o rc_probe_dev.spice rc_probe_flat
    ext2spice cthresh 0
    ext2spice -o rc_probe_cap.spice rc_probe_flat
}]
set fh [open [file join $run rc_probe_dev.spice]]; set dev [read $fh]; close $fh
set fh [open [file join $run rc_probe_cap.spice]]; set capnl [read $fh]; close $fh

proc param {line name} {
    if {[regexp "\\m$name=(\\S+)" $line -> v]} {
        set v [string map {u e-6 n e-9 p e-12 f e-15} $v]
        return [expr {$v * ($::kit(unit) eq "u" ? 1e6 : 1.0)}]
    }
    return ""
}
set resl ""; set capl ""
foreach line [split $dev \n] {
    if {![regexp {^X} $line]} continue
    set t [regexp -inline -all {\S+} $line]
    foreach tok $t {
        if {[string match $kit(res)* $tok]} { set resl $line; set resm $tok }
        if {[string match $kit(cap)* $tok]} { set capl $line; set capm $tok }
    }
}
puts "rc_probe $kitname: extracted device lines"
puts "  $resl"
puts "  $capl"
set ok 1
if {$resl eq "" || $capl eq ""} { puts "  FAIL: resistor or capacitor not extracted as $kit(res) / $kit(cap)"; exit 1 }
set xrw [param $resl w]
# SKY130 extracts fixed-width resistors by name (..._0p35 = 0.35 um wide) without w=.
if {$xrw eq "" && [regexp {_(\d+)p(\d+)$} $resm -> i f]} { set xrw $i.$f }
set xrl [param $resl l]; set xcw [param $capl w]; set xcl [param $capl l]
foreach {what a b} [list "res w" $xrw $rw "res l" $xrl $rl "cap w" $xcw $cw "cap l" $xcl $cl] {
    set good [expr {$a ne "" && abs($a - $b) < 1e-3}]
    if {!$good} { set ok 0 }
    puts [format "  %-6s drawn %-6s extracted %-8s %s" $what $b $a [expr {$good ? "ok" : "MISMATCH"}]]
}

# Simulate the extracted device lines (terminals renamed), tt models.
proc terms {line n} { return [lrange [regexp -inline -all {\S+} $line] 1 $n] }
set rt [llength [lsearch -all -regexp [lrange [regexp -inline -all {\S+} $resl] 1 end] {^[^=]+$}]]
set rpins [expr {$rt - 1}]
set rrest [lrange [regexp -inline -all {\S+} $resl] [expr {$rpins + 1}] end]
set crest [lrange [regexp -inline -all {\S+} $capl] 3 end]
set c [kit_corner tt]
file copy -force [so_path $kit(spiceinit)] [file join $run .spiceinit]
# one thread per simulator, as every bench (bench/run.tcl)
set fh [open [file join $run .spiceinit] a]; puts $fh "set num_threads=1"; close $fh
set fh [open [file join $run probe.spice] w]
puts $fh "* rc_probe $kitname: extracted device lines, tt"
puts $fh [kit_corner_deck tt]
puts $fh ".temp [dict get $c temp]"
# A second copy at twice the size separates body from ends (R) and area from perimeter (C).
proc scaled {rest names f} {
    set out {}
    foreach tok $rest {
        if {[regexp {^([a-z]+)=([0-9.eE+-]+)(\S*)$} $tok -> k v u] && $k in $names} {
            set tok "$k=[expr {$v * $f}]$u"
        }
        lappend out $tok
    }
    return $out
}
set b [expr {$rpins > 2 ? {0} : {}}]
puts $fh "XR r1 0 $b $rrest"
puts $fh "XR2 r2 0 $b [scaled $rrest l 2]"
puts $fh "XC c1 0 $crest"
puts $fh "XC2 c2 0 [scaled $crest {w l} 2]"
puts $fh "Vr r1 0 dc 0.1\nVr2 r2 0 dc 0.1\nVc c1 0 dc 0 ac 1\nVc2 c2 0 dc 0 ac 1"
puts $fh ".control\nop\nlet r = 0.1/abs(i(vr))\nlet r2 = 0.1/abs(i(vr2))"
puts $fh "echo \"R \$&r\" > probe.meas\necho \"R2 \$&r2\" >> probe.meas"
puts $fh "ac lin 1 1e6 1e6\nlet c = abs(imag(i(vc)))/(2*pi*1e6)\nlet c2 = abs(imag(i(vc2)))/(2*pi*1e6)"
puts $fh "echo \"C \$&c\" >> probe.meas\necho \"C2 \$&c2\" >> probe.meas\n.endc\n.end"
close $fh
foreach {k v} $kit(env) { set env($k) $v }
so_exec $run [file join $run ngspice.log] [list ngspice -b probe.spice]
if {![file exists [file join $run probe.meas]]} { so_die "ngspice failed (see $run/ngspice.log)" }
set fh [open [file join $run probe.meas]]; set m [read $fh]; close $fh
regexp -line {^R (\S+)} $m -> R
regexp -line {^R2 (\S+)} $m -> R2
regexp -line {^C (\S+)} $m -> C
regexp -line {^C2 (\S+)} $m -> C2
# R(2L) - R(L) = rsh*L/W;  C = ca*A + cp*P with A x4 and P x2 at twice the size.
set rsh_m [expr {($R2 - $R) * $xrw / $xrl}]
set rend [expr {($R - ($R2 - $R)) / 2.0}]
set ca_m [expr {($C2 - 2.0*$C) / (2.0 * $xcw * $xcl) * 1e15}]
set cp_m [expr {($C*1e15 - $ca_m*$xcw*$xcl) / (2.0*($xcw+$xcl))}]
set Rx [expr {$kit(res_rsh) * $xrl / $xrw}]
set Cx [expr {$kit(cap_ca) * $xcw * $xcl * 1e12}]
puts [format "  R model (ngspice, tt) %.4g ohm  vs  rsh*L/W = %.0f*%.3g/%.3g = %.4g ohm  (%+.1f%%; rest = contacts/ends)" \
    $R $kit(res_rsh) $xrl $xrw $Rx [expr {100.0*($R/$Rx-1)}]]
puts [format "  C model (ngspice, tt) %.4g fF  vs  ca*W*L = %.3g fF/um2*%.3g*%.3g = %.4g fF  (%+.1f%%; rest = perimeter)" \
    [expr {$C*1e15}] [expr {$kit(cap_ca)*1e15}] $xcw $xcl [expr {$Cx*1e3}] [expr {100.0*($C*1e15/($Cx*1e3)-1)}]]

puts [format "  from two sizes: rsh = %.4g ohm/sq (table %.4g, %+.1f%%), each end %.4g ohm" \
    $rsh_m $kit(res_rsh) [expr {100.0*($rsh_m/$kit(res_rsh)-1)}] $rend]
puts [format "  from two sizes: ca = %.4g fF/um2 (table %.4g, %+.1f%%), cp = %.4g fF/um" \
    $ca_m [expr {$kit(cap_ca)*1e15}] [expr {100.0*($ca_m/($kit(cap_ca)*1e15)-1)}] $cp_m]
# PASS/FAIL is about extraction (names, sizes); the sheet figures are reported as notes.
if {abs($rsh_m/$kit(res_rsh)-1) > 0.05} {
    puts "  NOTE: the model's resistance per drawn square differs from kit(res_rsh) by more than 5%"
}
if {abs($ca_m/($kit(cap_ca)*1e15)-1) > 0.05} {
    puts "  NOTE: the model's area capacitance differs from kit(cap_ca) by more than 5%"
}

# Parasitic capacitors Magic adds around the devices.
puts "  parasitic capacitors (ext2spice cthresh 0):"
foreach line [split $capnl \n] {
    if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} { puts "    $a -- $b  $v" }
}
puts "RC_PROBE $kitname [expr {$ok ? {PASS} : {FAIL}}] R=[format %.4g $R] C=[format %.4g [expr {$C*1e15}]]fF"
exit [expr {!$ok}]
