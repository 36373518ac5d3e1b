#!/usr/bin/env tclsh
# Prints one kit-table entry with $PDK_ROOT expanded (for the Makefile).
# Usage: tclsh kits/path.tcl <kit> <key>      e.g. kits/path.tcl sg13g2 magicrc
source [file join [file dirname [file normalize [info script]]] kit.tcl]
lassign $argv k key
load_kit $k
puts [kit_path $kit($key)]
