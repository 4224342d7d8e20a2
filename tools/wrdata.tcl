# reading ngspice wrdata output (wr_singlescale, wr_vecnames)

proc fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

proc read_columns {path names} {
    if {![file readable $path]} { fail "cannot read $path" }
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 2} { fail "$path holds no data" }

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set index {}
    foreach name $names {
        set position [lsearch -exact $header $name]
        if {$position < 0} { fail "$path has no column $name" }
        lappend index $position
    }

    array set column {}
    foreach position $index { set column($position) {} }
    set previous -inf
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} { fail "$path line $row has [llength $fields] fields" }
        foreach field $fields {
            if {![string is double -strict $field]} { fail "$path line $row: '$field' is no number" }
        }
        set time [lindex $fields [lindex $index 0]]
        if {$time < $previous} { fail "$path line $row: time runs backwards" }
        set previous $time
        foreach position $index { lappend column($position) [lindex $fields $position] }
    }
    set columns {}
    foreach position $index { lappend columns $column($position) }
    return $columns
}

# crossings of value through level, by linear interpolation
proc crossings {times values level direction} {
    set result {}
    for {set k 1} {$k < [llength $times]} {incr k} {
        set a [expr {[lindex $values [expr {$k - 1}]] - $level}]
        set b [expr {[lindex $values $k] - $level}]
        if {($direction eq "up" && $a < 0 && $b >= 0) || ($direction eq "down" && $a > 0 && $b <= 0)} {
            set t0 [lindex $times [expr {$k - 1}]]
            set t1 [lindex $times $k]
            lappend result [expr {$t0 + ($t1 - $t0) * $a / ($a - $b)}]
        }
    }
    return $result
}
