# ampmod core, drawn with the kit's device generators; all sizes in um
drc off
snap internal
load ampmod -force

proc r {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc via {layers x y {w 0.22} {h 0.22}} {
    foreach layer $layers {
        r $layer [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}]
    }
}

# place a generated device with its centre at (x, y)
proc dev {gen name params x y} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$gen $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [format %.3fum [expr {$x - ($x2 - $x1)/2}]] [format %.3fum [expr {$y - ($y2 - $y1)/2}]]
    select clear
}

# vertical spines on metal4, one per net
array set spine {
    inp 312 inn 314.5 ib_amp 317 gate_p 319.5 gate_n 322 sd 324.5 sg 327 da 329.5
    drv_p 332 drv_n 334.5 xp 338.5 xn 343
    cp 351 shift_p 355 shift_n 357.5 yp 360 yn 362.5 vss 365.5 vdd 369 cn 373
    outp 383 outn 388 vss2 403
}
array set spinewidth {xp 3 xn 3 vdd 3 vss 2 vss2 3}
proc sw {net} { global spinewidth; expr {[info exists spinewidth($net)] ? $spinewidth($net) : 0.8} }

# metal3 track from the left edge to its net's spine
proc track {net y {w 0.6} {x0 0}} {
    global spine
    set xs $spine($net)
    r metal3 $x0 [expr {$y - $w / 2.0}] [expr {$xs + [sw $net] / 2.0}] [expr {$y + $w / 2.0}]
    set pad [expr {max($w, 0.6) / 2.0}]
    r metal3 [expr {$xs - [sw $net] / 2.0}] [expr {$y - $pad}] [expr {$xs + [sw $net] / 2.0}] [expr {$y + $pad}]
    via via3 $xs $y [expr {min([sw $net], 2.0) - 0.2}] [expr {2 * $pad - 0.2}]
}

# metal1 supply chain through the guard rings of a row, ending on a spine
proc ringchain {xs halfwidth y net} {
    global spine
    set xe $spine($net)
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        r metal1 [expr {[lindex $xs $i] + $halfwidth - 0.05}] [expr {$y - 0.4}] \
            [expr {[lindex $xs $i+1] - $halfwidth + 0.05}] [expr {$y + 0.4}]
    }
    r metal1 [expr {[lindex $xs end] + $halfwidth - 0.05}] [expr {$y - 0.4}] [expr {$xe + 0.3}] [expr {$y + 0.4}]
    via {via1 via2 via3} $xe $y 0.4 0.4
}

# via from a source or drain strip on metal2 up to a track
proc tap {x y} {
    r metal2 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    via via2 $x $y
}

# via from a gate pad (centre y) to a track 0.08 um further out
proc gatetap {x y side} {
    set yv [expr {$y + 0.08 * $side}]
    r metal2 [expr {$x - 0.14}] [expr {min($y, $y + 0.38 * $side)}] [expr {$x + 0.14}] [expr {max($y, $y + 0.38 * $side)}]
    via via2 $x $yv
    return $yv
}

set pmos {guard 1 viagr 100 viagl 100}
set nmos {guard 1}

# load resistors: two strings of 21 rhigh units interleaved in two rows
set rwp {w 13 l 12.3 bar 0 guard 0 vias 1}
set rlrow(1) 36
set rlrow(2) 12.5
proc colx {c} { expr {7.5 + 14.5 * $c} }
proc head {row c side} { global rlrow; list [colx $c] [expr {$rlrow($row) + 6.39 * $side}] }

set unit 0
for {set c 0} {$c < 21} {incr c} {
    foreach row {1 2} {
        set string [expr {($c + $row) % 2 ? "n" : "p"}]
        dev rhigh RL[incr unit] $rwp [colx $c] $rlrow($row)
    }
}

# chain order; entry side of the first unit is +1 (top) for outp and -1 for outn
set chain(p) {}
for {set c 0} {$c <= 20} {incr c 2} { lappend chain(p) [list 1 $c] }
for {set c 19} {$c >= 1} {incr c -2} { lappend chain(p) [list 2 $c] }
set chain(n) {}
for {set c 1} {$c <= 19} {incr c 2} { lappend chain(n) [list 1 $c] }
for {set c 20} {$c >= 0} {incr c -2} { lappend chain(n) [list 2 $c] }
set entry(p) 1
set entry(n) -1

foreach string {p n} {
    set side $entry($string)
    for {set k 0} {$k < 20} {incr k} {
        lassign [lindex $chain($string) $k] row1 c1
        lassign [lindex $chain($string) $k+1] row2 c2
        set side [expr {-$side}]
        if {$row1 != $row2} {
            # the row change arrives at the top of the next unit
            set side [expr {-$side}]
            continue
        }
        lassign [head $row1 $c1 $side] x1 yh
        set x2 [colx $c2]
        if {$string eq "p"} {
            # p links: metal2 bridges outside the heads
            set yb [expr {$yh + 1.2 * $side}]
            foreach x [list $x1 $x2] {
                r metal2 [expr {$x - 1.5}] [expr {min($yh, $yb)}] [expr {$x + 1.5}] [expr {max($yh, $yb)}]
            }
            r metal2 [expr {min($x1, $x2) - 1.5}] [expr {$yb - 0.5}] [expr {max($x1, $x2) + 1.5}] [expr {$yb + 0.5}]
        } else {
            # n links: metal3 straight over the heads, 1 um wide so that
            # they match the p links' resistance (the strings' wiring is
            # in series with R_L, whose mismatch is never chopped)
            r metal3 [expr {min($x1, $x2) - 5}] [expr {$yh - 1.4}] [expr {max($x1, $x2) + 5}] [expr {$yh + 1.4}]
            via via2 $x1 $yh 10 0.22
            via via2 $x2 $yh 10 0.22
        }
    }
}

# row change of the p string on metal2, of the n string on metal4
r metal2 [expr {[colx 20] - 1.5}] 24.25 [expr {[colx 20] + 1.5}] 29.61
r metal2 [expr {[colx 19] - 1.5}] 23.75 [expr {[colx 20] + 1.5}] 24.75
r metal2 [expr {[colx 19] - 1.5}] 18.89 [expr {[colx 19] + 1.5}] 24.25
via via2 [colx 19] 29.61 10 0.22
r metal3 [expr {[colx 19] - 1.5}] 27.2 [expr {[colx 19] + 1.5}] 29.91
via via3 [colx 19] 27.5 2.6 0.4
r metal4 [expr {[colx 19] - 1.5}] 23.75 [expr {[colx 19] + 1.5}] 27.8
r metal4 [expr {[colx 19] - 1.5}] 23.75 [expr {[colx 20] + 1.5}] 24.75
r metal4 [expr {[colx 20] - 1.5}] 20.7 [expr {[colx 20] + 1.5}] 24.75
via via3 [colx 20] 21.0 2.6 0.4
r metal3 [expr {[colx 20] - 1.5}] 18.59 [expr {[colx 20] + 1.5}] 21.3
via via2 [colx 20] 18.89 10 0.22

# string ends
r metal2 [expr {[colx 0] - 1.5}] 42.39 [expr {[colx 0] + 1.5}] 45.5
via via2 [colx 0] 45.5 2.6 0.6
track outp 45.5 1.0 [expr {[colx 0] - 1.5}]
via via2 [colx 1] 29.61 10 0.22
r metal3 [expr {[colx 1] - 1.5}] 26.5 [expr {[colx 1] + 1.5}] 29.91
track outn 26.5 0.6 [expr {[colx 1] - 1.5}]
r metal2 [expr {[colx 1] - 1.5}] 18.89 [expr {[colx 1] + 1.5}] 22.0
via via2 [colx 1] 22.0 2.6 0.4
track vss 22.0 0.6 [expr {[colx 1] - 1.5}]
via via2 [colx 0] 6.11 10 0.22
r metal3 [expr {[colx 0] - 1.5}] 2.0 [expr {[colx 0] + 1.5}] 6.41
track vss 2.0 1.0 [expr {[colx 0] - 1.5}]

# degeneration: R_x halves interdigitated, xm joined wide under the row
set rx 57.5
set half {p n p n n p n p}
for {set i 0} {$i < 8} {incr i} {
    set x [colx $i]
    set s [lindex $half $i]
    dev rhigh RX$s$i $rwp $x $rx
    set ytrack [expr {$s eq "p" ? 66.5 : 69.5}]
    r metal2 [expr {$x - 5}] 63.7 [expr {$x + 5}] [expr {$ytrack + 1}]
    via via2 $x $ytrack 9.6 1.6
}
r metal2 [expr {[colx 0] - 6.43}] 49.3 [expr {[colx 7] + 6.43}] 51.3
track xp 66.5 2.0
track xn 69.5 2.0

# input pair: four units of 130/3 um each, 2-D common centroid
set pf {w 10 l 3 nf 13 guard 1 viagr 100 viagl 100}
set pairrows {80 {p n n p} 95 {n p p n}}
set unit 0
foreach {cy order} $pairrows {
    for {set i 0} {$i < 4} {incr i} {
        set s [lindex $order $i]
        set cx [expr {23.5 + 48 * $i}]
        dev sg13_lv_pmos MF$s[incr unit] $pf $cx $cy
        set ys [expr {$cy + ($s eq "p" ? 3.3 : 1.1)}]
        set yd [expr {$cy - ($s eq "p" ? 1.1 : 3.3)}]
        for {set k 0} {$k <= 13} {incr k} {
            set x [expr {$cx + ($k - 6.5) * 3.38}]
            if {$k % 2} { tap $x $ys } else { tap $x $yd }
        }
        # well on the source
        via via2 [expr {$cx - 22.48}] $ys 0.2 0.3
        via via2 [expr {$cx + 22.48}] $ys 0.2 0.3
        set side [expr {$s eq "p" ? 1 : -1}]
        for {set k 0} {$k < 13} {incr k} {
            via via2 [expr {$cx + ($k - 6) * 3.38}] [expr {$cy + 5.22 * $side}]
        }
    }
    track xp [expr {$cy + 3.3}] 1.0
    track xn [expr {$cy + 1.1}] 1.0
    track yp [expr {$cy - 1.1}]
    track yn [expr {$cy - 3.3}]
    track inp [expr {$cy + 5.22}] 0.4
    track inn [expr {$cy - 5.22}] 0.4
}

# feedback (Rp, Rn) and copy (Op, On) units, 7:10 a side, dummies at the ends
set p10 [concat {w 10 l 1} $pmos]
set rowp1 {PD Op On Rp Rn Op On Rp On Op Rn Rp On Op Rn Op On Rp PD}
set rowp2 {}
foreach u [lreverse $rowp1] { lappend rowp2 [string map {p n n p} $u] }
array set p10drain {Rp xp Op cp Rn xn On cn}
array set p10y {xp 3.3 cp 1.1 xn -1.1 cn -3.3}
set count(Rp) 0; set count(Op) 0; set count(Rn) 0; set count(On) 0; set count(PD) 0
foreach {cy order} [list 110 $rowp1 124 $rowp2] {
    set xs {}
    for {set i 0} {$i < 19} {incr i} {
        set u [lindex $order $i]
        set cx [expr {4 + 4 * $i}]
        lappend xs $cx
        dev sg13_lv_pmos M${u}[incr count($u)] $p10 $cx $cy
        # source and well to vdd
        tap [expr {$cx + 0.69}] $cy
        via via2 [expr {$cx + 1.2}] $cy 0.2 0.3
        if {$u eq "PD"} {
            tap [expr {$cx - 0.69}] $cy
            r metal2 [expr {$cx - 0.79}] [expr {$cy + 4.8}] [expr {$cx - 0.3}] [expr {$cy + 5.3}]
            continue
        }
        set net $p10drain($u)
        tap [expr {$cx - 0.69}] [expr {$cy + $p10y($net)}]
        set side [expr {[string index $u 1] eq "p" ? 1 : -1}]
        gatetap $cx [expr {$cy + 5.22 * $side}] $side
    }
    track vdd $cy 0.4
    track xp [expr {$cy + 3.3}] 0.8
    track cp [expr {$cy + 1.1}]
    track xn [expr {$cy - 1.1}] 0.8
    track cn [expr {$cy - 3.3}]
    track gate_p [expr {$cy + 5.3}] 0.4
    track gate_n [expr {$cy - 5.3}] 0.4
}

# cascode switches, common centroid, dummies at the ends
set pc [concat {w 8 l 0.5} $pmos]
set cy 137
set xs {}
set i 0
foreach {name drain gate source} {
    MCD1 - - - MC1 outp drv_p cp MC3 outn drv_p cn MC4 outp drv_n cn MC2 outn drv_n cp MCD2 - - -
} {
    set cx [expr {4 + 3.6 * $i}]
    incr i
    lappend xs $cx
    dev sg13_lv_pmos $name $pc $cx $cy
    # gate pads grown to the least metal2 area
    foreach side {1 -1} {
        r metal2 [expr {$cx - 0.14}] [expr {$cy + 4.075 * $side}] [expr {$cx + 0.14}] [expr {$cy + 4.6 * $side}]
    }
    if {$drain eq "-"} {
        r metal1 [expr {$cx - 1.0}] [expr {$cy - 0.3}] [expr {$cx - 0.34}] [expr {$cy + 0.3}]
        r metal1 [expr {$cx + 0.34}] [expr {$cy - 0.3}] [expr {$cx + 1.0}] [expr {$cy + 0.3}]
        r metal2 [expr {$cx - 0.54}] [expr {$cy + 3.85}] [expr {$cx - 0.04}] [expr {$cy + 4.3}]
        continue
    }
    array set mcy {cp 3.0 cn 1.5 outp -1.5 outn -3.0}
    tap [expr {$cx - 0.44}] [expr {$cy + $mcy($drain)}]
    tap [expr {$cx + 0.44}] [expr {$cy + $mcy($source)}]
    set side [expr {$gate eq "drv_p" ? 1 : -1}]
    gatetap $cx [expr {$cy + 4.22 * $side}] $side
}
ringchain $xs 0.95 $cy vdd
track cp [expr {$cy + 3.0}] 0.5
track cn [expr {$cy + 1.5}] 0.5
track outp [expr {$cy - 1.5}] 0.5
track outn [expr {$cy - 3.0}] 0.5
track drv_p [expr {$cy + 4.3}] 0.4
track drv_n [expr {$cy - 4.3}] 0.4

# level-shift and bias PMOS
set pb [concat {w 10 l 12} $pmos]
set cy 151
set xs {}
set i 0
foreach {name drain} {MP1 sg MSp shift_p MSn shift_n} {
    set cx [expr {8 + 15.5 * $i}]
    incr i
    lappend xs $cx
    dev sg13_lv_pmos $name $pb $cx $cy
    r metal1 [expr {$cx + 6.04}] [expr {$cy - 0.4}] [expr {$cx + 6.8}] [expr {$cy + 0.4}]
    array set pby {sg 3.0 shift_p 1.2 shift_n -1.2}
    tap [expr {$cx - 6.19}] [expr {$cy + $pby($drain)}]
    gatetap $cx [expr {$cy + 5.22}] 1
}
ringchain $xs 6.7 $cy vdd
track sg [expr {$cy + 3.0}]
track shift_p [expr {$cy + 1.2}]
track shift_n [expr {$cy - 1.2}]
track sg [expr {$cy + 5.3}] 0.4

# current sinks: yp and yn units interleaved, the bias diodes in the middle
set n18 [concat {w 3 l 18} $nmos]
set sinkrows {
    {MN6 yp ib MN18 yn ib MN19 yn ib MN7 yp ib}
    {MN20 yn ib MN8 yp ib MN9 yp ib MN21 yn ib}
    {MN10 yp ib MN22 yn ib MN23 yn ib MN11 yp ib}
    {MD1 ib_amp ib MD2 ib_amp ib MD3 ib_amp ib MD4 ib_amp ib}
    {MN24 yn ib MN12 yp ib MN13 yp ib MN25 yn ib}
    {MN14 yp ib MN26 yn ib MN27 yn ib MN15 yp ib}
    {MN16 yp ib MN28 yn ib MN29 yn sd MN17 yp sd}
    {MND1 - - MN4 sd sd MN5 sg sd MND2 - -}
}
set cy 163
foreach row $sinkrows {
    set xs {}
    set nets {}
    set i 0
    foreach {name drain gate} $row {
        set cx [expr {10.5 + 21.5 * $i}]
        incr i
        lappend xs $cx
        dev sg13_lv_nmos $name $n18 $cx $cy
        r metal1 [expr {$cx + 9.04}] [expr {$cy - 0.4}] [expr {$cx + 9.78}] [expr {$cy + 0.4}]
        if {$drain eq "-"} {
            r metal1 [expr {$cx - 9.78}] [expr {$cy - 0.4}] [expr {$cx - 9.04}] [expr {$cy + 0.4}]
            r metal2 [expr {$cx + 8.6}] [expr {$cy + 1.3}] [expr {$cx + 9.29}] [expr {$cy + 1.8}]
            continue
        }
        if {$drain ni $nets} { lappend nets $drain }
        set yd [expr {$cy + ([lsearch $nets $drain] ? -0.75 : 0.75)}]
        tap [expr {$cx - 9.19}] $yd
        if {$gate eq "ib"} {
            via via2 [expr {$cx - 4}] [expr {$cy + 1.72}]
        } else {
            via via2 [expr {$cx - 4}] [expr {$cy - 1.72}]
        }
    }
    ringchain $xs 9.7 $cy vss
    track [lindex $nets 0] [expr {$cy + 0.75}] 0.5
    if {[llength $nets] > 1} { track [lindex $nets 1] [expr {$cy - 0.75}] 0.5 }
    track ib_amp [expr {$cy + 1.72}] 0.32
    track sd [expr {$cy - 1.72}] 0.32
    set cy [expr {$cy + 6}]
}

# half units
set n36 [concat {w 3 l 36} $nmos]
set xs {}
foreach {name drain cx} {MN30 yp 20.5 MN31 yn 60.5} {
    lappend xs $cx
    dev sg13_lv_nmos $name $n36 $cx $cy
    r metal1 [expr {$cx + 18.04}] [expr {$cy - 0.4}] [expr {$cx + 18.78}] [expr {$cy + 0.4}]
    tap [expr {$cx - 18.19}] [expr {$cy + ($drain eq "yp" ? 0.75 : -0.75)}]
    via via2 [expr {$cx - 4}] [expr {$cy + 1.72}]
}
ringchain $xs 18.7 $cy vss
track yp [expr {$cy + 0.75}] 0.5
track yn [expr {$cy - 0.75}] 0.5
track ib_amp [expr {$cy + 1.72}] 0.32

# bias divider and level-shift resistors, rhigh 0.5/53 um
set rnp {w 0.5 l 53 bar 0 guard 0 vias 0}
set cy 251
proc rnx {i} { expr {3 + 2.5 * $i} }
for {set i 0} {$i < 10} {incr i} {
    dev rhigh RN$i $rnp [rnx $i] $cy
    foreach side {1 -1} {
        set yh [expr {$cy + 26.78 * $side}]
        r metal1 [expr {[rnx $i] - 0.25}] [expr {$yh - 0.12}] [expr {[rnx $i] + 0.25}] [expr {$yh + 0.12}]
    }
}
foreach {a b side} {0 1 -1 1 2 1 2 3 -1 4 5 -1 5 6 1 7 8 -1 8 9 1} {
    set yh [expr {$cy + 26.78 * $side}]
    r metal1 [expr {[rnx $a] - 0.25}] [expr {$yh - 0.2}] [expr {[rnx $b] + 0.25}] [expr {$yh + 0.2}]
}
foreach {i side net ytrack} {0 1 vdd 280 3 1 da 282 4 1 shift_p 284 7 1 shift_n 286 6 -1 yp 222 9 -1 yn 220} {
    set yh [expr {$cy + 26.78 * $side}]
    set yv [expr {$yh + 0.8 * $side}]
    r metal1 [expr {[rnx $i] - 0.25}] [expr {min($yh, $yv + 0.25 * $side)}] [expr {[rnx $i] + 0.25}] [expr {max($yh, $yv + 0.25 * $side)}]
    r metal2 [expr {[rnx $i] - 0.2}] [expr {min($yv, $ytrack) - 0.2}] [expr {[rnx $i] + 0.2}] [expr {max($yv, $ytrack) + 0.2}]
    via via1 [rnx $i] $yv
    via via2 [rnx $i] $ytrack
    track $net $ytrack
}

# shift diode
set cx 35
dev sg13_lv_nmos MN3 [concat {w 20 l 1} $nmos] $cx $cy
tap [expr {$cx - 0.69}] [expr {$cy + 3}]
tap [expr {$cx + 0.69}] [expr {$cy - 3}]
gatetap $cx [expr {$cy + 10.22}] 1
ringchain [list $cx] 1.2 $cy vss
track da [expr {$cy + 3}] 0.6 [expr {$cx - 2}]
track sd [expr {$cy - 3}] 0.6 [expr {$cx - 2}]
track da [expr {$cy + 10.3}] 0.4 [expr {$cx - 2}]

# MIM capacitors over the spines: name, side of the plate, top net, bottom net
proc cap {name side top bottom x y} {
    global spine
    dev cap_cmim $name [list w $side l $side] $x $y
    set half [expr {$side / 2 + 0.6}]
    set yt [expr {$y + $half}]
    set yb [expr {$y - $half}]
    set xt $spine($top)
    r metal6 [expr {$xt - 1.0}] [expr {$yt - 1.5}] [expr {$xt + 1.0}] [expr {$yt + 3.0}]
    r metal5 [expr {$xt - 0.9}] [expr {$yt + 1.2}] [expr {$xt + 0.9}] [expr {$yt + 3.0}]
    via via5 $xt [expr {$yt + 2.1}] 0.8 0.8
    via via4 $xt [expr {$yt + 2.1}] 0.4 0.4
    set xb $spine($bottom)
    r metal5 [expr {$xb - 1.0}] [expr {$yb - 2.0}] [expr {$xb + 1.0}] [expr {$yb + 0.5}]
    via via4 $xb [expr {$yb - 1.2}] 0.4 0.4
    return [expr {$yt + 6}]
}
set y 4
foreach {name side top bottom} {
    CCp1 18 yp vss CCn1 18 yn vss CCp2 18 yp vss CCn2 18 yn vss CSp 18 shift_p yp
    CSn 18 shift_n yn CCn3 18 yn vss CCp3 18 yp vss CCn4 18 yn vss CCp4 18 yp vss
    CHp 25.8 cp vdd CHn 25.8 cn vdd
} {
    set y [cap $name $side $top $bottom 362 [expr {$y + $side / 2 + 0.6}]]
}
set ytop $y
set y 4
foreach {name top} {COp1 outp COn1 outn COn2 outn COp2 outp COp3 outp COn3 outn COn4 outn COp4 outp} {
    set y [cap $name 28.85 $top vss2 393 [expr {$y + 15.025}]]
}
set ytop [expr {max($ytop, $y)}]

# spines, the ground strap and the labels
foreach net [array names spine] {
    set w [sw $net]
    r metal4 [expr {$spine($net) - $w / 2.0}] -4 [expr {$spine($net) + $w / 2.0}] $ytop
}
r metal3 [expr {$spine(vss) - 1}] -3.5 [expr {$spine(vss2) + 1.5}] -2
via via3 $spine(vss) -2.75 1.6 1.2
via via3 $spine(vss2) -2.75 2.6 1.2
set index 0
foreach net {vdd vss inp inn outp outn drv_p drv_n ib_amp shift_p gate_p shift_n gate_n} {
    box [format %.3fum [expr {$spine($net) - 0.2}]] [format %.3fum [expr {$ytop - 1.4}]] \
        [format %.3fum [expr {$spine($net) + 0.2}]] [format %.3fum [expr {$ytop - 1.0}]]
    label $net c metal4
    port make [incr index]
}
foreach net {xp xn yp yn cp cn} {
    box [format %.3fum [expr {$spine($net) - 0.2}]] [format %.3fum [expr {$ytop - 1.4}]] \
        [format %.3fum [expr {$spine($net) + 0.2}]] [format %.3fum [expr {$ytop - 1.0}]]
    label $net c metal4
}

select top cell
gds write build/ampmod.gds
quit -noprompt
