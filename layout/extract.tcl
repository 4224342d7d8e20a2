# simulation netlist of the ampmod core from its GDS, run by magic -dnull from the project's root
set root [pwd]
set gds $root/build/ampmod.gds
set schematic $root/build/ampmod.spice
set out $root/build/ampmod_extracted.spice
set work $root/build/extract

proc fail {message} {
    puts stderr "extract: $message"
    file delete -force $::out
    exit 1
}

# spice value with a unit prefix
proc number {text} {
    if {![regexp -nocase {^([-+0-9.e]+)([a-z]*)$} $text -> mantissa unit]} { fail "bad value $text" }
    set scale [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6]
    set unit [string tolower $unit]
    if {$unit eq ""} { return [expr {double($mantissa)}] }
    if {![dict exists $scale $unit]} { fail "bad unit in $text" }
    expr {$mantissa * [dict get $scale $unit]}
}

# Magic's own net names end in #; a piece of a net is NET__*, as signoff expects
proc clean {net} { regsub -all {[^A-Za-z0-9_]} [string trimright $net #] _ }
proc base {node} { regsub {\.[nt][0-9]+$} $node {} }

# a device's model and nets, for comparing the two extractions
proc signature {words} {
    set first [lsearch -glob $words *=*]
    concat [lindex $words $first-1] [lmap node [lrange $words 1 $first-2] {clean [base $node]}]
}

# effective resistance between two groups of nodes of one net's resistor
# network, each group shorted and every other node floating, by eliminating
# the inner nodes (star-mesh) in order of rising degree
proc resistance {resistors groupa groupb} {
    set adj [dict create]
    foreach {a b ohm} $resistors {
        if {$a in $groupa} { set a A } elseif {$a in $groupb} { set a B }
        if {$b in $groupa} { set b A } elseif {$b in $groupb} { set b B }
        if {$a eq $b} continue
        set g [expr {1.0 / max($ohm, 1e-6)}]
        dict set adj $a $b [expr {[dict exists $adj $a $b] ? [dict get $adj $a $b] + $g : $g}]
        dict set adj $b $a [dict get $adj $a $b]
    }
    if {![dict exists $adj A] || ![dict exists $adj B]} { return "" }
    for {set degree 1} {[dict size $adj] > 2} {incr degree} {
        foreach node [dict keys $adj] {
            if {$node in {A B} || ![dict exists $adj $node]} continue
            set links [dict get $adj $node]
            if {[dict size $links] > $degree} continue
            set total 0.0
            dict for {other g} $links { set total [expr {$total + $g}] }
            set others [dict keys $links]
            foreach other $others { dict unset adj $other $node }
            dict unset adj $node
            for {set i 0} {$i < [llength $others]} {incr i} {
                set p [lindex $others $i]
                for {set j [expr {$i + 1}]} {$j < [llength $others]} {incr j} {
                    set q [lindex $others $j]
                    set g [expr {[dict get $links $p] * [dict get $links $q] / $total}]
                    set g [expr {[dict exists $adj $p $q] ? [dict get $adj $p $q] + $g : $g}]
                    dict set adj $p $q $g
                    dict set adj $q $p $g
                }
            }
            set degree 0
            break
        }
    }
    if {![dict exists $adj A B]} { return "" }
    expr {1.0 / [dict get $adj A B]}
}

# capacitance of the kit's n-well to substrate junction (ddnwpsub with no
# neighbouring well) at a reverse bias: per um2, per um of edge, and the
# corners of one well
proc kit_junction {bias} {
    if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
    set path $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/diodes.lib
    if {[catch {open $path} file]} { fail "no kit diodes at $path" }
    set text [read $file]
    close $file
    if {![regexp {\n\.subckt ddnwpsub .*?\n\.ends ddnwpsub} $text cell]} { fail "no ddnwpsub in the kit" }
    regexp {pj=mf\*([0-9.]+)} [regexp -inline {doutcapcorner [^\n]*} $cell] -> corner
    foreach model {doutcaparea_mod doutcapcorner_mod} {
        if {![regexp "\\.model $model d\[^\n\]*((\n\\+\[^\n\]*)+)" $cell -> lines]} { fail "no $model in the kit" }
        foreach {-> key value} [regexp -all -inline {\+(\w+)=([^\n]+)} $lines] {
            set value [string map {' "" xds 0.0} [string trim $value]]
            dict set parameters $model $key [expr $value]
        }
    }
    # the kit's diodes take area in um2 and edge in um
    set area [dict get $parameters doutcaparea_mod]
    set corners [dict get $parameters doutcapcorner_mod]
    dict set result area [expr {[dict get $area cj] / pow(1 + $bias / [dict get $area vj], [dict get $area mj])}]
    dict set result edge [expr {[dict get $area cjsw] / pow(1 + $bias / [dict get $area php], [dict get $area mjsw])}]
    dict set result corner [expr {$corner * [dict get $corners cjsw] / pow(1 + $bias / [dict get $corners php], [dict get $corners mjsw])}]
    return $result
}

# under tclsh the file stops here, so that the tests can use the procedures
if {[info commands crashbackups] eq ""} return

# schematic's port order
set ports {}
set file [open $schematic]
while {[gets $file line] >= 0} {
    if {[regexp {^\.subckt ampmod (.*)$} $line -> ports]} break
}
close $file
if {$ports eq ""} { fail "no port list in $schematic" }

# Magic's extraction, capacitance only and then with wire resistance
file mkdir $work
crashbackups stop
drc off
gds read $gds
if {[cellname list exists ampmod] eq 0} { fail "no cell ampmod in $gds" }
load ampmod

# the subcells' own labels would join each device's terminals at one node of
# the resistance extraction, so the cell is flattened without them and the
# top cell's net labels are put back
select top cell
select area labels
set labels [lsort -unique [lmap text [setlabel text] area [setlabel box] {list $text $area}]]
select clear
flatten -nolabels ampmod_flat
load ampmod_flat
foreach label $labels {
    lassign $label text area
    box {*}[lmap value $area {format %.3fum $value}]
    label $text c
}
select top cell
cd $work
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o c.spice
extract do resistance
extract all
extresist simplify off
extresist threshold 0
extresist tolerance 1e-6
extresist all
ext2spice extresist on
ext2spice -o rc.spice
cd $root

proc lines {path} {
    set file [open $path]
    set text [read $file]
    close $file
    # join continuation lines
    regsub -all {\n\+} $text { } text
    split $text \n
}

# devices and capacitors of the capacitance-only netlist
set mos {}
set others {}
set caps {}
set xwords {}
set index 0
foreach line [lines $work/c.spice] {
    set words [regexp -all -inline {\S+} $line]
    switch -glob -- [lindex $words 0] {
        X* {
            lappend xwords $words
            set model [lindex $words [lsearch -glob $words *=*]-1]
            if {[string match sg13_lv_* $model]} {
                lassign $words name drain gate source body
                set params [dict create]
                foreach word [lrange $words 6 end] {
                    lassign [split $word =] key value
                    dict set params $key [number $value]
                }
                lappend mos [list $model $drain $gate $source $body $params]
            } else {
                lappend others [list $index $words]
            }
            incr index
        }
        C* {
            lassign $words name a b value
            if {[number $value] > 0 && $a ne $b} { lappend caps [list $a $b $value] }
        }
    }
}
if {[llength $mos] == 0 || [llength $caps] == 0} { fail "Magic's netlist has no devices or no capacitors" }

# fingers of one device merged: same model, gate, body, l and diffusion nets
set devices [dict create]
set dropped 0
foreach device $mos {
    lassign $device model drain gate source body params
    if {[llength [lsort -unique [list $drain $gate $source $body]]] == 1} {
        incr dropped
        continue
    }
    # a supply is the source, else either way round
    set pair [lsort [list $drain $source]]
    set supply [expr {$model eq "sg13_lv_pmos" ? "vdd" : "vss"}]
    if {[lindex $pair 0] eq $supply} { set pair [lreverse $pair] }
    set key [list $model $gate $body [dict get $params l] {*}$pair]
    if {![dict exists $devices $key]} {
        dict set devices $key [dict create d [lindex $pair 0] s [lindex $pair 1] w 0 ng 0 ad 0 as 0 pd 0 ps 0]
    }
    set merged [dict get $devices $key]
    dict incr merged ng
    dict set merged w [expr {[dict get $merged w] + [dict get $params w]}]
    # areas go to the terminal on the same net, whichever way the finger is drawn
    if {$drain eq [dict get $merged d]} {
        set ondrain {ad pd} ; set onsource {as ps}
    } else {
        set ondrain {as ps} ; set onsource {ad pd}
    }
    foreach mine $ondrain theirs {ad pd} {
        dict set merged $theirs [expr {[dict get $merged $theirs] + [dict get $params $mine]}]
    }
    foreach mine $onsource theirs {as ps} {
        dict set merged $theirs [expr {[dict get $merged $theirs] + [dict get $params $mine]}]
    }
    dict set devices $key $merged
}

# wire resistance of the resistors' connections: Magic's resistance
# extraction of the drawn straps, tracks, vias and head contacts, with the
# kit's Magic rules at typical (ihp-sg13g2-extract.tech: Metal1 110 and
# Metal2 to Metal5 88 mohm/sq, 9 ohm a Via1 to Via4 cut, 15 ohm a poly
# contact)
set wires [dict create]
set rc_devices {}
foreach line [lines $work/rc.spice] {
    set words [regexp -all -inline {\S+} $line]
    switch -glob -- [lindex $words 0] {
        R* {
            lassign $words name a b ohm
            if {[base $a] ne [base $b]} { fail "wire resistor $name joins two nets" }
            dict lappend wires [base $a] $a $b [number $ohm]
        }
        X* { lappend rc_devices $words }
    }
}
if {[lmap words $rc_devices {signature $words}] ne [lmap words $xwords {signature $words}]} {
    fail "the two extractions differ in devices"
}

# rhigh terminals of each net, grouped by the net at the resistor's far end
set ends [dict create]
set rest [dict create]
set index 0
foreach words $rc_devices {
    set model [lindex $words [lsearch -glob $words *=*]-1]
    switch -glob -- $model {
        rhigh {
            lassign $words name a b
            dict lappend ends [base $a] [list [base $b] $a $index 1]
            dict lappend ends [base $b] [list [base $a] $b $index 2]
        }
        sg13_lv_* { foreach node [lrange $words 1 3] { dict lappend rest [base $node] $node } }
        default { foreach node [lrange $words 1 2] { dict lappend rest [base $node] $node } }
    }
    incr index
}
foreach port $ports { dict lappend rest $port $port }

# each group is joined to the rest of its net through one resistor; a net
# between resistors alone keeps its last group on the net
set rename [dict create]
set wireout {}
dict for {net list} $ends {
    set groups [dict create]
    foreach end $list {
        lassign $end far node index terminal
        dict lappend groups $far [list $node $index $terminal]
    }
    if {[dict exists $rest $net]} {
        set others_on_net [dict get $rest $net]
    } else {
        set last [lindex [dict keys $groups] end]
        set others_on_net [lmap end [dict get $groups $last] {lindex $end 0}]
        dict unset groups $last
    }
    dict for {far group} $groups {
        if {![dict exists $wires $net]} { fail "no wire resistance extracted on $net" }
        set ohm [resistance [dict get $wires $net] [lmap end $group {lindex $end 0}] $others_on_net]
        if {$ohm eq ""} { fail "no wire between the resistors and the rest of $net" }
        set node [clean $net]__w[expr {[llength $wireout] + 1}]
        foreach end $group { dict set rename [lindex $end 1],[lindex $end 2] $node }
        lappend wireout [list Rw[expr {[llength $wireout] + 1}] $node [clean $net] $ohm]
    }
}

# n-wells on a net other than vdd, each a rectangle at a PMOS of that body,
# as the kit's n-well to substrate junction (ddnwpsub)
set wells [dict create]
set file [open $work/ampmod_flat.ext]
while {[gets $file line] >= 0} {
    if {![regexp {^device msubckt sg13_lv_pmos (-?\d+) (-?\d+) \S+ \S+ \S+ \S+ "([^"]+)"} $line -> x y body]} continue
    if {$body eq "vdd"} continue
    set scale [cif scale out]
    box [format %.4fum [expr {$x * $scale}]] [format %.4fum [expr {$y * $scale}]] \
        [format %.4fum [expr {($x + 1) * $scale}]] [format %.4fum [expr {($y + 1) * $scale}]]
    select clear
    select chunk nwell
    set region [select bbox]
    # a well that goes on past its largest rectangle shows in a box grown by 5 nm
    lassign $region x1 y1 x2 y2
    box [format %.4fum [expr {$x1 - 0.005}]] [format %.4fum [expr {$y1 - 0.005}]] \
        [format %.4fum [expr {$x2 + 0.005}]] [format %.4fum [expr {$y2 + 0.005}]]
    select clear
    select area nwell
    if {[select bbox] ne $region} { fail "the n-well on $body at $x $y is no rectangle" }
    dict set wells $region $body
}
close $file
select clear

set text {}
lappend text "* ampmod, extracted from build/ampmod.gds by layout/extract.tcl" ".subckt ampmod $ports"

# devices
set count 0
dict for {key merged} $devices {
    lassign $key model gate body l
    set sizes [format "w=%.6gu l=%.6gu ng=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu" \
        [expr {[dict get $merged w] * 1e6}] [expr {$l * 1e6}] [dict get $merged ng] \
        [expr {[dict get $merged ad] * 1e12}] [expr {[dict get $merged as] * 1e12}] \
        [expr {[dict get $merged pd] * 1e6}] [expr {[dict get $merged ps] * 1e6}]]
    lappend text "XM[incr count] [clean [dict get $merged d]] [clean $gate] [clean [dict get $merged s]] [clean $body] $model $sizes pre_layout=0"
}
set heads [dict create]

# parallel rhigh units of one length become one of their summed width, as
# fingers do. The heads' contacts are in the wires below, so the resistors
# get postsim=1, as in signoff's own extraction with wire resistance.
set parallel [dict create]
foreach entry $others {
    lassign $entry index words
    set first [lsearch -glob $words *=*]
    set model [lindex $words $first-1]
    set sizes [dict create]
    foreach word [lrange $words $first end] {
        lassign [split $word =] key value
        dict set sizes $key $value
    }
    if {$model eq "rhigh"} {
        set key [list [lsort [lrange $words 1 2]] [lindex $words 3] [dict get $sizes l]]
    } else {
        set key $index
    }
    if {![dict exists $parallel $key]} {
        dict set parallel $key [list $index $words 0.0]
    }
    lassign [dict get $parallel $key] kept keptwords width
    dict set parallel $key [list $kept $keptwords [expr {$width + [number [dict get $sizes w]]}]]
}
dict for {key entry} $parallel {
    lassign $entry index words width
    set first [lsearch -glob $words *=*]
    set model [lindex $words $first-1]
    set nodes {}
    set terminal 0
    foreach node [lrange $words 1 $first-2] {
        incr terminal
        lappend nodes [expr {[dict exists $rename $index,$terminal] ? [dict get $rename $index,$terminal] : [clean $node]}]
    }
    if {$model eq "rhigh"} {
        set sizes [regsub {w=\S+} [join [lrange $words $first end]] [format w=%.6gu [expr {$width * 1e6}]]]
        lappend text "X[string range [lindex $words 0] 1 end] [join $nodes] rhigh $sizes postsim=1"
        dict set heads [lsort [lmap node [lrange $words 1 2] {clean $node}]] [lrange $nodes 0 1]
    } else {
        lappend text "X[string range [lindex $words 0] 1 end] [join $nodes] [join [lrange $words $first-1 end]]"
    }
}

# wires
foreach wire $wireout {
    lassign $wire name a b ohm
    lappend text [format "%s %s %s %.4g" $name $a $b $ohm]
}

# wells: signoff takes no kit diode in an extracted netlist, so each well is
# its junction capacitance at a reverse bias of 0.6 V, xp and xn at fast,
# where the FVF loop has the least margin; at tt and slow the junction is 3
# and 4% smaller
set junction [kit_junction 0.6]
set count 0
dict for {region body} $wells {
    lassign $region x1 y1 x2 y2
    set area [expr {($x2 - $x1) * ($y2 - $y1)}]
    set edge [expr {2 * ($x2 - $x1 + $y2 - $y1)}]
    set farad [expr {[dict get $junction area] * $area + [dict get $junction edge] * $edge + [dict get $junction corner]}]
    lappend text [format "Cwell%d %s vss %.4gf" [incr count] [clean $body] [expr {$farad * 1e15}]]
}

# Magic's capacitors. A resistor's body is a node of its own that only
# capacitors reach, so its share goes half to each of its heads.
set bodies [dict create]
set file [open $work/ampmod_flat.ext]
while {[gets $file line] >= 0} {
    if {[regexp {^device rsubckt rhigh .*? "[^"]+" "([^"]+)" \S+ \S+ "([^"]+)" \S+ \S+ "([^"]+)"} $line -> body a b]} {
        set pair [lsort [list [clean $a] [clean $b]]]
        if {![dict exists $heads $pair]} { fail "no resistor between $a and $b" }
        dict set bodies [clean $body] [dict get $heads $pair]
    }
}
close $file
set connected [dict create]
foreach line $text {
    if {[string match X* $line] || [string match R* $line]} {
        foreach node [lrange [regexp -all -inline {\S+} $line] 1 end] { dict set connected $node 1 }
    }
}
foreach port $ports { dict set connected $port 1 }
set count 0
foreach cap $caps {
    lassign $cap a b value
    set ends {}
    foreach node [list [clean $a] [clean $b]] {
        if {[dict exists $bodies $node]} {
            lappend ends [lmap head [dict get $bodies $node] {list $head 0.5}]
        } elseif {[dict exists $connected $node]} {
            lappend ends [list [list $node 1.0]]
        } else {
            fail "capacitor on $node, which joins no device"
        }
    }
    foreach one [lindex $ends 0] {
        foreach other [lindex $ends 1] {
            if {[lindex $one 0] eq [lindex $other 0]} continue
            set farad [expr {[number $value] * [lindex $one 1] * [lindex $other 1]}]
            lappend text [format "C%d %s %s %.5gf" [incr count] [lindex $one 0] [lindex $other 0] [expr {$farad * 1e15}]]
        }
    }
}
lappend text ".ends"

set missing {}
foreach port $ports { if {![regexp "\\m$port\\M" [join [lrange $text 2 end] \n]]} { lappend missing $port } }
if {$missing ne ""} { fail "ports not in the layout: $missing" }

set file [open $out w]
puts $file [join $text \n]
close $file
puts "extract: [dict size $devices] MOSFETs from [llength $mos] fingers ($dropped dummies dropped), [dict size $parallel] resistors and capacitors from [llength $others], [llength $wireout] wires, [dict size $wells] wells, $count capacitors from [llength $caps]"
quit -noprompt
