#!/usr/bin/env tclsh
# alignment logic: the testbench around the model and the reset test, in Icarus

set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build logic]
}
file mkdir $work

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc simulate {name top sources args} {
    global work
    set image [file join $work $name.vvp]
    if {[catch {exec iverilog -g2012 -s $top -o $image {*}$sources 2>@1} output]} {
        fail "$name does not compile:\n$output"
    }
    if {[catch {exec vvp -n $image {*}$args 2>@1} output]} {
        fail "$name failed:\n$output"
    }
    return $output
}

# the package of parameters goes first
set model [concat [list [file join $root model params.sv]] \
    [lsearch -all -inline -not -regexp [lsort [glob [file join $root model *.sv]]] {/(params|run)\.sv$}]]
set align [file join $root rtl align.sv]

# testbench around the model
set output [simulate logic_tb logic_tb [concat $model [list $align [file join $root tests logic_tb.sv]]] \
    +params=[file join $root tests cases model_typical.par]]
set failed_lines 0
set lines 0
foreach line [split $output "\n"] {
    if {[regexp {^(pass|FAIL)  } $line -> verdict]} {
        puts $line
        incr lines
        if {$verdict eq "FAIL"} { incr failed_lines }
    }
}
if {![regexp -line {^logic_tb: (\d+) checks, (\d+) failed$} $output -> checks failures]} {
    fail "no summary from logic_tb:\n$output"
}
if {$checks != 30 || $lines != $checks || $failed_lines != $failures} {
    fail "logic_tb printed $lines of 30 checks ($checks counted, $failed_lines failed against $failures):\n$output"
}

# reset test of the logic alone
set output [simulate reset_tb reset_tb [list $align [file join $root tests reset_tb.sv]]]
foreach line [split $output "\n"] {
    if {[string match "FAIL  *" $line]} { puts $line }
}
if {![regexp -line {^reset_tb: (\d+) readings, (\d+) unknown output bits$} $output -> readings unknowns]} {
    fail "no summary from reset_tb:\n$output"
}
if {$readings != 33} {
    fail "reset_tb made $readings of 33 readings"
}

puts "failures = $failures"
puts "reset_unknowns = $unknowns"
