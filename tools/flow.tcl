#!/usr/bin/env tclsh
# usage: tclsh tools/flow.tcl ?--reports SLOW FAST DRC ROUTE?
# Runs the stock OpenROAD flow for align into build/flow, times the final
# database at the slow and at the fast corner, and prints the figures. With
# --reports it reads the four reports given instead of running anything.
# OpenROAD runs this file too, for the session of one corner.

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# session of one corner, inside openroad, 5% derate on cells and nets
proc time_corner {} {
    global env
    foreach library $env(FLOW_LIBRARIES) { read_liberty $library }
    read_db $env(FLOW_FINAL).odb
    read_sdc $env(FLOW_FINAL).sdc
    read_spef $env(FLOW_FINAL).spef
    set_propagated_clock [all_clocks]
    foreach kind {-cell_delay -net_delay} {
        set_timing_derate -early $kind 0.95
        set_timing_derate -late $kind 1.05
    }
    file delete $env(FLOW_REPORT)
    report_worst_slack -max -digits 3 > $env(FLOW_REPORT)
    report_worst_slack -min -digits 3 >> $env(FLOW_REPORT)
    if {$env(FLOW_ROUTE) eq ""} return

    drt::check_drc -output_file $env(FLOW_DRC)
    set unrouted 0
    foreach net [[ord::get_db_block] getNets] {
        if {[$net getSigType] in {POWER GROUND}} continue
        if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
        if {[$net getWire] eq "NULL"} { incr unrouted }
    }
    set handle [open $env(FLOW_ROUTE) w]
    puts $handle "unrouted nets = $unrouted"
    close $handle
}

if {[namespace exists ::ord]} {
    time_corner
    exit
}

proc read_report {path} {
    if {![file isfile $path]} { error "missing report $path" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# "worst slack max 77.388" from report_worst_slack
proc worst_slack {path kind} {
    set values [regexp -all -inline -line "^worst slack $kind (\\S+)\\s*\$" [read_report $path]]
    if {[llength $values] != 2} { error "no single worst slack $kind in $path" }
    set value [lindex $values 1]
    if {![string is double -strict $value] || [string match -nocase *n* $value] || abs($value) > 1e6} {
        error "worst slack $kind in $path is '$value'"
    }
    return $value
}

# markers of the router's checker, three lines each; an empty report has none
proc drc_count {path} {
    set count 0
    foreach line [split [string trim [read_report $path]] "\n"] {
        if {[string match "violation type: *" $line]} {
            incr count
        } elseif {![regexp {^\s+(srcs:|bbox = )} $line]} {
            error "unexpected line in $path: $line"
        }
    }
    return $count
}

proc unrouted_count {path} {
    if {![regexp -line {^unrouted nets = (\d+)$} [read_report $path] -> count]} {
        error "no count of unrouted nets in $path"
    }
    return $count
}

proc figures {slow fast drc route} {
    set setup_slow [worst_slack $slow max]
    set setup_fast [worst_slack $fast max]
    set hold_slow [worst_slack $slow min]
    set hold_fast [worst_slack $fast min]
    return [list \
        setup_slack_ns [expr {min($setup_slow, $setup_fast)}] \
        hold_slack_ns [expr {min($hold_slow, $hold_fast)}] \
        violations [expr {[drc_count $drc] + [unrouted_count $route]}] \
        setup_slack_slow_ns $setup_slow \
        setup_slack_fast_ns $setup_fast \
        hold_slack_slow_ns $hold_slow \
        hold_slack_fast_ns $hold_fast]
}

proc print_figures {slow fast drc route} {
    if {[catch {figures $slow $fast $drc $route} result]} { fail $result }
    foreach {name value} $result { puts "$name = $value" }
}

if {[lindex $argv 0] eq "--reports"} {
    if {$argc != 5} { fail "usage: flow.tcl --reports SLOW FAST DRC ROUTE" }
    print_figures {*}[lrange $argv 1 end]
    exit 0
}
if {$argc != 0} { fail "usage: flow.tcl ?--reports SLOW FAST DRC ROUTE?" }

set root [file normalize [file join [file dirname [info script]] ..]]
set script [file normalize [info script]]
set work [file join $root build flow]
set log [file join $work flow.log]
if {![info exists env(FLOW_HOME)]} { set env(FLOW_HOME) /opt/orfs/flow }
set env(NUM_CORES) 1
# yosys-abc can hang under a long TMPDIR
set env(TMPDIR) /tmp
# keep the tools' history and runtime files in the build
set env(HOME) [file join $work home]
set env(XDG_RUNTIME_DIR) [file join $work runtime]

set tools {}
foreach {variable name} {OPENROAD_EXE openroad OPENSTA_EXE sta YOSYS_EXE yosys} {
    set path [auto_execok $name]
    if {$path eq ""} { fail "missing tool: $name" }
    lappend tools $variable=$path
}
set makefile [file join $env(FLOW_HOME) Makefile]
if {![file isfile $makefile]} { fail "missing flow: $makefile" }
set make [list make -f $makefile DESIGN_CONFIG=[file join $root flow config.mk] {*}$tools]

# clean run
file delete -force $work
file mkdir $work $env(HOME) $env(XDG_RUNTIME_DIR)
file attributes $env(XDG_RUNTIME_DIR) -permissions 0700
cd $work
if {[catch {exec {*}$make finish >& $log}]} { fail "the flow failed, see $log" }
# LVS is left out because the flow's make lvs fails as installed

proc flow_variable {name} {
    global make
    if {[catch {exec {*}$make print-$name 2>@1} output] || ![regexp -line "^$name: (.+)\$" $output -> value]} {
        fail "no $name from the flow"
    }
    return [string trim $value]
}
set results [flow_variable RESULTS_DIR]
set reports [flow_variable REPORTS_DIR]
set env(FLOW_FINAL) [file join $results 6_final]
foreach suffix {odb sdc spef} {
    if {![file isfile $env(FLOW_FINAL).$suffix]} { fail "missing $env(FLOW_FINAL).$suffix" }
}

# one corner at a time
set env(FLOW_DRC) [file join $reports flow_drc.rpt]
set route [file join $reports flow_route.rpt]
foreach corner {slow fast} {
    set env(FLOW_LIBRARIES) [flow_variable [string toupper $corner]_LIB_FILES]
    set env(FLOW_REPORT) [set report($corner) [file join $reports flow_$corner.rpt]]
    set env(FLOW_ROUTE) [expr {$corner eq "slow" ? $route : ""}]
    set session_log [file join $work flow_$corner.log]
    if {[catch {exec {*}[auto_execok openroad] -no_init -threads 1 -exit $script >& $session_log}]} {
        fail "timing at the $corner corner failed, see $session_log"
    }
}

print_figures $report(slow) $report(fast) $env(FLOW_DRC) $route
