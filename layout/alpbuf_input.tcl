# ------------------------------------------------------------------------------
# alpbuf_input.tcl : input stage layout from the kit's device generators
# ------------------------------------------------------------------------------

# ==============================================================================
# Sizes
# ==============================================================================

# schematic sizes (um); fingers are grouped into units below
set size_pair_w     600      ;# each half of both pairs
set size_nl         0.5      ;# NMOS pair L
set size_pls        1        ;# PMOS source half L
set size_pld        0.15     ;# PMOS drain half L
set size_clamp_w    2400     ;# clamp, each half
set size_tail_w     10       ;# tail finger W, L 1
set size_tail_l     1
set size_tail_nf    21       ;# fingers per tail half
set size_mir_lo     66.667   ;# clamp mirror lower unit W, L 4
set size_mir_up     266.667  ;# clamp mirror upper unit W
set size_mir_l      4
set size_mir_nd     4        ;# diode units
set size_mir_no     4        ;# output units
set size_dmp        {12.75 2} ;# lvt bypass diode W L
set size_rp_w       300      ;# PMOS replica halves, L 0.5
set size_rn_w       75       ;# NMOS replica halves, L 0.5
set size_ra_l       240      ;# string resistors, w 0.35
set size_rb_l       130
set size_wb         {1 8}    ;# well-bias devices W L
set size_wd         {1 4}
set size_ws         {2 4}
set size_wr         {0.42 16}

# drawing choices
set fin_w           50       ;# finger W of both pairs, clamp and PMOS replica
set fin_rn          37.5     ;# finger W of the NMOS replica
set mir_up_nf       4        ;# fingers of each mirror upper unit
set res_seg_a       6        ;# series segments of RA
set res_seg_b       3        ;# series segments of RB
set out_dir         build/layout

# ==============================================================================
# Helpers
# ==============================================================================

proc g {v} {expr {round($v * 200.0) / 200.0}}
proc u {v} {return "[g $v]um"}

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# metal1 runs 0.03 past the cut vertically, as via.5a asks of a 0.23 strip
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]}

proc selbox {type} {
    select clear
    box values -5000um -5000um 5000um 5000um
    select area $type
    set b {}
    foreach v [select bbox] {lappend b [magic::i2u $v]}
    select clear
    return $b
}

# ==============================================================================
# Device cells
# ==============================================================================

# One generator call per cell. The cell records where its diffusion strips,
# gates and gate pads fall, so the wiring below can reach them.
proc device {type w l nf {topc 1} {botc 1}} {
    set name [string map {. p} "${type}_w${w}_l${l}_n${nf}_${topc}${botc}"]
    if {[info exists ::device($name)]} {return $name}
    load $name -silent
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__${type}_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    dict set p guard 0
    dict set p topc $topc
    dict set p botc $botc
    sky130::sky130_fd_pr__${type}_draw $p

    set contact [expr {[string match pfet* $type] ? "pdiffc" : "ndiffc"}]
    lassign [selbox $contact] cx1 cy1 cx2 cy2
    set c0 [expr {$cx1 + 0.085}]
    set pitch [expr {($cx2 - 0.085 - $c0) / $nf}]
    set regions {}
    for {set j 0} {$j <= $nf} {incr j} {lappend regions [expr {$c0 + $j * $pitch}]}
    set gates {}
    set sides {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$c0 + ($k + 0.5) * $pitch}]
        if {$nf > 1 && $l < 0.26} {
            lappend sides [expr {$k % 2 ? "t" : "b"}]
        } else {
            lappend sides [expr {$topc ? "t" : "b"}]
        }
    }
    lassign [selbox polycont] px1 py1 px2 py2
    select top cell
    set bb {}
    foreach v [box values] {lappend bb [magic::i2u $v]}
    set ::device($name) [dict create regions $regions gates $gates sides $sides \
        top [expr {$py2 - 0.085}] bottom [expr {$py1 + 0.085}] \
        strip [list [expr {$cy1 - 0.06}] [expr {$cy2 + 0.06}]] bbox $bb]
    return $name
}

proc resistor {l} {
    set name [string map {. p} "res_high_po_l$l"]
    if {[info exists ::device($name)]} {return $name}
    load $name -silent
    box values 0 0 0 0
    set p [sky130::sky130_fd_pr__res_high_po_0p35_defaults]
    dict set p l $l
    dict set p guard 0
    sky130::sky130_fd_pr__res_high_po_0p35_draw $p
    lassign [selbox metal1] mx1 my1 mx2 my2
    set ::device($name) [dict create top $my2]
    return $name
}

# tap column as tall as the strips beside it, so no diffusion lies more than
# 15 um from a tap (LU.2, LU.3)
proc tapcell {diff cont h} {
    set name [string map {. p} "tap_${diff}_h$h"]
    if {[info exists ::device($name)]} {return $name}
    load $name -silent
    set y [expr {$h / 2.0}]
    rect $diff -0.085 -$y 0.085 $y
    rect locali -0.085 -$y 0.085 $y
    rect $cont -0.085 [expr {0.3 - $y}] 0.085 [expr {$y - 0.3}]
    rect mcon -0.085 [expr {0.3 - $y}] 0.085 [expr {$y - 0.3}]
    rect metal1 -0.115 -$y 0.115 $y
    set ::device($name) [dict create regions 0 gates {} sides {} top 0 bottom 0 \
        strip [list -$y $y] bbox [list -0.115 -$y 0.115 $y]]
    return $name
}

# ==============================================================================
# Rows
# ==============================================================================

# A row is a list of segments placed left to right, each segment one
# generator call with the net of every diffusion strip and every gate.
# Strips reach horizontal metal2 buses at fixed heights; gates reach
# buses above or below the row through metal1 stubs from their pads.
proc seg {type w l nf regions gates {topc 1} {botc 1}} {
    if {[llength $regions] != $nf + 1 || [llength $gates] != $nf} {
        error "segment $type nf=$nf: [llength $regions] strips, [llength $gates] gates"
    }
    return [list [device $type $w $l $nf $topc $botc] $regions $gates]
}

proc ptap {net h} {return [list [tapcell psubdiff psubdiffcont $h] $net {}]}
proc ntap {net h} {return [list [tapcell nsubdiff nsubdiffcont $h] $net {}]}

proc repeat {n list} {
    set out {}
    for {set i 0} {$i < $n} {incr i} {set out [concat $out $list]}
    return $out
}

# side of unit i in an ABBA sequence
proc side {i} {expr {($i % 4 == 0 || $i % 4 == 3) ? 1 : 2}}

set rows {}
proc row {name group buses segments {extra {}}} {
    lappend ::rows $name
    set ::row($name) [dict create group $group buses $buses segments $segments extra $extra]
}

# tail: 21 + 21 series fingers, dummies at both ends, MWB in the same well
set tail_regions [list vdd]
for {set k 0} {$k <= 2 * $size_tail_nf} {incr k} {
    lappend tail_regions [lindex {vdd st tail st} [expr {$k % 4}]]
}
lappend tail_regions tail
set tail_gates [concat vdd [repeat [expr {2 * $size_tail_nf}] pbias] tail]
row tail T {vdd 0 st 3 tail -3 wbias -6} [list \
    [seg pfet_01v8 {*}$size_wb 1 {wbias vdd} pbias 1 0] \
    [seg pfet_01v8 $size_tail_w $size_tail_l [expr {2 * $size_tail_nf + 2}] $tail_regions $tail_gates 1 0]]

# clamp: source and drain halves side by side in each unit, a tap every
# four units. Dummies in the forward-biased wells sit at the well's own
# potential: Magic gives a shorted dummy's source no area, and the model's
# junction current then ignores area and swamps the well's sink when cold.
set clamp_units [expr {int(round($size_clamp_w / (2.0 * $fin_w)))}]
proc clamp_row {units} {
    global fin_w size_pls size_pld
    set segs [list [seg pfet_01v8 $fin_w $size_pls 1 {wellp wellp} wellp]]
    for {set i 0} {$i < $units} {incr i} {
        if {$i > 0 && $i % 4 == 0} {lappend segs [ntap wellp $fin_w]}
        lappend segs [seg pfet_01v8 $fin_w $size_pls 2 {tail sc tail} {vref vref}]
        lappend segs [seg pfet_01v8 $fin_w $size_pld 2 {sc clamp sc} {vref vref}]
    }
    lappend segs [seg pfet_01v8 $fin_w $size_pls 1 {wellp wellp} wellp]
    return $segs
}
row clamp_top P {tail 15 sc 0 clamp -15 wellp 8} [clamp_row [expr {$clamp_units / 2}]]

# PMOS pair: ABBA units, side 1 on inn, side 2 on inp
set pair_units [expr {int(round($size_pair_w / (2.0 * $fin_w)))}]
set segs [list [seg pfet_01v8 $fin_w $size_pls 1 {wellp wellp} wellp]]
for {set i 0} {$i < 2 * $pair_units} {incr i} {
    set n [side $i]
    set gate [expr {$n == 1 ? "inn" : "inp"}]
    if {$i > 0 && $i % 4 == 0} {lappend segs [ntap wellp $fin_w]}
    lappend segs [seg pfet_01v8 $fin_w $size_pls 2 "tail sp$n tail" "$gate $gate"]
    lappend segs [seg pfet_01v8 $fin_w $size_pld 2 "sp$n dp$n sp$n" "$gate $gate"]
}
lappend segs [seg pfet_01v8 $fin_w $size_pls 1 {wellp wellp} wellp]
row pair P {tail 20 sp1 10 dp1 4 dp2 -4 sp2 -10 wellp 16} $segs

row clamp_bottom P {tail 15 sc 0 clamp -15 wellp 8} [clamp_row [expr {$clamp_units - $clamp_units / 2}]]

# NMOS pair: four units to a strip, each unit holding both halves of one
# side, then the NMOS replica
set units [expr {2 * int(round($size_pair_w / (2.0 * $fin_w)))}]
set segs {}
for {set first 0} {$first < $units} {incr first 4} {
    set regions ntail
    set gates {}
    if {$first == 0} {set regions {ntail ntail}; set gates ntail}
    for {set i $first} {$i < $first + 4} {incr i} {
        set n [side $i]
        set gate [expr {$n == 1 ? "inn" : "inp"}]
        lappend regions sn$n dn$n sn$n ntail
        lappend gates $gate $gate $gate $gate
    }
    if {$first + 4 >= $units} {lappend regions ntail; lappend gates ntail}
    if {$first > 0} {lappend segs [ptap vss $fin_w]}
    lappend segs [seg nfet_01v8_lvt $fin_w $size_nl [llength $gates] $regions $gates]
}
set rn_blocks [expr {int(round($size_rn_w / (2.0 * $fin_rn)))}]
lappend segs [ptap vss $fin_w] \
    [seg nfet_01v8_lvt $fin_rn $size_nl [expr {4 * $rn_blocks + 2}] \
        [concat vss vss [repeat $rn_blocks {srn vrn srn vss}] vss] \
        [concat vss [repeat [expr {4 * $rn_blocks}] vrn] vss]] \
    [ptap vss $fin_rn]
row npair N {ntail 20 sn1 10 dn1 5 sn2 -5 dn2 -10 vss 0 srn 15 vrn -15} $segs

# clamp mirror: output and diode units alternate, upper lvt halves in one
# row and lower nfet halves in the next, in the same order
set wu [g [expr {$size_mir_up / $mir_up_nf}]]
set order {}
set unit_buses {}
for {set i 0} {$i < max($size_mir_nd, $size_mir_no)} {incr i} {
    if {$i < $size_mir_no} {lappend order smo$i}
    if {$i < $size_mir_nd} {lappend order smd$i}
}
foreach net $order y {30 25 20 15 -15 -20 -25 -30} {
    if {$net ne ""} {lappend unit_buses $net $y}
}
proc upper {net} {
    global wu size_mir_l mir_up_nf
    set drain [expr {[string match smd* $net] ? "clamp" : "ntail"}]
    set r $net
    for {set k 0} {$k < $mir_up_nf} {incr k} {lappend r [expr {$k % 2 ? $net : $drain}]}
    return [seg nfet_01v8_lvt $wu $size_mir_l $mir_up_nf $r [repeat $mir_up_nf clamp]]
}
proc upper_row {nets extra} {
    global wu size_mir_l
    set dummy [seg nfet_01v8_lvt $wu $size_mir_l 1 {vss vss} vss]
    set segs [list $dummy]
    foreach net $nets {
        if {[llength $segs] > 1} {lappend segs [ptap vss $wu]}
        lappend segs [upper $net]
    }
    return [concat $segs $extra [list $dummy]]
}
set half [expr {([llength $order] + 1) / 2}]
row mirror_upper_a N [concat $unit_buses ntail 10 clamp 5 vss -5] \
    [upper_row [lrange $order 0 [expr {$half - 1}]] {}]
row mirror_upper_b N [concat $unit_buses ntail 10 clamp 5 vss -5] \
    [upper_row [lrange $order $half end] [list [ptap vss $wu] \
        [seg nfet_01v8_lvt {*}$size_dmp 1 {clamp vss} clamp]]]

set wl [g $size_mir_lo]
set segs [list [seg nfet_01v8 $wl $size_mir_l 1 {vss vss} vss 1 0]]
foreach {a b} $order {
    if {$b ne ""} {
        lappend segs [seg nfet_01v8 $wl $size_mir_l 2 "$a vss $b" {clamp clamp} 1 0]
    } else {
        lappend segs [seg nfet_01v8 $wl $size_mir_l 1 "$a vss" clamp 1 0]
    }
    lappend segs [ptap vss $wl]
}
lappend segs [seg nfet_01v8 $wl $size_mir_l 1 {vss vss} vss 1 0]
row mirror_lower N [concat $unit_buses vss 0] $segs

# well-bias sinks; their strips run down to buses under the row
row wellbias R {vss -2.2 wbias -3.0 wellp -3.8 wellr -4.6} [list \
    [ptap vss 2] \
    [seg nfet_01v8 {*}$size_wd 1 {wbias vss} wbias 1 0] \
    [seg nfet_01v8 {*}$size_ws 1 {wellp vss} wbias 1 0] \
    [seg nfet_01v8 {*}$size_wr 1 {wellr vss} wbias 1 0] \
    [ptap vss 2]]

# PMOS replica in its own well, right of the resistor string
set rp_units [expr {int(round($size_rp_w / (2.0 * $fin_w)))}]
set dummy_rp [seg pfet_01v8 $fin_w $size_nl 1 {wellr wellr} wellr]
row replica R {vrp -21 vref -23.2 vrn 23.2 vdd 0 srp 10 wellr -10} [list $dummy_rp \
    [seg pfet_01v8 $fin_w $size_nl [expr {4 * $rp_units}] \
        [concat vdd [repeat $rp_units {srp vrp srp vdd}]] [repeat [expr {4 * $rp_units}] vrp]] \
    $dummy_rp] {vrp vref vrn}
set ra_cell [resistor [g [expr {$size_ra_l / double($res_seg_a)}]]]
set rb_cell [resistor [g [expr {$size_rb_l / double($res_seg_b)}]]]

# ==============================================================================
# Routing plan
# ==============================================================================

set pitch_bus 0.8
set gap_row   1.5
set res_pitch 1.2
set res_room  [expr {($res_seg_a + $res_seg_b) * $res_pitch + 6.0}]
set ports     {inp inn dn1 dn2 dp1 dp2 sn2 sp2 vdd vss pbias}

# ring margin of each group, its column, and the nets its rings tie to
array set margin {T 2.0 P 6.0 R 5.0 N 5.0}
array set column {T 0 P 0 R 0 N 1}
array set ringnets {T vdd P {wellp vss vdd} R {vss wellr} N vss}

# vertical extent of each row around its centre line, and its gate buses
set buses_of [dict create]
foreach name $rows {
    set top 0; set bottom 0; set ntop {}; set nbot {}; set nets [dict get $row($name) extra]
    foreach s [dict get $row($name) segments] {
        lassign $s cell regions gates
        set d $device($cell)
        lassign [dict get $d strip] s1 s2
        set top [expr {max($top, $s2)}]
        set bottom [expr {min($bottom, $s1)}]
        foreach net $regions {if {$net ni $nets} {lappend nets $net}}
        foreach gate $gates side [dict get $d sides] {
            if {$side eq "t"} {
                set top [expr {max($top, [dict get $d top])}]
                if {$gate ni $ntop} {lappend ntop $gate}
            } else {
                set bottom [expr {min($bottom, [dict get $d bottom])}]
                if {$gate ni $nbot} {lappend nbot $gate}
            }
        }
    }
    foreach net [concat $nets $ntop $nbot] {dict incr buses_of $net}
    set busy [dict values [dict get $row($name) buses]]
    dict set row($name) padtop $top
    dict set row($name) padbot $bottom
    dict set row($name) gtop $ntop
    dict set row($name) gbot $nbot
    dict set row($name) above [expr {max($top + $pitch_bus * ([llength $ntop] + 0.6), [tcl::mathfunc::max {*}$busy] + 0.6)}]
    dict set row($name) below [expr {min($bottom - $pitch_bus * ([llength $nbot] + 0.6), [tcl::mathfunc::min {*}$busy] - 0.6)}]
}
foreach grp {T P R N} {foreach net $ringnets($grp) {dict incr buses_of $net}}

# a net gets a metal3 track in the channel when it has more than one bus or
# is a port
set tracks {}
dict for {net n} $buses_of {
    if {$n > 1 || $net in $ports} {lappend tracks $net}
}
set tracks [lsort $tracks]

# ==============================================================================
# Placement
# ==============================================================================

file mkdir $out_dir
load alpbuf_input -silent
box values 0 0 0 0

# rows of the left column first; the channel goes right of them
set ycursor(0) 0
set ycursor(1) 0
set xstart(0) 0
set order_left {}
set order_right {}
foreach name $rows {
    if {$column([dict get $row($name) group]) == 0} {lappend order_left $name} else {lappend order_right $name}
}
foreach name [concat $order_left $order_right] {
    set r $row($name)
    set grp [dict get $r group]
    set col $column($grp)
    if {$col == 1 && ![info exists xstart(1)]} {
        set channel 0
        foreach g [array names box] {
            set channel [expr {max($channel, [dict get $box($g) right] + $margin($g) + 3.0)}]
        }
        set xstart(1) [expr {$channel + [llength $tracks] + 3.0 + $margin(N)}]
    }
    set y $ycursor($col)
    if {![info exists box($grp)]} {
        if {[info exists last($col)]} {set y [expr {$y - $margin($last($col)) - 3.0 - $margin($grp)}]}
        set last($col) $grp
        set box($grp) [dict create top $y left $xstart($col) right $xstart($col)]
    } else {
        set y [expr {$y - $gap_row}]
    }
    if {$name eq "replica"} {set y [expr {$y - 2.0}]}
    set yc [expr {$y - [dict get $r above]}]
    dict set row($name) yc $yc
    set x0 [expr {$xstart($col) + ($name eq "replica" ? $res_room : 0)}]
    set x $x0
    set placed {}
    foreach s [dict get $r segments] {
        lassign $s cell regions gates
        lassign [dict get $device($cell) bbox] bx1 by1 bx2 by2
        set ox [g [expr {$x - $bx1}]]
        box values 0 0 0 0
        box position [u $ox] [u $yc]
        getcell $cell child 0 0
        lappend placed [list $cell $ox $regions $gates]
        set x [expr {$ox + $bx2 + 0.6}]
    }
    dict set row($name) placed $placed
    dict set row($name) left $x0
    dict set row($name) right [expr {$x - 0.6}]
    dict set box($grp) right [expr {max([dict get $box($grp) right], $x - 0.6)}]
    set ycursor($col) [expr {$yc + [dict get $r below]}]
    dict set box($grp) bottom $ycursor($col)
}

# ==============================================================================
# Wiring
# ==============================================================================

set hooks [dict create]
set ties {}
proc hook {row net x} {dict lappend ::hooks "$row $net" $x}

foreach name $rows {
    set r $row($name)
    set yc [dict get $r yc]
    set buses [dict get $r buses]
    foreach p [dict get $r placed] {
        lassign $p cell ox regions gates
        set d $device($cell)
        lassign [dict get $d strip] s1 s2

        # strips: a via where the bus crosses, or a metal1 run to a bus
        # outside the strip (only on the side without gate pads)
        foreach net $regions rx [dict get $d regions] {
            if {![dict exists $buses $net]} {error "row $name: no bus for $net"}
            set x [expr {$ox + $rx}]
            set yb [expr {$yc + [dict get $buses $net]}]
            set y1 [expr {$yc + $s1}]
            set y2 [expr {$yc + $s2}]
            if {$yb > $y2 - 0.16} {
                rect metal1 [expr {$x - 0.13}] [expr {$y2 - 0.3}] [expr {$x + 0.13}] [expr {$yb + 0.16}]
            } elseif {$yb < $y1 + 0.16} {
                rect metal1 [expr {$x - 0.13}] [expr {$yb - 0.16}] [expr {$x + 0.13}] [expr {$y1 + 0.3}]
            }
            via1 $x $yb
            hook $name $net $x
        }

        # gate pads to the gate buses
        foreach net $gates gx [dict get $d gates] side [dict get $d sides] {
            set x [expr {$ox + $gx}]
            if {$side eq "t"} {
                set py [expr {$yc + [dict get $d top]}]
                set i [lsearch [dict get $r gtop] $net]
                set yb [expr {$yc + [dict get $r padtop] + $pitch_bus * ($i + 1)}]
            } else {
                set py [expr {$yc + [dict get $d bottom]}]
                set i [lsearch [dict get $r gbot] $net]
                set yb [expr {$yc + [dict get $r padbot] - $pitch_bus * ($i + 1)}]
            }
            rect metal1 [expr {$x - 0.13}] $py [expr {$x + 0.13}] $yb
            via1 $x $yb
            lappend gbus($name) [list $net $yb $x]
        }
    }
}

# resistor string left of the PMOS replica, segments joined end to end
set r $row(replica)
set yc [dict get $r yc]
set x [expr {[dict get $r left] - $res_room + 2.0}]
set ends {}
foreach cell [concat [repeat $res_seg_a $ra_cell] [repeat $res_seg_b $rb_cell]] {
    box values 0 0 0 0
    box position [u $x] [u $yc]
    getcell $cell child 0 0
    lappend ends [list $x [dict get $device($cell) top]]
    set x [expr {$x + $res_pitch}]
}
for {set i 0} {$i < [llength $ends] - 1} {incr i} {
    lassign [lindex $ends $i] xa ta
    lassign [lindex $ends [expr {$i + 1}]] xb tb
    set sign [expr {$i % 2 ? -1 : 1}]
    set lo [expr {max($ta, $tb) - 2.0}]
    set hi [expr {min($ta, $tb) - 0.05}]
    rect metal1 [expr {$xa - 0.125}] [expr {$yc + $sign * $lo}] [expr {$xb + 0.125}] [expr {$yc + $sign * $hi}]
}
set buses [dict get $r buses]
foreach {index net} [list 0 vrp $res_seg_a vref end vrn] {
    set xa [lindex $ends $index 0]
    via1 $xa [expr {$yc + [dict get $buses $net]}]
    hook replica $net $xa
}

# ==============================================================================
# Wells and rings
# ==============================================================================

# tap ring on a centre-line rectangle: diffusion, contacts, li, metal1
proc ring {x1 y1 x2 y2 diff cont} {
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $diff [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect locali [expr {$a - 0.085}] [expr {$b - 0.085}] [expr {$c + 0.085}] [expr {$d + 0.085}]
        rect metal1 [expr {$a - 0.13}] [expr {$b - 0.13}] [expr {$c + 0.13}] [expr {$d + 0.13}]
    }
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        rect $cont [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
        rect mcon [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
    }
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        rect $cont [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
        rect mcon [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
    }
}

proc frame {layer x1 y1 x2 y2 w} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $w}]
    rect $layer $x1 [expr {$y2 - $w}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $w}] $y2
    rect $layer [expr {$x2 - $w}] $y1 $x2 $y2
}

# a ring reaches its track from the side that faces the channel
proc tie {net col xl xr y} {
    set x [expr {$col == 0 ? $xr : $xl}]
    via1 $x $y
    lappend ::ties [list $net $x $y]
}

proc grow {b d} {
    lassign $b x1 y1 x2 y2
    return [list [expr {$x1 - $d}] [expr {$y1 - $d}] [expr {$x2 + $d}] [expr {$y2 + $d}]]
}
foreach grp {T P R N} {
    set gb($grp) [list [dict get $box($grp) left] [dict get $box($grp) bottom] [dict get $box($grp) right] [dict get $box($grp) top]]
}

# tail well, tied to vdd
rect nwell {*}[grow $gb(T) 2.0]
ring {*}[grow $gb(T) 1.0] nsubdiff nsubdiffcont
lassign [grow $gb(T) 1.0] x1 y1 x2 y2
tie vdd 0 $x1 $x2 [expr {$y2 - 0.5}]

# PMOS pair and clamp: wellp with its tap ring, then the substrate ring and
# the vdd n-well ring that collect the forward-biased well's injection
rect nwell {*}[grow $gb(P) 1.6]
ring {*}[grow $gb(P) 0.8] nsubdiff nsubdiffcont
ring {*}[grow $gb(P) 2.6] psubdiff psubdiffcont
frame nwell {*}[grow $gb(P) 5.8] 1.6
ring {*}[grow $gb(P) 5.0] nsubdiff nsubdiffcont
lassign $gb(P) x1 y1 x2 y2
tie wellp 0 [expr {$x1 - 0.8}] [expr {$x2 + 0.8}] [expr {$y2 + 0.4}]
tie vss 0 [expr {$x1 - 2.6}] [expr {$x2 + 2.6}] [expr {$y2 + 1.9}]
tie vdd 0 [expr {$x1 - 5.0}] [expr {$x2 + 5.0}] [expr {$y2 + 3.7}]

# NMOS rows in their substrate ring
ring {*}[grow $gb(N) 4.0] psubdiff psubdiffcont
lassign $gb(N) x1 y1 x2 y2
tie vss 1 [expr {$x1 - 4.0}] [expr {$x2 + 4.0}] [expr {$y2 + 2.0}]

# well-bias sinks and the clamp reference in another, the replica's own
# well inside it
ring {*}[grow $gb(R) 4.0] psubdiff psubdiffcont
lassign $gb(R) x1 y1 x2 y2
tie vss 0 [expr {$x1 - 4.0}] [expr {$x2 + 4.0}] [expr {$y2 + 2.0}]
set r $row(replica)
set rb [list [dict get $r left] [expr {[dict get $r yc] + [dict get $r below]}] \
            [dict get $r right] [expr {[dict get $r yc] + [dict get $r above]}]]
rect nwell {*}[grow $rb 1.6]
ring {*}[grow $rb 0.8] nsubdiff nsubdiffcont
lassign $rb x1 y1 x2 y2
tie wellr 0 [expr {$x1 - 0.8}] [expr {$x2 + 0.8}] [expr {$y2 + 0.4}]

# ==============================================================================
# Buses and the routing channel
# ==============================================================================

proc track_x {net} {expr {$::channel + 0.5 + [lsearch $::tracks $net]}}
proc via3 {x y} {rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]}

# A bus runs over its hooks and on to its net's track, if it has one. The
# right column's buses cross the channel in metal4, so they never meet the
# left column's metal2 buses there.
proc bus {net yb xs} {
    set right [expr {[tcl::mathfunc::min {*}$xs] > $::channel}]
    if {$net in $::tracks} {
        set xt [track_x $net]
        dict lappend ::track_y $net $yb
        if {$right} {
            set xe [expr {$::channel + [llength $::tracks] + 1.5}]
            lappend xs [expr {$xe + 1.0}]
            via2 [expr {$xe + 1.0}] $yb
            rect metal3 [expr {$xe - 0.2}] [expr {$yb - 0.2}] [expr {$xe + 1.2}] [expr {$yb + 0.2}]
            via3 $xe $yb
            rect metal4 [expr {$xt - 0.2}] [expr {$yb - 0.2}] [expr {$xe + 0.2}] [expr {$yb + 0.2}]
            via3 $xt $yb
        } else {
            lappend xs [expr {$xt - 0.1}] [expr {$xt + 0.1}]
            via2 $xt $yb
        }
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    rect metal2 $x1 [expr {$yb - 0.2}] $x2 [expr {$yb + 0.2}]
}

set track_y [dict create]
dict for {key xs} $hooks {
    lassign $key name net
    bus $net [expr {[dict get $row($name) yc] + [dict get $row($name) buses $net]}] $xs
}
foreach name $rows {
    if {![info exists gbus($name)]} continue
    set groups [dict create]
    foreach b $gbus($name) {
        lassign $b net yb x
        dict lappend groups "$net $yb" $x
    }
    dict for {key xs} $groups {bus {*}$key $xs}
}
foreach t $ties {
    lassign $t net x y
    bus $net $y [list $x]
}

dict for {net ys} $track_y {
    set xt [track_x $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.4}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
    rect metal3 [expr {$xt - 0.25}] $y1 [expr {$xt + 0.25}] $y2
}
foreach net $ports {
    if {![dict exists $track_y $net]} {error "port $net has no track"}
    set xt [track_x $net]
    set ym [expr {[tcl::mathfunc::max {*}[dict get $track_y $net]] + 0.2}]
    box values [u [expr {$xt - 0.25}]] [u [expr {$ym - 0.2}]] [u [expr {$xt + 0.25}]] [u $ym]
    label $net c metal3
}

# ==============================================================================
# Output
# ==============================================================================

select top cell
set bb {}
foreach v [box values] {lappend bb [magic::i2u $v]}
puts "alpbuf_input: [format %.2f [expr {[lindex $bb 2] - [lindex $bb 0]}]] x [format %.2f [expr {[lindex $bb 3] - [lindex $bb 1]}]] um, [llength $tracks] tracks"
gds write $out_dir/alpbuf_input.gds
quit -noprompt
