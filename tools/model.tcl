#!/usr/bin/env tclsh
# Characterises the blocks at the corner that signoff names, writes the model's
# parameters and runs the real-number model on the lock-on and rejection cases.
# usage: tclsh tools/model.tcl [--lockon | --sweep STEP | --interferers | --deck FILE]
# --lockon runs the whole circuit's lock-on deck at every corner and sample,
# and at the nominal sample also the model, with the filter output at each
# clock edge from both side by side. --sweep runs the model's lock-on from
# every STEP deg of start phase, --interferers the rejection case over
# interferer frequency and amplitude, --deck one deck and its figures.

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
    return $::env($name)
}

# "name = number" lines of a run's output, as a dict; each name once
proc figures {text} {
    set result {}
    foreach line [split $text "\n"] {
        if {[regexp {^([a-z][a-z0-9_]*) = (\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} { fail "garbled figure: $line" }
            if {[dict exists $result $name]} { fail "figure $name printed twice" }
            dict set result $name $value
        }
    }
    return $result
}

proc require {values names where} {
    foreach name $names {
        if {![dict exists $values $name]} { fail "$where printed no $name" }
    }
}

# lines of a deck file, with the project's benches/ includes read in, so
# that their parameters can be set like the deck's own
proc deck_lines {path} {
    global root
    if {![file readable $path]} { fail "no deck $path" }
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle
    set result {}
    foreach line $lines {
        if {[regexp {^\.include (benches/\S+)$} $line -> include]} {
            lappend result "* $line" {*}[deck_lines [file join $root $include]]
        } else {
            lappend result $line
        }
    }
    return $result
}

# environment entries that signoff sets for every run; any other
# SIGNOFF_NAME is a parameter from --at
set run_entries {CORNER PROCESS VDD TEMP SEED DIR HEADER NETLIST RES CAP HBT FREQ}

proc deck_parameters {} {
    set result {}
    foreach entry [lsort [array names ::env SIGNOFF_*]] {
        set name [string range $entry 8 end]
        if {$name in $::run_entries} continue
        if {![regexp {^[-+.0-9a-zA-Z_]+$} $::env($entry)]} { fail "parameter $name = '$::env($entry)'" }
        dict set result [string tolower $name] $::env($entry)
    }
    return $result
}

# ngspice goes on after a failed analysis and exits 0, and writes its errors
# on stderr, so both streams are searched
proc stream_errors {name paths} {
    foreach path $paths {
        set handle [open $path]
        set text [read $handle]
        close $handle
        if {[regexp -line -nocase {^\s*error\M.*$} $text line] ||
            [regexp -line {^.*simulation\(s\) aborted.*$} $text line]} {
            fail "$name: [string trim $line] (in [file tail $path])"
        }
    }
}

# a deck with the corner's header and cells; parameters names the deck's
# .param lines to set (each must be there)
proc run_deck {name template {parameters {}}} {
    global root dir frequency band
    set lines [deck_lines $template]

    set deck [list [lindex $lines 0] ".include $::header" ".include $::netlist"]
    if {$name eq "lockon"} {
        lappend deck ".include $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    }
    # ngspice lowers the case of the deck, so d_cosim reads the logic
    # through a link in the run folder, named in lower case
    set logic [file join $root build align.vvp]
    file delete [file join $dir cosim_align.vvp]
    file link -symbolic [file join $dir cosim_align.vvp] $logic
    set unset [dict keys $parameters]
    foreach line [lrange $lines 1 end] {
        set line [string map [list {$ROOT/build/align.vvp} cosim_align.vvp] $line]
        if {[regexp {^\.include ((spice|benches)/\S+)$} $line -> path -]} {
            set line ".include [file join $root $path]"
        } elseif {[regexp {^\.param freq=} $line]} {
            set line ".param freq=$frequency band=$band"
        } elseif {[string match {.param *} $line]} {
            dict for {parameter value} $parameters {
                if {[regsub "(\\s)$parameter=\\S+" $line "\\1$parameter=$value" line]} {
                    set unset [lsearch -all -inline -not -exact $unset $parameter]
                }
            }
        }
        if {[string match {*$ROOT*} $line]} { fail "$name names a file under \$ROOT other than build/align.vvp" }
        lappend deck $line
    }
    if {[llength $unset]} { fail "$name has no .param line for [join $unset {, }]" }
    set path [file join $dir $name.sp]
    set handle [open $path w]
    puts $handle [join $deck "\n"]
    close $handle

    set log [file join $dir $name.log]
    set errors [file join $dir $name.err]
    # messages on stderr can land inside a line of stdout, so they go apart
    if {[catch {exec ngspice -b $path > $log 2> $errors} message]} {
        set handle [open $log]
        set last [lindex [lsearch -all -inline -not [split [read $handle] "\n"] {}] end]
        close $handle
        fail "ngspice stopped on $name: $message; its last line: $last"
    }
    stream_errors $name [list $log $errors]
    set handle [open $log]
    set text [read $handle]
    close $handle
    return [figures $text]
}

# the phase script on one window of a data file the demod deck wrote
proc phase {file {from ""} {to ""}} {
    global root dir
    set script [file join $root tools phase.tcl]
    set window [expr {$from eq "" ? {} : [list phase $from $to]}]
    if {[catch {exec tclsh $script [file join $dir $file] {*}$window 2>@1} output]} {
        fail "phase of $file: $output"
    }
    set values [figures $output]
    set name [expr {$from eq "" ? "phase_error_deg" : "phase"}]
    require $values $name "phase of $file"
    return [dict get $values $name]
}

proc script {args} {
    global root
    if {[catch {exec tclsh [file join $root tools model_figures.tcl] {*}$args 2>@1} output]} {
        fail "model_figures $args: $output"
    }
    return [figures $output]
}

# the real-number model on one case; its figures
proc run_model {parameters case args} {
    global root dir
    set model [file join $root build model.vvp]
    if {![file readable $model]} { fail "no $model (make model)" }
    if {[catch {exec vvp -n $model +params=$parameters +case=$case {*}$args 2>@1} output]} {
        fail "model, case $case: $output"
    }
    set handle [open [file join $dir model_$case.log] w]
    puts $handle $output
    close $handle
    return [figures $output]
}

# the blocks at this corner into the model's parameter file; prints the
# parameters and returns the file
proc characterise {} {
    global root dir frequency

    # modulator and filter, switches held
    set core [run_deck core [file join $root benches model core.sp]]
    require $core {mod_gain mod_swing_v lpf_gain lpf_pole_hz lpf_offset_v} core

    # lag and demodulated gain: tone at 0 and 90 deg against the limiter's drive,
    # then none; the drive against each splitter output gives the limiter's delay
    set demod [run_deck demod [file join $root benches model demod.sp]]
    require $demod {mean_a_v mean_b_v mean_c_v tone_v start_a_s stop_a_s start_d_s stop_d_s} demod
    dict with demod {
        set theta [phase demod_tone.dat $start_a_s $stop_a_s]
        set limiter_i [phase demod_i.dat $start_a_s $stop_a_s]
        set limiter_q [phase demod_q.dat $start_d_s $stop_d_s]
        set modulator [script lag $theta $mean_a_v $mean_b_v $mean_c_v [expr {2.0 * $tone_v}] \
                           [dict get $core mod_gain]]
    }
    require $modulator {mod_lag_deg mod_efficiency mod_offset_v} "the modulator's figures"

    # shifter and splitter
    set reference [run_deck reference [file join $root benches model reference.sp]]
    require $reference {split_lead_deg drive_from_s drive_to_s} reference
    set table {}
    set handle [open [file join $dir reference.log]]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^tps: (\d+) (\d) (\S+)$} $line -> code half value]} {
            if {![string is double -strict $value]} { fail "garbled shifter phase: $line" }
            if {[dict exists $table "$code $half"]} { fail "shifter phase of code $code, half $half printed twice" }
            dict set table "$code $half" $value
        }
    }
    close $handle
    if {[dict size $table] != 64} { fail "shifter table has [dict size $table] of 64 entries" }
    set reference_drive [phase reference_drive.dat [dict get $reference drive_from_s] [dict get $reference drive_to_s]]

    set comparator [run_deck comparator [file join $root benches model comparator.sp]]
    require $comparator {cmp_hysteresis_v cmp_offset_v cmp_pole_hz} comparator

    # parameters of this corner
    set parameters [file join $dir model.par]
    set handle [open $parameters w]
    puts $handle "freq_hz $frequency"
    foreach name {mod_gain mod_swing_v lpf_gain lpf_pole_hz lpf_offset_v} {
        puts $handle "$name [dict get $core $name]"
    }
    dict for {name value} $modulator { puts $handle "$name $value" }
    foreach name {cmp_hysteresis_v cmp_offset_v cmp_pole_hz} {
        puts $handle "$name [dict get $comparator $name]"
    }
    puts $handle "split_lead_deg [dict get $reference split_lead_deg]"
    puts $handle "limiter_i_deg $limiter_i"
    puts $handle "limiter_q_deg $limiter_q"
    puts $handle "ref_drive_deg $reference_drive"
    dict for {key value} $table {
        puts $handle "tps_deg $key $value"
    }
    close $handle

    set handle [open $parameters]
    foreach line [split [string trim [read $handle]] "\n"] {
        if {[llength $line] == 2} { puts "[lindex $line 0] = [lindex $line 1]" }
    }
    close $handle
    puts "drive_lag_deg = $theta"
    return $parameters
}

# the whole circuit's lock-on deck on transistors with the --at parameters;
# prints its figures and returns them with the filter output at each edge
proc lockon_transistors {} {
    global root dir
    set figures [run_deck lockon [file join $root benches lockon.sp] [deck_parameters]]
    require $figures {lock_ms output_mv early_mv tone_mv power_uw code} "the lock-on deck"

    # the reset state's phase before the tone, and the locked phase
    set script [file join $root tools phase.tcl]
    if {[catch {exec tclsh $script [file join $dir phase.dat] \
                    phase_error_deg 0.026 0.0315 start_deg 0.003 0.00445 2>@1} output]} {
        fail "phase of the lock-on: $output"
    }
    set phases [figures $output]
    require $phases {phase_error_deg start_deg} "phase of the lock-on"
    set figures [dict merge $figures $phases]
    dict for {name value} $figures { puts "$name = $value" }

    set edges {}
    set handle [open [file join $dir lockon.log]]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^edge: (\d+) (\S+)$} $line -> edge value]} {
            if {![string is double -strict $value]} { fail "garbled edge: $line" }
            if {[dict exists $edges $edge]} { fail "edge $edge printed twice" }
            dict set edges $edge $value
        }
    }
    close $handle
    if {[dict size $edges] != 10} { fail "the lock-on deck gave [dict size $edges] of 10 edges" }
    return [list $figures $edges]
}

set mode plain
set sweep_step 0
set deck_file ""
switch -- [lindex $argv 0] {
    "" {}
    --lockon { set mode lockon }
    --interferers { set mode interferers }
    --sweep {
        set mode sweep
        set sweep_step [lindex $argv 1]
        if {![string is double -strict $sweep_step] || $sweep_step <= 0} { fail "sweep step '$sweep_step'" }
    }
    --deck {
        set mode deck
        set deck_file [file normalize [lindex $argv 1]]
    }
    default { fail "unknown arguments: $argv" }
}
if {($mode in {sweep deck} && [llength $argv] != 2) || ($mode ni {sweep deck} && [llength $argv] > 1)} {
    fail "unknown arguments: $argv"
}
if {[info exists env(PDK_ROOT)] == 0} { set env(PDK_ROOT) /opt/pdk }
set header [need_env SIGNOFF_HEADER]
set netlist [need_env SIGNOFF_NETLIST]
set dir [need_env SIGNOFF_DIR]
set frequency 20000
set band 2
if {[info exists env(SIGNOFF_FREQ)]} { set frequency $env(SIGNOFF_FREQ) }
if {![string is double -strict $frequency] || $frequency < 10e3 || $frequency > 30e3} {
    fail "frequency $frequency outside 10 to 30 kHz"
}
# each band serves from its own frequency up to the next band's
set band [expr {min(3, int(floor($frequency / 10e3)))}]
set start 238
if {[info exists env(SIGNOFF_START_PHASE)]} { set start $env(SIGNOFF_START_PHASE) }
if {![string is double -strict $start]} { fail "start phase '$start'" }
cd $dir

if {$mode eq "deck"} {
    dict for {name value} [run_deck deck $deck_file [deck_parameters]] { puts "$name = $value" }
    exit 0
}

if {$mode eq "lockon"} {
    lassign [lockon_transistors] transistor transistor_edges

    # the model only at the nominal sample, and only where the deck's
    # parameters are the ones that the model takes too
    if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} { exit 0 }
    set other [lsearch -all -inline -not -regexp [dict keys [deck_parameters]] {^start_phase$}]
    if {[llength $other]} {
        puts "the model takes no [join $other {, }], so it is not compared here"
        exit 0
    }
    set parameters [characterise]
    set lockon_model [run_model $parameters lockon +start_deg=$start]
    require $lockon_model {phase_error_deg code output_mv locked} "model, lock-on"
    dict for {name value} $lockon_model { puts "model_$name = $value" }

    # the trials of the search (edges 5 to 9) decide the code; the quadrant
    # tests at edges 2 and 3 read outputs of 80 mV or more. The figures keep
    # the sign of the largest difference.
    set transistor_list {}
    set model_list {}
    puts "edge  transistor_mv  model_mv  difference_mv"
    for {set edge 1} {$edge <= 10} {incr edge} {
        set model [dict get $lockon_model edge_${edge}_mv]
        set value [dict get $transistor_edges $edge]
        lappend model_list $model
        lappend transistor_list $value
        puts [format "%4d  %13.3f  %8.3f  %13.3f" $edge $value $model [expr {$model - $value}]]
    }
    set trials [script worst 5 9 {*}$transistor_list -- {*}$model_list]
    set every [script worst 1 10 {*}$transistor_list -- {*}$model_list]
    require $trials difference "the edge comparison"
    require $every difference "the edge comparison"
    puts "edge_difference_mv = [dict get $trials difference]"
    puts "edge_difference_all_mv = [dict get $every difference]"
    exit 0
}

set parameters [characterise]

# lock-on from the specification's start, and the rejection case
set lockon_model [run_model $parameters lockon +start_deg=$start]
require $lockon_model {phase_error_deg code output_mv locked} "model, lock-on"
set rejection [run_model $parameters rejection]
require $rejection {rejection_mv expected_mv rejection_error_pct} "model, rejection"
dict for {name value} $lockon_model { puts "$name = $value" }
dict for {name value} $rejection { puts "$name = $value" }

# model runs side by side, each {case arguments}; their figures in that order
proc run_batch {parameters runs} {
    global root
    set model [file join $root build model.vvp]
    set jobs 4
    if {[info exists ::env(MODEL_JOBS)]} { set jobs $::env(MODEL_JOBS) }
    set results {}
    for {set first 0} {$first < [llength $runs]} {incr first $jobs} {
        set pipes {}
        foreach run [lrange $runs $first [expr {$first + $jobs - 1}]] {
            lassign $run case arguments
            lappend pipes [open "|vvp -n $model +params=$parameters +case=$case $arguments 2>@1" r]
        }
        foreach pipe $pipes run [lrange $runs $first [expr {$first + $jobs - 1}]] {
            set output [read $pipe]
            if {[catch {close $pipe} message]} { fail "model, [lindex $run 0] [lindex $run 1]: $message" }
            lappend results [figures $output]
        }
    }
    return $results
}

if {$mode eq "sweep"} {
    set runs {}
    set starts {}
    for {set start 0.0} {$start < 360.0} {set start [expr {$start + $sweep_step}]} {
        lappend starts $start
        lappend runs [list lockon +start_deg=$start]
    }
    set worst 0.0
    set worst_start 0
    set unlocked 0
    puts "sweep: start_deg code sel pol phase_error_deg"
    foreach start $starts result [run_batch $parameters $runs] {
        require $result {phase_error_deg code sel pol locked} "model, lock-on from $start deg"
        dict with result {
            puts "sweep: $start $code $sel $pol $phase_error_deg"
            if {!$locked} { incr unlocked }
            if {abs($phase_error_deg) > abs($worst)} {
                set worst $phase_error_deg
                set worst_start $start
            }
        }
    }
    puts "sweep_runs = [llength $starts]"
    puts "sweep_unlocked = $unlocked"
    puts "sweep_worst_deg = $worst"
    puts "sweep_worst_start_deg = $worst_start"
    exit 0
}

if {$mode eq "interferers"} {
    set runs {}
    set cases {}
    foreach amplitude {0.5e-3 1e-3 2e-3 5e-3 10e-3} {
        foreach hz {1000 5000 10000 14000 18000 19000 19500 20500 21000 22000 26000 30000 40000 60000 100000} {
            lappend cases [list $hz $amplitude]
            lappend runs [list rejection "+interferer_hz=$hz +interferer_v=$amplitude"]
        }
    }
    set worst 0.0
    puts "interferer: hz volts rejection_mv rejection_error_pct"
    foreach case $cases result [run_batch $parameters $runs] {
        require $result {rejection_mv rejection_error_pct} "model, interferer $case"
        dict with result {
            puts "interferer: [lindex $case 0] [lindex $case 1] $rejection_mv $rejection_error_pct"
            if {abs($rejection_error_pct) > abs($worst)} { set worst $rejection_error_pct }
        }
    }
    puts "interferer_runs = [llength $cases]"
    puts "interferer_worst_pct = $worst"
    exit 0
}

exit 0
