#!/usr/bin/env tclsh
# usage: tclsh tools/plots.tcl ?FOLDER ...?
# FOLDER is a run folder or an out folder of signoff sim, by default every
# build/signoff/plots* folder. Draws doc/ampmod_gain.png, doc/shifter_phase.png
# and doc/lockon.png with ImageMagick.

source [file join [file dirname [info script]] wrdata.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set font /usr/share/fonts/truetype/dejavu/DejaVuSans.ttf
set corners {tt slow fast}
set corner_label {tt "typical (tt, 1.2 V, 27 C)" slow "slow (ss, 1.08 V, 0 C)" fast "fast (ff, 1.32 V, 85 C)"}
set corner_colour {tt #1f4e9c slow #c0392b fast #2e8b3e}

# run folders

proc find_runs {arguments} {
    if {[llength $arguments] == 0} {
        set arguments [lsort [glob -nocomplain -type d [file join $::root build signoff plots*]]]
        if {[llength $arguments] == 0} { fail "no folder given and none under build/signoff/plots*" }
    }
    set runs [dict create]
    foreach folder $arguments {
        if {![file isdirectory $folder]} { fail "$folder is not a folder" }
        # a deck's run folder holds run.log, a command's command.log
        if {[file exists [file join $folder run.log]] || [file exists [file join $folder command.log]]} {
            set candidates [list $folder]
        } else {
            set candidates [glob -nocomplain -type d [file join $folder spec * *]]
        }
        foreach run $candidates {
            if {![file exists [file join $run run.log]] && ![file exists [file join $run command.log]]} continue
            set key [list [file tail [file dirname $run]] [file tail $run]]
            set run [file normalize $run]
            if {[dict exists $runs $key] && [dict get $runs $key] ne $run} {
                fail "two runs of [join $key { at }]: [dict get $runs $key] and $run; name one"
            }
            dict set runs $key $run
        }
    }
    return $runs
}

proc run_file {runs bench corner name} {
    if {![dict exists $runs [list $bench $corner]]} { fail "no run of $bench at $corner" }
    set path [file join [dict get $runs [list $bench $corner]] $name]
    if {![file exists $path]} { fail "$path is missing" }
    if {[file size $path] == 0} { fail "$path is empty" }
    return $path
}

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc finite {path values} {
    foreach value $values {
        if {[string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            fail "$path holds '$value'"
        }
    }
}

# numbers with the SPICE scale suffixes
proc spice_number {text} {
    if {![regexp -nocase {^([-+0-9.e]+?)(meg|[fpnumk])?$} $text -> mantissa suffix]
        || ![string is double -strict $mantissa]} {
        fail "'$text' is not a SPICE number"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $suffix]]
    return [expr {$mantissa * $scale}]
}

proc deck_parameter {path name} {
    set values [regexp -all -inline -line -nocase "^\\.param\\s+$name\\s*=\\s*(\\S+)" [read_text $path]]
    if {[llength $values] == 0} { fail "$path sets no $name" }
    return [spice_number [lindex $values end]]
}

proc log_figure {path name} {
    if {![regexp -line "^$name = (\\S+)\\s*$" [read_text $path] -> value]
        || ![string is double -strict $value]} {
        fail "$path prints no $name"
    }
    return $value
}

# axes

proc nice_step {span count} {
    set raw [expr {$span / double($count)}]
    set power [expr {10.0 ** floor(log10($raw))}]
    foreach factor {1 2 2.5 5 10} {
        if {$factor * $power >= $raw} { return [expr {$factor * $power}] }
    }
}

proc nice_range {low high count} {
    if {$high <= $low} { set high [expr {$low + 1.0}] }
    set step [nice_step [expr {$high - $low}] $count]
    return [list [expr {floor($low / $step) * $step}] [expr {ceil($high / $step) * $step}] $step]
}

proc tick_text {value step} {
    set decimals [expr {max(0, int(-floor(log10($step) + 1e-9)))}]
    if {abs($step * 10 ** $decimals - round($step * 10 ** $decimals)) > 1e-6} { incr decimals }
    if {abs($value) < $step * 1e-6} { set value 0.0 }
    return [format "%.${decimals}f" $value]
}

proc engineering {value} {
    foreach {scale suffix} {1e6 M 1e3 k 1 ""} {
        if {$value >= $scale} { return "[format %g [expr {$value / $scale}]]$suffix" }
    }
    return [format %g $value]
}

# a panel is a dict of its pixel box and its ranges
proc panel {left top right bottom xmin xmax ymin ymax {xlog 0}} {
    return [dict create left $left top $top right $right bottom $bottom \
        xmin $xmin xmax $xmax ymin $ymin ymax $ymax xlog $xlog]
}

proc px {panel x} {
    dict with panel {
        if {$xlog} {
            set fraction [expr {(log10($x) - log10($xmin)) / (log10($xmax) - log10($xmin))}]
        } else {
            set fraction [expr {($x - $xmin) / double($xmax - $xmin)}]
        }
        return [format %.1f [expr {$left + $fraction * ($right - $left)}]]
    }
}

proc py {panel y} {
    dict with panel {
        return [format %.1f [expr {$bottom - ($y - $ymin) / double($ymax - $ymin) * ($bottom - $top)}]]
    }
}

proc draw {args} {
    append ::mvg [join $args "\n"] "\n"
}

proc text_at {x y anchor size string} {
    draw "stroke none" "fill #000000" "font-size $size" "text-anchor $anchor" "text $x,$y '$string'"
}

proc vertical_text {x y size string} {
    draw "push graphic-context" "translate $x,$y" "rotate -90"
    text_at 0 0 middle $size $string
    draw "pop graphic-context"
}

# grid lines on whole pixels, so each is one pixel wide
proc grid_x {panel x {label {}}} {
    set column [expr {round([px $panel $x])}]
    dict with panel {
        draw "stroke #d9d9d9" "stroke-width 1" "line $column,$top $column,$bottom"
        draw "stroke #000000" "line $column,$bottom $column,[expr {$bottom + 5}]"
    }
    if {$label ne ""} { text_at $column [expr {[dict get $panel bottom] + 18}] middle 11 $label }
}

proc grid_y {panel y label} {
    set row [expr {round([py $panel $y])}]
    dict with panel {
        draw "stroke #d9d9d9" "stroke-width 1" "line $left,$row $right,$row"
        draw "stroke #000000" "line [expr {$left - 5}],$row $left,$row"
    }
    text_at [expr {[dict get $panel left] - 8}] [expr {$row + 4}] end 11 $label
}

proc linear_x_axis {panel step {labels 1}} {
    dict with panel {
        for {set k [expr {int(round($xmin / $step))}]} {$k * $step <= $xmax + $step / 1e6} {incr k} {
            grid_x $panel [expr {$k * $step}] [expr {$labels ? [tick_text [expr {$k * $step}] $step] : ""}]
        }
    }
}

proc log_x_axis {panel} {
    dict with panel {
        for {set decade [expr {floor(log10($xmin))}]} {10 ** $decade <= $xmax * 1.0001} {set decade [expr {$decade + 1}]} {
            set base [expr {10.0 ** $decade}]
            if {$base >= $xmin * 0.9999} { grid_x $panel $base [engineering $base] }
            for {set factor 2} {$factor <= 9} {incr factor} {
                set x [expr {$factor * $base}]
                if {$x < $xmin || $x > $xmax} continue
                set column [expr {round([px $panel $x])}]
                draw "stroke #000000" "stroke-width 1" "line $column,$bottom $column,[expr {$bottom + 3}]"
            }
        }
    }
}

proc linear_y_axis {panel step} {
    dict with panel {
        for {set k [expr {int(round($ymin / $step))}]} {$k * $step <= $ymax + $step / 1e6} {incr k} {
            grid_y $panel [expr {$k * $step}] [tick_text [expr {$k * $step}] $step]
        }
    }
}

proc frame {panel} {
    dict with panel {
        draw "fill none" "stroke #000000" "stroke-width 1" "rectangle $left,$top $right,$bottom"
    }
}

proc curve {panel xs ys colour {width 1.5}} {
    set points {}
    foreach x $xs y $ys { lappend points "[px $panel $x],[py $panel $y]" }
    draw "fill none" "stroke $colour" "stroke-width $width" "stroke-linejoin round" "polyline [join $points { }]"
}

proc markers {panel xs ys colour {hollow 0}} {
    set fill [expr {$hollow ? "#ffffff" : $colour}]
    foreach x $xs y $ys {
        set column [px $panel $x]
        set row [py $panel $y]
        draw "fill $fill" "stroke $colour" "stroke-width 1" "circle $column,$row [expr {$column + 2.5}],$row"
    }
}

# legend entries are {label colour style}, style line, dot or ring
proc legend {x y entries} {
    set height [expr {16 * [llength $entries] + 8}]
    set width 0
    foreach entry $entries { set width [expr {max($width, 7 * [string length [lindex $entry 0]])}] }
    draw "fill #ffffff" "stroke #9a9a9a" "stroke-width 1" "rectangle $x,$y [expr {$x + $width + 42}],[expr {$y + $height}]"
    set row [expr {$y + 14}]
    foreach entry $entries {
        lassign $entry label colour style
        set middle [expr {$row - 4}]
        if {$style eq "line"} {
            draw "fill none" "stroke $colour" "stroke-width 2" "line [expr {$x + 8}],$middle [expr {$x + 30}],$middle"
        } else {
            set fill [expr {$style eq "ring" ? "#ffffff" : $colour}]
            draw "fill $fill" "stroke $colour" "stroke-width 1" "circle [expr {$x + 19}],$middle [expr {$x + 21.5}],$middle"
        }
        text_at [expr {$x + 36}] $row start 11 $label
        set row [expr {$row + 16}]
    }
}

proc render {path width height} {
    set drawing [file rootname $path].mvg
    set handle [open $drawing w]
    puts $handle "viewbox 0 0 $width $height"
    puts $handle "fill #ffffff"
    puts $handle "rectangle 0,0 $width,$height"
    puts -nonewline $handle $::mvg
    close $handle

    # the policy here forbids -draw @file, the MVG reader is allowed
    if {[catch {exec convert -size ${width}x$height -font $::font mvg:$drawing -strip PNG8:$path} message]} {
        file delete -force $drawing $path
        fail "convert failed on $drawing: $message"
    }
    file delete $drawing
    puts "[file tail $path]: [file size $path] bytes"
}

# interpolation on a log or linear abscissa
proc value_at {xs ys x {log 0}} {
    for {set k 1} {$k < [llength $xs]} {incr k} {
        set x0 [lindex $xs $k-1]
        set x1 [lindex $xs $k]
        if {$x >= $x0 && $x <= $x1} {
            set fraction [expr {$log ? log($x / $x0) / log($x1 / $x0) : ($x - $x0) / ($x1 - $x0)}]
            return [expr {[lindex $ys $k-1] + $fraction * ([lindex $ys $k] - [lindex $ys $k-1])}]
        }
    }
    fail "$x lies outside the data"
}

proc first_crossing {xs ys level} {
    for {set k 1} {$k < [llength $xs]} {incr k} {
        set a [lindex $ys $k-1]
        set b [lindex $ys $k]
        if {$a >= $level && $b < $level} {
            set x0 [lindex $xs $k-1]
            set x1 [lindex $xs $k]
            return [expr {$x0 * ($x1 / $x0) ** (($a - $level) / ($a - $b))}]
        }
    }
    return {}
}

# amplifier-modulator gain

proc gain_plot {runs path} {
    set ::mvg {}
    set low inf
    set high -inf
    foreach corner $::corners {
        set data [run_file $runs ampmod_ac $corner ampmod_gain.dat]
        lassign [read_columns $data {frequency gain}] frequency gain
        finite $data [concat $frequency $gain]
        if {[llength $frequency] < 50 || abs([lindex $frequency 0] / 1e3 - 1) > 1e-3
            || abs([lindex $frequency end] / 1e7 - 1) > 1e-3} {
            fail "$data does not run from 1 kHz to 10 MHz"
        }
        set curves($corner) [list $frequency $gain]
        foreach value $gain {
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
        set at_20k [value_at $frequency $gain 20e3 1]
        set corner_3db [first_crossing $frequency $gain [expr {[value_at $frequency $gain 10e3 1] - 3}]]
        puts [format "ampmod gain %s: %.2f dB at 20 kHz, -3 dB at %s" $corner $at_20k \
            [expr {$corner_3db eq "" ? "none" : [format "%.0f kHz" [expr {$corner_3db / 1e3}]]}]]
    }

    lassign [nice_range $low $high 10] ymin ymax step
    set plot [panel 70 40 620 340 1e3 1e7 $ymin $ymax 1]

    # tone band
    set x10 [px $plot 10e3]
    set x30 [px $plot 30e3]
    draw "stroke none" "fill #eeeeee" "rectangle $x10,40 $x30,340"
    log_x_axis $plot
    linear_y_axis $plot $step
    text_at [expr {($x10 + $x30) / 2}] 54 middle 10 "tone band"
    foreach corner $::corners {
        lassign $curves($corner) frequency gain
        curve $plot $frequency $gain [dict get $::corner_colour $corner]
    }
    frame $plot

    text_at 70 24 start 13 "Amplifier-modulator gain, switches held, outp - outn from the 10 kOhm sources"
    text_at 345 378 middle 12 "Frequency (Hz)"
    vertical_text 22 190 12 "Gain (dB)"
    set entries {}
    foreach corner $::corners {
        lappend entries [list [dict get $::corner_label $corner] [dict get $::corner_colour $corner] line]
    }
    legend 88 [expr {[py $plot [expr {$ymin + 0.05 * ($ymax - $ymin)}]] - 16 * 3 - 8}] $entries
    render $path 640 400
}

# shifter phase against code

proc shifter_log {path frequency} {
    set lines [split [read_text $path] "\n"]
    set start [lsearch -regexp $lines "^band \\d+, $frequency Hz: code, phase \\(deg\\)"]
    if {$start < 0} { fail "$path has no table at $frequency Hz" }
    set codes {}
    set lags {}
    set halves {}
    foreach line [lrange $lines $start+1 end] {
        if {[string match "band *" $line]} break
        if {![regexp {^\s+(\d+) (\S+) (\S+) (\S+)\s*$} $line -> code phase step half]} continue
        if {$code != [llength $codes]} { fail "$path: code $code out of order at $frequency Hz" }
        foreach value [list $phase $half] {
            if {![string is double -strict $value]} { fail "$path: '$value' at code $code is not a number" }
        }
        finite $path [list $phase $half]
        lappend codes $code
        lappend lags [expr {-$phase}]
        lappend halves [expr {$half - $phase}]
    }
    if {[llength $codes] != 32} { fail "$path has [llength $codes] codes of 32 at $frequency Hz" }
    return [list $codes $lags $halves]
}

proc shifter_plot {runs path} {
    set ::mvg {}
    set high 0
    foreach corner $::corners {
        set tables($corner) [shifter_log [run_file $runs tps_reach $corner run.log] 20000]
        lassign $tables($corner) codes lags halves
        foreach value [concat $lags $halves] { set high [expr {max($high, $value)}] }
        puts [format "shifter %s: lag %.2f deg at code 0, %.2f deg at code 31, reach %.2f deg" $corner \
            [lindex $lags 0] [lindex $lags end] [expr {[lindex $lags end] - [lindex $lags 0]}]]
    }

    lassign [nice_range 0 $high 6] ymin ymax step
    set plot [panel 70 40 620 340 0 32 $ymin $ymax]
    linear_x_axis $plot 4
    linear_y_axis $plot $step
    foreach corner $::corners {
        lassign $tables($corner) codes lags halves
        set colour [dict get $::corner_colour $corner]
        curve $plot $codes $lags $colour
        markers $plot $codes $lags $colour
        markers $plot $codes $halves $colour 1
    }
    frame $plot

    text_at 70 24 start 13 "Variable shifter phase lag against code, band 10, 20 kHz"
    text_at 345 378 middle 12 "Code"
    vertical_text 22 190 12 "Phase lag, tps_out from ref (deg)"
    set entries {}
    foreach corner $::corners {
        lappend entries [list "[dict get $::corner_label $corner], half step off" [dict get $::corner_colour $corner] dot]
    }
    lappend entries [list "half step on" #555555 ring]
    legend 88 52 $entries
    render $path 640 400
}

# lock-on transient

# at most four points a pixel column, first, lowest, highest and last in time order
proc decimate {panel times values} {
    set xs {}
    set ys {}
    set column {}
    set group {}
    foreach time $times value $values {
        set here [expr {int([px $panel $time])}]
        if {$here ne $column && $group ne ""} {
            lassign [reduce $group] group_times group_values
            lappend xs {*}$group_times
            lappend ys {*}$group_values
            set group {}
        }
        set column $here
        lappend group $time $value
    }
    lassign [reduce $group] group_times group_values
    lappend xs {*}$group_times
    lappend ys {*}$group_values
    return [list $xs $ys]
}

proc reduce {group} {
    set low 1
    set high 1
    set index 0
    foreach {time value} $group {
        if {$value < [lindex $group $low]} { set low [expr {$index + 1}] }
        if {$value > [lindex $group $high]} { set high [expr {$index + 1}] }
        incr index 2
    }
    set kept [lsort -integer -unique [list 1 $low $high [expr {[llength $group] - 1}]]]
    set times {}
    set values {}
    foreach position $kept {
        lappend times [lindex $group $position-1]
        lappend values [lindex $group $position]
    }
    return [list $times $values]
}

# code as steps, dropping states shorter than 20 us while the bits switch
proc code_steps {times codes} {
    set xs [list [lindex $times 0]]
    set ys [list [lindex $codes 0]]
    set held [lindex $codes 0]
    set candidate $held
    set since [lindex $times 0]
    foreach time $times code $codes {
        if {$code != $candidate} {
            set candidate $code
            set since $time
        }
        if {$candidate != $held && $time - $since >= 20e-6} {
            lappend xs $since $since
            lappend ys $held $candidate
            set held $candidate
        }
    }
    lappend xs [lindex $times end]
    lappend ys $held
    return [list $xs $ys]
}

proc lockon_plot {runs path} {
    set ::mvg {}
    set data [run_file $runs lockon tt lockon_wave.dat]
    set log [run_file $runs lockon tt lockon.log]
    set deck [run_file $runs lockon tt lockon.sp]
    lassign [read_columns $data {time output code_value}] times outputs codes
    finite $data [concat $times $outputs]
    if {[lindex $times end] < 31.4e-3} { fail "$data ends at [lindex $times end] s, short of 31.5 ms" }
    set milliseconds {}
    set millivolts {}
    foreach time $times output $outputs code $codes {
        if {$code != round($code) || $code < 0 || $code > 31} { fail "$data holds code $code" }
        lappend milliseconds [expr {$time * 1e3}]
        lappend millivolts [expr {$output * 1e3}]
    }
    set code [log_figure $log code]
    set output_mv [log_figure $log output_mv]
    set lock_ms [log_figure $log lock_ms]
    set tone_mv [log_figure $log tone_mv]
    set residual [log_figure [run_file $runs lockon tt command.log] phase_error_deg]
    puts [format "lockon tt: code %d, residual %.3f deg, locked %.2f ms, output %.1f mV, after the drop %.2f mV" \
        [expr {round($code)}] $residual $lock_ms $output_mv $tone_mv]

    set frequency [deck_parameter $deck freq]
    set amplitude [deck_parameter $deck amplitude]
    set clock_delay [deck_parameter $deck clock_delay]
    set drop_time [deck_parameter $deck drop_time]
    if {![regexp -line -nocase {^vclk\s.*pulse\(([^)]*)\)} [read_text $deck] -> pulse]
        || [llength $pulse] != 7} {
        fail "$deck has no clock pulse of seven fields"
    }
    set period [spice_number [lindex $pulse 6]]
    if {![regexp -line -nocase {^venvelope\s.*pwl\(([^)]*)\)} [read_text $deck] -> envelope]} {
        fail "$deck has no tone envelope"
    }
    set dropped [expr {2e6 * $amplitude * [spice_number [lindex $envelope end]]}]

    set low inf
    set high -inf
    foreach value $millivolts {
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }
    lassign [nice_range [expr {min(0.0, $low)}] $high 5] ymin ymax ystep
    set end [lindex $milliseconds end]
    set top [panel 70 40 620 250 0 [expr {ceil($end)}] $ymin $ymax]
    set bottom [panel 70 268 620 360 0 [expr {ceil($end)}] 0 32]

    # clock edges and the drop to 100 uV
    for {set edge [expr {$clock_delay * 1e3}]} {$edge <= $end} {set edge [expr {$edge + $period * 1e3}]} {
        foreach panel [list $top $bottom] {
            set column [expr {round([px $panel $edge])}]
            draw "stroke #c9d6ea" "stroke-width 1" "line $column,[dict get $panel top] $column,[dict get $panel bottom]"
        }
    }
    set drop [expr {round([px $top [expr {$drop_time * 1e3}]])}]
    draw "stroke #777777" "stroke-dasharray 4 3" "line $drop,40 $drop,360" "stroke-dasharray none"
    text_at [expr {$drop + 5}] 54 start 10 [format "tone to %g uV" $dropped]
    text_at 76 54 start 10 "light lines: rising clock edges"

    linear_x_axis $top 2 0
    linear_y_axis $top $ystep
    linear_x_axis $bottom 2
    linear_y_axis $bottom 8
    set zero [expr {round([py $top 0])}]
    draw "stroke #888888" "stroke-width 1" "line 70,$zero 620,$zero"

    lassign [decimate $top $milliseconds $millivolts] xs ys
    curve $top $xs $ys #1f4e9c 1
    lassign [code_steps $milliseconds $codes] xs ys
    curve $bottom $xs $ys #c0392b 1.5
    frame $top
    frame $bottom

    set title [format "Lock-on at typical (tt, 1.2 V, 27 C), %g mV tone at %g kHz, ends on code %d" \
        [expr {2e3 * $amplitude}] [expr {$frequency / 1e3}] [expr {round($code)}]]
    text_at 70 24 start 13 $title
    text_at 345 398 middle 12 "Time (ms)"
    vertical_text 22 145 12 "vout - vmid (mV)"
    vertical_text 22 314 12 "Code"
    render $path 640 410
}

# drawn in build/plots first, so a failed run leaves doc/ as it was
set runs [find_runs $argv]
set staging [file join $root build plots]
file mkdir $staging
gain_plot $runs [file join $staging ampmod_gain.png]
shifter_plot $runs [file join $staging shifter_phase.png]
lockon_plot $runs [file join $staging lockon.png]
foreach name {ampmod_gain.png shifter_phase.png lockon.png} {
    file rename -force [file join $staging $name] [file join $root doc $name]
}
