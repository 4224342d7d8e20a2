#!/usr/bin/env tclsh
# usage: tclsh tools/phase.tcl FILE ?NAME FROM TO ...?
# FILE is ngspice wrdata output (wr_singlescale, wr_vecnames) with the columns
# time, tone, drv and supply. With no window it prints phase_error_deg and
# tone_hz for the whole file, else NAME for each window (seconds).

source [file join [file dirname [info script]] wrdata.tcl]

# centres of the intervals that start at a crossing of starts and end at the next of ends
proc centres {starts ends} {
    set result {}
    foreach start $starts {
        foreach end $ends {
            if {$end > $start} {
                lappend result [expr {($start + $end) / 2.0}]
                break
            }
        }
    }
    return $result
}

proc wrap {degrees} {
    set wrapped [expr {fmod($degrees + 180.0, 360.0)}]
    if {$wrapped < 0} { set wrapped [expr {$wrapped + 360.0}] }
    return [expr {$wrapped - 180.0}]
}

# phase of the drive's low centres against the tone's positive half-wave
# centres, as a circular mean over the last ten tone periods in [from, to]
proc measure {times tone drive supply from to} {
    set periods 10
    set window_times {}
    set window_tone {}
    set window_drive {}
    set window_supply {}
    foreach time $times value $tone level $drive rail $supply {
        if {$time >= $from && $time <= $to} {
            lappend window_times $time
            lappend window_tone $value
            lappend window_drive [expr {$level - $rail / 2.0}]
        }
    }

    set tone_up [crossings $window_times $window_tone 0.0 up]
    set tone_down [crossings $window_times $window_tone 0.0 down]
    set tone_centres [centres $tone_up $tone_down]
    if {[llength $tone_up] < $periods + 1 || [llength $tone_centres] < $periods} {
        fail "fewer than $periods tone periods between $from and $to s"
    }
    set period [expr {([lindex $tone_up end] - [lindex $tone_up end-$periods]) / double($periods)}]
    if {$period <= 0} { fail "no tone period" }

    # drive low intervals, threshold at mid-supply
    set drive_down [crossings $window_times $window_drive 0.0 down]
    set drive_up [crossings $window_times $window_drive 0.0 up]
    set drive_centres [centres $drive_down $drive_up]
    if {[llength $drive_centres] < $periods} { fail "fewer than $periods drive periods between $from and $to s" }

    set sum_cos 0.0
    set sum_sin 0.0
    set pi [expr {acos(-1.0)}]
    foreach centre [lrange $tone_centres end-[expr {$periods - 1}] end] {
        set nearest {}
        foreach candidate $drive_centres {
            if {$nearest eq "" || abs($candidate - $centre) < abs($nearest - $centre)} {
                set nearest $candidate
            }
        }
        set error [wrap [expr {($nearest - $centre) / $period * 360.0}]]
        set sum_cos [expr {$sum_cos + cos($error * $pi / 180.0)}]
        set sum_sin [expr {$sum_sin + sin($error * $pi / 180.0)}]
    }
    return [list [expr {atan2($sum_sin, $sum_cos) * 180.0 / $pi}] $period]
}

if {$argc < 1 || ($argc - 1) % 3 != 0} { fail "usage: phase.tcl FILE ?NAME FROM TO ...?" }
lassign [read_columns [lindex $argv 0] {time tone drv supply}] times tone drive supply

if {$argc == 1} {
    lassign [measure $times $tone $drive $supply -inf inf] phase period
    puts [format "phase_error_deg = %.3f" $phase]
    puts [format "tone_hz = %.1f" [expr {1.0 / $period}]]
} else {
    foreach {name from to} [lrange $argv 1 end] {
        if {![string is double -strict $from] || ![string is double -strict $to] || $to <= $from} {
            fail "bad window $from to $to"
        }
        lassign [measure $times $tone $drive $supply $from $to] phase period
        puts [format "%s = %.3f" $name $phase]
    }
}
