#!/usr/bin/env tclsh
# usage: tclsh tools/model_figures.tcl lag THETA MEAN_A MEAN_B MEAN_C AMPLITUDE GAIN
#        tclsh tools/model_figures.tcl worst FROM TO TRANSISTOR_MV... -- MODEL_MV...
# lag: the modulator's lag, demodulated gain against 2 A / pi, and offset from
# the demodulated means with the tone at THETA (drive behind tone, deg), at
# THETA + 90 deg and off. worst: the difference model less transistors of
# largest magnitude, with its sign, over the edges FROM to TO (from 1).

proc fail {message} {
    puts stderr "model_figures: $message"
    exit 1
}

proc number {text} {
    if {![string is double -strict $text]} { fail "not a number: '$text'" }
    return $text
}

proc wrap {degrees} {
    set wrapped [expr {fmod($degrees + 180.0, 360.0)}]
    if {$wrapped < 0} { set wrapped [expr {$wrapped + 360.0}] }
    return [expr {$wrapped - 180.0}]
}

set pi [expr {acos(-1.0)}]
switch -- [lindex $argv 0] {
    lag {
        if {[llength $argv] != 7} { fail "lag needs six numbers" }
        lassign [lmap value [lrange $argv 1 end] { number $value }] theta mean_a mean_b mean_c amplitude gain
        if {$amplitude <= 0 || $gain <= 0} { fail "amplitude and gain must be positive" }

        # mean = K a cos(theta - lag) + offset, the second window 90 deg later
        set in_phase [expr {$mean_a - $mean_c}]
        set quadrature [expr {$mean_c - $mean_b}]
        if {$in_phase == 0 && $quadrature == 0} { fail "no demodulated tone" }
        set lag [wrap [expr {$theta - 180.0 / $pi * atan2($quadrature, $in_phase)}]]
        set demodulated [expr {hypot($in_phase, $quadrature) / $amplitude}]
        puts "mod_lag_deg = $lag"
        puts "mod_efficiency = [expr {$demodulated * $pi / (2.0 * $gain)}]"
        puts "mod_offset_v = $mean_c"
    }
    worst {
        set split [lsearch -exact $argv --]
        if {$split < 0} { fail "worst needs -- between the two lists" }
        lassign [lmap value [lrange $argv 1 2] { number $value }] from to
        set transistor [lmap value [lrange $argv 3 [expr {$split - 1}]] { number $value }]
        set model [lmap value [lrange $argv [expr {$split + 1}] end] { number $value }]
        if {[llength $transistor] != [llength $model]} { fail "the lists differ in length" }
        if {$from < 1 || $to > [llength $model] || $from > $to} { fail "edges $from to $to out of range" }
        set worst 0.0
        for {set edge $from} {$edge <= $to} {incr edge} {
            set difference [expr {[lindex $model $edge-1] - [lindex $transistor $edge-1]}]
            if {abs($difference) > abs($worst)} { set worst $difference }
        }
        puts "difference = $worst"
    }
    default { fail "unknown command '[lindex $argv 0]'" }
}
