#!/usr/bin/env tclsh
# usage: tclsh tools/edges.tcl FILE
# FILE is ngspice wrdata output with the columns time, drv and supply. Prints
# edges, the crossings of drv through half the supply in either direction.

source [file join [file dirname [info script]] wrdata.tcl]

if {$argc != 1} { fail "usage: edges.tcl FILE" }
lassign [read_columns [lindex $argv 0] {time drv supply}] times drive supply

set offset {}
foreach level $drive rail $supply { lappend offset [expr {$level - $rail / 2.0}] }
set rising [crossings $times $offset 0.0 up]
set falling [crossings $times $offset 0.0 down]
puts "edges = [expr {[llength $rising] + [llength $falling]}]"
