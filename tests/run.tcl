#!/usr/bin/env tclsh
# the project's own tests: known signals through the measurement scripts
# Cases listed in known_misses are reported but do not fail the run.

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests]
file mkdir $work
set pi [expr {acos(-1.0)}]

set known_misses {}
set passed 0
set failed 0
set missed 0

proc check {name ok detail} {
    global passed failed missed known_misses
    if {$ok} {
        incr passed
        puts "pass  $name"
    } elseif {$name in $known_misses} {
        incr missed
        puts "miss  $name (listed): $detail"
    } else {
        incr failed
        puts "FAIL  $name: $detail"
    }
}

# run a script, return {exit-code output}
proc run_script {script args} {
    global root
    set status [catch {exec tclsh [file join $root tools $script] {*}$args 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $code]} { set code 1 }
        return [list $code $output]
    }
    return [list 0 $output]
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} { return $value }
    return ""
}

# a tone sin(2 pi f t) and a square drive, low for duty of the period,
# with its low interval centred lag_deg after the tone's positive peak
proc write_case {path frequency lag_deg duty periods {vdd 1.2} {samples 400} {later_lag_deg ""} {change_time 0}} {
    global pi
    set handle [open $path w]
    puts $handle "time tone drv supply"
    set period [expr {1.0 / $frequency}]
    set steps [expr {$periods * $samples}]
    for {set k 0} {$k <= $steps} {incr k} {
        set time [expr {$k * $period / $samples}]
        set tone [expr {0.002 * sin(2 * $pi * $frequency * $time)}]
        # phase of the low interval's centre
        set lag $lag_deg
        if {$later_lag_deg ne "" && $time >= $change_time} { set lag $later_lag_deg }
        set angle [expr {fmod(($time / $period) * 360.0 - 90.0 - $lag + 720000.0, 360.0)}]
        if {$angle > 180.0} { set angle [expr {$angle - 360.0}] }
        set drive [expr {abs($angle) < 180.0 * $duty ? 0.0 : $vdd}]
        puts $handle [format "%.9e %.6e %.4f %.3f" $time $tone $drive $vdd]
    }
    close $handle
}

proc phase_case {name frequency lag duty expected {tolerance 0.5} {periods 12}} {
    global work
    set path [file join $work $name.dat]
    write_case $path $frequency $lag $duty $periods
    lassign [run_script phase.tcl $path] code output
    set value [figure $output phase_error_deg]
    if {$code != 0 || $value eq ""} {
        check $name 0 "exit $code: $output"
        return
    }
    set error [expr {abs($value - $expected)}]
    if {abs($expected) == 180.0} { set error [expr {abs(abs($value) - 180.0)}] }
    check $name [expr {$error <= $tolerance}] "got $value, expected $expected"
}

# phase measurement, known answers
phase_case phase_in_phase 20000 0.0 0.5 0.0
phase_case phase_lag_10 20000 10.0 0.5 10.0
phase_case phase_lead_30 20000 -30.0 0.5 -30.0
phase_case phase_opposite 20000 180.0 0.5 180.0
phase_case phase_lag_100 20000 100.0 0.5 100.0
phase_case phase_10k_lag_45 10000 45.0 0.5 45.0
phase_case phase_30k_lead_60 30000 -60.0 0.5 -60.0
phase_case phase_short_low_lag_20 20000 20.0 0.4 20.0
phase_case phase_long_low_lead_20 20000 -20.0 0.6 -20.0

# a drive that is high, not low, on the positive half reads 180 deg off
set path [file join $work phase_swapped.dat]
write_case $path 20000 180.0 0.5 12
lassign [run_script phase.tcl $path] code output
set value [figure $output phase_error_deg]
check phase_swapped_sense [expr {$code == 0 && $value ne "" && abs(abs($value) - 180.0) < 0.5}] "got '$value'"

# the tone frequency is read from the data
set path [file join $work phase_frequency.dat]
write_case $path 20000 0.0 0.5 12
lassign [run_script phase.tcl $path] code output
set value [figure $output tone_hz]
check phase_tone_frequency [expr {$code == 0 && $value ne "" && abs($value - 20000.0) < 20.0}] "got '$value'"

# two windows of one file, an early and a late phase, in both orders
foreach {name early late} {phase_windows_rising -120.0 5.0 phase_windows_falling 40.0 -15.0} {
    set path [file join $work $name.dat]
    write_case $path 20000 $early 0.5 24 1.2 400 $late 0.0006
    lassign [run_script phase.tcl $path start_deg 0 0.0006 phase_error_deg 0.0006 0.0012] code output
    set first [figure $output start_deg]
    set second [figure $output phase_error_deg]
    check $name [expr {$code == 0 && $first ne "" && $second ne "" && abs($first - $early) < 0.5 && abs($second - $late) < 0.5}] "got '$first' and '$second', expected $early and $late"
}

# inputs that must fail
proc must_fail {name args} {
    # the script and the figures that it must not print follow from the name
    switch -glob $name {
        edges_* { lassign {edges.tcl edges} script figures }
        flow_* { lassign {flow.tcl {setup_slack_ns hold_slack_ns violations}} script figures }
        default { lassign {phase.tcl phase_error_deg} script figures }
    }
    lassign [run_script $script {*}$args] code output
    set printed 0
    foreach figure $figures {
        if {[figure $output $figure] ne ""} { set printed 1 }
    }
    check $name [expr {$code != 0 && !$printed}] "exit $code: $output"
}
must_fail phase_missing_file [file join $work no_such_file.dat]
must_fail phase_no_arguments
must_fail phase_garbled_number [file join $root tests cases phase_garbled.dat]
must_fail phase_missing_column [file join $root tests cases phase_no_drive.dat]
must_fail phase_short_row [file join $root tests cases phase_short_row.dat]
set path [file join $work phase_too_short.dat]
write_case $path 20000 0.0 0.5 5
must_fail phase_too_few_periods $path
set path [file join $work phase_frequency.dat]
must_fail phase_reversed_window $path start_deg 0.0006 0.0
must_fail phase_window_too_short $path start_deg 0.0 0.0002
must_fail phase_window_incomplete $path start_deg 0.0
set path [file join $work phase_empty.dat]
close [open $path w]
must_fail phase_empty_file $path


# edge count, known answers: 14 edges in 7 periods, none on a steady drive
proc edges_case {name periods duty expected} {
    global work
    set path [file join $work $name.dat]
    write_case $path 20000 0.0 $duty $periods
    lassign [run_script edges.tcl $path] code output
    set value [figure $output edges]
    check $name [expr {$code == 0 && $value ne "" && $value == $expected}] "exit $code, got '$value', expected $expected"
}
edges_case edges_seven_periods 7 0.5 14
edges_case edges_short_low 7 0.3 14
edges_case edges_steady 7 0.0 0

must_fail edges_missing_file [file join $work no_such_file.dat]
must_fail edges_no_arguments
must_fail edges_garbled_number [file join $root tests cases phase_garbled.dat]
must_fail edges_missing_column [file join $root tests cases phase_no_drive.dat]

# flow figures from its reports, known answers
set cases [file join $root tests cases]
set drc_empty [file join $work flow_drc_empty.rpt]
close [open $drc_empty w]
set routed [file join $work flow_routed.rpt]
set handle [open $routed w]
puts $handle "unrouted nets = 0"
close $handle

proc flow_case {name slow fast drc route expected} {
    lassign [run_script flow.tcl --reports $slow $fast $drc $route] code output
    set ok [expr {$code == 0}]
    foreach {figure value} $expected {
        set got [figure $output $figure]
        if {![string is double -strict $got] || $got != $value} { set ok 0 }
    }
    check $name $ok "exit $code: $output"
}
flow_case flow_known_answer [file join $cases flow_corner_a.rpt] [file join $cases flow_corner_b.rpt] \
    [file join $cases flow_drc_three.rpt] [file join $cases flow_route_two.rpt] \
    {setup_slack_ns 77.535 hold_slack_ns -0.042 violations 5 setup_slack_slow_ns 77.535
     setup_slack_fast_ns 78.672 hold_slack_slow_ns 0.576 hold_slack_fast_ns -0.042}
flow_case flow_fast_worse [file join $cases flow_corner_a.rpt] [file join $cases flow_corner_c.rpt] $drc_empty $routed \
    {setup_slack_ns -1.25 hold_slack_ns 0.31 violations 0 setup_slack_fast_ns -1.25 hold_slack_fast_ns 0.31}
flow_case flow_slow_worse [file join $cases flow_corner_c.rpt] [file join $cases flow_corner_a.rpt] $drc_empty $routed \
    {setup_slack_ns -1.25 hold_slack_ns 0.31 violations 0 setup_slack_slow_ns -1.25 hold_slack_slow_ns 0.31}

set good [list [file join $cases flow_corner_a.rpt] [file join $cases flow_corner_c.rpt] $drc_empty $routed]
must_fail flow_missing_report --reports [file join $work no_such_file.rpt] {*}[lrange $good 1 end]
must_fail flow_garbled_slack --reports [file join $cases flow_garbled.rpt] {*}[lrange $good 1 end]
must_fail flow_no_hold --reports [lindex $good 0] [file join $cases flow_no_hold.rpt] {*}[lrange $good 2 end]
must_fail flow_empty_report --reports $drc_empty {*}[lrange $good 1 end]
must_fail flow_missing_drc --reports {*}[lrange $good 0 1] [file join $work no_such_file.rpt] $routed
must_fail flow_garbled_drc --reports {*}[lrange $good 0 1] [file join $cases flow_drc_garbled.rpt] $routed
must_fail flow_no_route_count --reports {*}[lrange $good 0 2] [file join $cases flow_corner_a.rpt]
must_fail flow_too_few_reports --reports {*}[lrange $good 0 2]

# alignment logic against a phase plant with a filter delay
set bench [file join $work align_tb.vvp]
if {[catch {exec iverilog -g2012 -o $bench [file join $root rtl align.sv] [file join $root tests align_tb.sv] 2>@1} output]} {
    check align_tb_build 0 $output
} elseif {[catch {exec vvp -n $bench 2>@1} output]} {
    check align_tb_run 0 $output
} else {
    set seen 0
    foreach line [split $output "\n"] {
        if {[regexp {^(pass|FAIL)  ([^:]+)} $line -> verdict name]} {
            incr seen
            check "align $name" [expr {$verdict eq "pass"}] $line
        }
    }
    check align_tb_cases [expr {$seen == 7 && [string match "*7 cases, * failed*" $output]}] "saw $seen cases"
}

# real-number model of the loop, built from its sources
set model [file join $work model.vvp]
set model_sources [concat [list [file join $root model params.sv]] \
    [lsearch -all -inline -not [lsort [glob [file join $root model *.sv]]] *params.sv] \
    [list [file join $root rtl align.sv]]]
set typical [file join $root tests cases model_typical.par]

# the typical case file with lines changed: {name value} replaces, {name} drops,
# {name value +} adds a second line
proc model_params {name edits} {
    global work typical
    set handle [open $typical]
    set lines [split [string trimright [read $handle] "\n"] "\n"]
    close $handle
    foreach edit $edits {
        lassign $edit key value extra
        set index [lsearch -regexp $lines "^$key "]
        if {$extra eq "+"} {
            lappend lines "$key $value"
        } elseif {$value eq ""} {
            set lines [lreplace $lines $index $index]
        } else {
            set lines [lreplace $lines $index $index "$key $value"]
        }
    }
    set path [file join $work $name.par]
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
    return $path
}

proc run_model {args} {
    global model
    set status [catch {exec vvp -n $model {*}$args 2>@1} output]
    return [list [expr {$status ? 1 : 0}] $output]
}

if {[catch {exec iverilog -g2012 -s run -o $model {*}$model_sources 2>@1} output]} {
    check model_build 0 $output
} else {
    set lag_deg 2.36
    set lag_pct [expr {100.0 * (cos($lag_deg * $pi / 180.0) - 1.0)}]

    # rejection, known answers: the in-phase tone read through the lag alone
    lassign [run_model +params=$typical +case=rejection +interferer_v=0] code output
    set plain_mv [figure $output rejection_mv]
    set value [figure $output rejection_error_pct]
    check model_rejection_in_phase [expr {$code == 0 && $value ne "" && abs($value - $lag_pct) < 0.05}] \
        "exit $code, got '$value' %, expected [format %.4f $lag_pct] %"

    lassign [run_model +params=$typical +case=rejection] code output
    set value [figure $output rejection_error_pct]
    check model_rejection_interferer [expr {$code == 0 && $value ne "" && abs($value - $lag_pct) < 0.05}] \
        "exit $code, got '$value' %, expected [format %.4f $lag_pct] %"

    set path [model_params model_no_lag {{mod_lag_deg 0}}]
    lassign [run_model +params=$path +case=rejection +interferer_v=0] code output
    set value [figure $output rejection_error_pct]
    check model_rejection_no_lag [expr {$code == 0 && $value ne "" && abs($value) < 0.2}] "exit $code, got '$value' %"

    set path [model_params model_double_gain {{lpf_gain 4.0}}]
    lassign [run_model +params=$path +case=rejection +interferer_v=0] code output
    set value [figure $output rejection_mv]
    check model_rejection_double_gain \
        [expr {$code == 0 && $value ne "" && $plain_mv ne "" && abs($value / $plain_mv - 2.0) < 0.002}] \
        "exit $code, got '$value' mV against '$plain_mv' mV"

    # lock-on: a linear table locks within half a step (1.75 deg) of the lag
    lassign [run_model +params=$typical +case=lockon] code output
    set locked [figure $output locked]
    set value [figure $output phase_error_deg]
    set output_mv [figure $output output_mv]
    check model_lockon [expr {$code == 0 && $locked eq "1" && $value ne "" && abs($value - $lag_deg) <= 1.75 &&
        $output_mv ne "" && $output_mv > 0}] "exit $code, locked '$locked', phase '$value' deg, output '$output_mv' mV"

    # the tone is set against the reset state's drive: moving both by 90 deg
    # keeps the rejection and the lock, and moves the ripple at each edge;
    # moving both by 180 deg inverts tone and drive, so the edges stay
    proc edges {output} {
        lmap edge {1 2 3 4 5 6 7 8 9 10} { figure $output edge_${edge}_mv }
    }
    set path [model_params model_reference_quarter {{ref_drive_deg 70}}]
    lassign [run_model +params=$path +case=rejection +interferer_v=0] code output
    set value [figure $output rejection_error_pct]
    check model_reference_rejection [expr {$code == 0 && $value ne "" && abs($value - $lag_pct) < 0.05}] \
        "exit $code, got '$value' %, expected [format %.4f $lag_pct] %"

    lassign [run_model +params=$typical +case=lockon] code output
    set plain_edges [edges $output]
    set plain_code [figure $output code]
    lassign [run_model +params=$path +case=lockon] code output
    set quarter_edges [edges $output]
    set moved 0.0
    foreach plain [lrange $plain_edges 4 8] quarter [lrange $quarter_edges 4 8] {
        if {$plain ne "" && $quarter ne ""} { set moved [expr {max($moved, abs($quarter - $plain))}] }
    }
    check model_reference_ripple [expr {$code == 0 && [figure $output code] eq $plain_code && $moved > 1.0}] \
        "exit $code, code '[figure $output code]' against '$plain_code', edges moved by at most $moved mV"

    set path [model_params model_reference_half {{ref_drive_deg 160}}]
    lassign [run_model +params=$path +case=lockon] code output
    set half_edges [edges $output]
    set moved 0.0
    foreach plain $plain_edges half $half_edges {
        if {$plain eq "" || $half eq ""} { set moved 1e9; break }
        set moved [expr {max($moved, abs($half - $plain))}]
    }
    check model_reference_half_turn [expr {$code == 0 && $moved < 0.01}] "exit $code, edges moved by $moved mV"

    # inputs that must fail
    proc model_must_fail {name args} {
        lassign [run_model {*}$args] code output
        check $name [expr {$code != 0 && [figure $output rejection_mv] eq ""}] "exit $code: $output"
    }
    model_must_fail model_missing_file +params=[file join $work no_such_file.par] +case=rejection
    model_must_fail model_no_params +case=rejection
    model_must_fail model_no_case +params=$typical
    model_must_fail model_missing_name +params=[model_params model_missing_name {{lpf_pole_hz}}] +case=rejection
    model_must_fail model_missing_table_row +params=[model_params model_missing_table_row {{{tps_deg 7 1}}}] +case=rejection
    model_must_fail model_repeated_name +params=[model_params model_repeated_name {{mod_gain 103.8 +}}] +case=rejection
    model_must_fail model_repeated_table_row \
        +params=[model_params model_repeated_table_row {{{tps_deg 7 1} 32.25 +}}] +case=rejection
    model_must_fail model_unknown_name +params=[model_params model_unknown_name {{mod_gain_db 40.3 +}}] +case=rejection
    model_must_fail model_garbled_number +params=[model_params model_garbled_number {{mod_gain 103.8x}}] +case=rejection
    model_must_fail model_garbled_plusarg +params=$typical +case=rejection +tone_v=1e-4V
}


# the model bench's deck path on three ac points of an RC low-pass, its
# parameters set as signoff sets them for --at; a point whose operating
# point fails must end the bench with exit 1, whether the deck checks its
# result or only ngspice's error stream shows it
proc deck_case {name parameters} {
    global root work
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    foreach {entry file} {HEADER header.spice NETLIST cells.spice} {
        set path [file join $folder $file]
        set handle [open $path w]
        puts $handle "* empty"
        close $handle
        set ::env(SIGNOFF_$entry) $path
    }
    set ::env(SIGNOFF_DIR) $folder
    dict for {parameter value} $parameters { set ::env(SIGNOFF_$parameter) $value }
    set result [run_script model.tcl --deck [file join $root tests cases model_ac_points.sp]]
    foreach entry [concat {HEADER NETLIST DIR} [dict keys $parameters]] { unset ::env(SIGNOFF_$entry) }
    return $result
}

proc lags_case {name parameters expected} {
    lassign [deck_case $name $parameters] code output
    set ok [expr {$code == 0}]
    foreach {hz value} $expected {
        set got [figure $output lag_$hz]
        if {![string is double -strict $got] || abs($got - $value) > 0.001} { set ok 0 }
    }
    check $name $ok "exit $code: $output"
}
lags_case model_deck_points {} {10k 3.5953 20k 7.1625 30k 10.6747}
lags_case model_deck_parameter {FARADS 2n} {10k 7.1625 20k 14.1078 30k 20.6560}

proc deck_must_fail {name parameters} {
    lassign [deck_case $name $parameters] code output
    check $name [expr {$code == 1 && ![regexp -line {^lag_} $output]}] "exit $code: $output"
}
deck_must_fail model_deck_failed_point {SECOND_LOAD 0}
deck_must_fail model_deck_error_stream {SECOND_LOAD 0 CHECKED 0}
deck_must_fail model_deck_unknown_parameter {NO_SUCH_PARAMETER 1}
deck_must_fail model_deck_garbled_parameter {FARADS {1n; .include x}}

# without the deck's check ngspice alone exits 0 and repeats the first
# point's lag
set deck [file join $work model_deck_error_stream deck.sp]
set status [catch {exec ngspice -b $deck 2>@1} output]
set first [figure $output lag_10k]
set second [figure $output lag_20k]
check model_deck_stale_point [expr {$status == 0 && $first ne "" && $first eq $second}] \
    "ngspice alone: status $status, lags '$first' and '$second'"

# model figures: lag and demodulated gain from three means, known answers
proc model_figures {args} {
    global root
    set status [catch {exec tclsh [file join $root tools model_figures.tcl] {*}$args 2>@1} output]
    return [list $status $output]
}
proc lag_case {name theta lag gain demodulated offset} {
    global pi
    set amplitude 0.002
    set mean_a [expr {$demodulated * $amplitude * cos(($theta - $lag) * $pi / 180.0) + $offset}]
    set mean_b [expr {$demodulated * $amplitude * cos(($theta + 90.0 - $lag) * $pi / 180.0) + $offset}]
    lassign [model_figures lag $theta $mean_a $mean_b $offset $amplitude $gain] status output
    set got_lag [figure $output mod_lag_deg]
    set got_efficiency [figure $output mod_efficiency]
    set got_offset [figure $output mod_offset_v]
    set efficiency [expr {$demodulated * $pi / (2.0 * $gain)}]
    check $name [expr {$status == 0 && $got_lag ne "" && abs($got_lag - $lag) < 0.01
                       && abs($got_efficiency - $efficiency) < 1e-6 && abs($got_offset - $offset) < 1e-12}] \
        "exit $status: $output (expected lag $lag, efficiency $efficiency)"
}
lag_case model_lag_known 10.0 2.5 100.0 63.0 1e-4
lag_case model_lag_negative -100.0 -3.0 100.0 66.0 -2e-4
lag_case model_lag_far_side 170.0 -175.0 50.0 30.0 0.0

# worst difference with its sign, both orders, and a window of edges
proc worst_case {name expected args} {
    lassign [model_figures worst {*}$args] status output
    set value [figure $output difference]
    check $name [expr {$status == 0 && $value ne "" && $value == $expected}] "exit $status, got '$value', expected $expected"
}
worst_case model_worst_negative -3.0 1 3 0 0 0 -- 1 -3 2
worst_case model_worst_positive 3.0 1 3 0 0 0 -- -1 3 -2
worst_case model_worst_window 1.0 1 1 0 0 0 -- 1 -3 2
worst_case model_worst_offset_lists -0.5 2 3 10 20 30 -- 10 19.5 30.25

proc model_must_fail {name args} {
    lassign [model_figures {*}$args] status output
    check $name [expr {$status != 0 && ![regexp -line {^\S+ = } $output]}] "exit $status: $output"
}
model_must_fail model_lag_garbled lag 10 0.1x -0.01 0 0.002 100
model_must_fail model_lag_too_few lag 10 0.1 -0.01 0 0.002
model_must_fail model_lag_no_tone lag 10 0.001 0.001 0.001 0.002 100
model_must_fail model_worst_unequal worst 1 2 0 0 -- 1
model_must_fail model_worst_no_separator worst 1 2 0 0 1 1
model_must_fail model_worst_out_of_range worst 1 4 0 0 0 -- 1 1 1
model_must_fail model_worst_garbled worst 1 2 0 zero -- 1 1
model_must_fail model_unknown_command drift 1 2

# the core's netlist generator: wire resistance, values and the kit's well junction
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
set netlist [interp create]
$netlist eval [list cd $root]
$netlist eval {
    source layout/extract.tcl
    proc fail {message} { error $message }
}
proc near {value expected} { expr {$value ne "" && abs($value - $expected) <= 1e-6 * abs($expected)} }
proc netlist_value {name script expected} {
    global netlist
    set status [catch {$netlist eval $script} value]
    check $name [expr {!$status && [near $value $expected]}] "got '$value', expected $expected"
}
proc netlist_must_fail {name script} {
    global netlist
    set status [catch {$netlist eval $script} value]
    check $name $status "gave '$value'"
}
netlist_value netlist_series_parallel {resistance {a n 10 n b 10 n b 20} a b} 16.666666666666668
netlist_value netlist_groups_swapped {resistance {a n 10 n b 10 n b 20} b a} 16.666666666666668
netlist_value netlist_group_shorted {resistance {a1 n 10 a2 n 10 n b 5} {a1 a2} b} 10.0
netlist_value netlist_bridge {resistance {a c 1 a d 2 c b 2 d b 1 c d 1} a b} 1.4
netlist_value netlist_number_pico {number 1.9p} 1.9e-12
netlist_value netlist_number_milli {number 4.97533m} 4.97533e-3
netlist_value netlist_junction_area {dict get [kit_junction 0.0] area} 70.13e-18
netlist_value netlist_junction_edge {dict get [kit_junction 0.6] edge} 390.2817833355707e-18
netlist_value netlist_junction_corner {dict get [kit_junction 0.6] corner} 4435.404924608504e-18
netlist_must_fail netlist_open {if {[resistance {a n 10 m b 10} a b] eq ""} { error "no path" }}
netlist_must_fail netlist_number_garbled {number 3.4q}
netlist_must_fail netlist_junction_no_kit {
    set kit $env(PDK_ROOT)
    set env(PDK_ROOT) /nonexistent
    set status [catch {kit_junction 0.6} message]
    set env(PDK_ROOT) $kit
    if {$status} { error $message }
}
interp delete $netlist

puts ""
puts "$passed passed, $failed failed"
if {$missed} { puts "$missed listed misses" }
exit [expr {$failed > 0}]
