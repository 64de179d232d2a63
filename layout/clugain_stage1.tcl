# clugain_stage1 layout from the kit's device generators, run by make layout from the project root

# sizes, those of xschem/clugain_stage1.sch, where each has its reason beside the device
#                 model         w(um)  l(um)  fingers  units
set size(pair)  {sg13_lv_nmos   200    0.5    20       4}
set size(tail)  {sg13_lv_nmos   720    3      80       16}
set size(bleed) {sg13_lv_pmos   240    1      24       4}
set size(ms1)   {sg13_lv_nmos   20     0.13   2        2}
set size(ms2)   {sg13_lv_nmos   80     0.13   8        2}
set size(ms3)   {sg13_lv_nmos   400    0.13   40       2}
#                 w(um)  l(um)  segments (RS0 is drawn as two series halves)
set size(rl)    {1      360    10}
set size(rs0)   {1      465    24}
set size(rs1)   {1      127.3  4}
set size(rs2)   {1      35.9   2}

# spacing (um)
set gap 0.6
set strip 0.8
set ntap 1.0
set pitch 1.2
set stub 0.7

file mkdir build/layout
cd build/layout
drc off
crashbackups stop
load clugain_stage1

# geometry helpers

proc um {value} { format %.3fum [expr {round($value / 0.005) * 0.005}] }

proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc finger {model} { lassign $::size($model) type w l fingers units; expr {double($w) / $fingers} }
proc unit_fingers {model} { lassign $::size($model) type w l fingers units; expr {$fingers / $units} }
proc length {model} { lindex $::size($model) 2 }
proc width {l nf} { expr {$nf * ($l + 0.38) + 0.3} }
proc unit_width {model} { width [length $model] [unit_fingers $model] }

# tap strip, contacts inset, metal1 over all
proc tap {kind x0 y0 x1 y1} {
    rect ${kind}d $x0 $y0 $x1 $y1
    rect ${kind}c [expr {$x0 + 0.15}] [expr {$y0 + 0.15}] [expr {$x1 - 0.15}] [expr {$y1 - 0.15}]
    rect metal1 $x0 $y0 $x1 $y1
}

# Tracks are metal2 runs at named levels. Each net on a level spans the vias dropped on it.
proc level {name y0 y1} { set ::level($name) [list $y0 $y1] }

proc via {name net x half} {
    lassign $::level($name) y0 y1
    rect via1 [expr {$x - $half}] [expr {$y0 + 0.06}] [expr {$x + $half}] [expr {$y1 - 0.06}]
    reach $name $net [expr {$x - $half}]
    reach $name $net [expr {$x + $half}]
}

proc reach {name net x} {
    set key $name|$net
    if {[info exists ::span($key)]} {
        lassign $::span($key) a b
        set ::span($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        set ::span($key) [list $x $x]
    }
}

# A metal1 stub from y down or up to the far edge of its level, with its via.
proc stub {name net x y} {
    lassign $::level($name) y0 y1
    set half [expr {$::stub / 2}]
    if {$y > $y1} { rect metal1 [expr {$x - $half}] $y0 [expr {$x + $half}] $y } \
    else { rect metal1 [expr {$x - $half}] $y [expr {$x + $half}] $y1 }
    via $name $net $x $half
}

proc tracks {} {
    foreach key [array names ::span] {
        lassign [split $key |] name net
        lassign $::level($name) y0 y1
        lassign $::span($key) x0 x1
        rect metal2 [expr {$x0 - 0.1}] $y0 [expr {$x1 + 0.1}] $y1
        lappend ::drawn($net) [list [expr {$x0 - 0.1}] $y0 [expr {$x1 + 0.1}] $y1]
    }
}

# A metal3 riser with via2 wherever it crosses a track of its own net.
proc riser {net x y0 y1 {w 1.6}} {
    set x0 [expr {$x - $w / 2}]
    set x1 [expr {$x + $w / 2}]
    rect metal3 $x0 $y0 $x1 $y1
    foreach run $::drawn($net) {
        lassign $run a b c d
        if {$a <= $x0 && $c >= $x1 && $b >= $y0 && $d <= $y1} {
            rect via2 [expr {$x0 + 0.06}] [expr {$b + 0.06}] [expr {$x1 - 0.06}] [expr {$d - 0.06}]
        }
    }
}

# via1 and via2 stacked on a metal1 plate, for a metal3 riser
proc lift {x y} {
    rect metal2 [expr {$x - 0.5}] [expr {$y - 0.3}] [expr {$x + 0.5}] [expr {$y + 0.3}]
    rect via1 [expr {$x - 0.45}] [expr {$y - 0.25}] [expr {$x + 0.45}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.45}] [expr {$y - 0.25}] [expr {$x + 0.45}] [expr {$y + 0.25}]
}

# The generators place a cell by its bounding box, which reaches 0.18 um (poly) or 0.37 um
# (gate contact) below the diffusion and takes 0.31 um of well around a PMOS. The offsets
# below put the diffusion's lower left corner at x y.
proc fet {name model nf x y side} {
    lassign $::size($model) type w l
    set dx 0
    set dy [expr {$side eq "top" ? 0.18 : 0.37}]
    if {$type eq "sg13_lv_pmos"} {
        set dx 0.31
        set dy [expr {$side eq "top" ? 0.31 : 0.37}]
    }
    box [um [expr {$x - $dx}]] [um [expr {$y - $dy}]] [um [expr {$x - $dx}]] [um [expr {$y - $dy}]]
    magic::gencell sg13g2::$type $name w [finger $model] l $l nf $nf \
        viasrc 0 viadrn 0 viagate 0 topc [expr {$side eq "top"}] botc [expr {$side ne "top"}]
}

# One row of units {name model fingers even-net odd-net gate-net}, left edge at x.
# Supply stripes run to the tap on the side away from the gates. The others drop a via on
# the row's level for their net. Returns {name x width gate bar-centre} for each unit.
proc row {tag x y side units} {
    set placed {}
    foreach unit $units {
        lassign $unit name model nf even odd gate
        set l [length $model]
        set w [finger $model]
        set wide [width $l $nf]
        fet $name $model $nf $x $y $side
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$x + 0.15 + $k * ($l + 0.38)}]
            set net [expr {$k % 2 ? $odd : $even}]
            if {$net in {vss vdd} && $side eq "top"} {
                rect metal1 [expr {$xs - 0.13}] [expr {$y - $::gap - 0.3}] [expr {$xs + 0.13}] [expr {$y + 0.3}]
            } elseif {$net in {vss vdd}} {
                rect metal1 [expr {$xs - 0.13}] [expr {$y + $w - 0.3}] [expr {$xs + 0.13}] [expr {$y + $w + $::gap + 0.3}]
            } else {
                via $tag.$net $net $xs 0.1
            }
        }
        # gate bar, and for a dummy a comb onto its own stripes
        if {$side eq "top"} {
            lassign [list [expr {$y + $w + 0.14}] [expr {$y + $w + 0.5}] [expr {$y + $w - 0.5}]] b0 b1 c0
            set c1 $b1
        } else {
            lassign [list [expr {$y - 0.5}] [expr {$y - 0.14}] [expr {$y + 0.5}]] b0 b1 c1
            set c0 $b0
        }
        rect metal1 [expr {$x + 0.02}] $b0 [expr {$x + $wide - 0.02}] $b1
        if {$gate in {vss vdd}} { rect metal1 [expr {$x + 0.02}] $c0 [expr {$x + $wide - 0.02}] $c1 }
        lappend placed [list $name $x $wide $gate [expr {($b0 + $b1) / 2}]]
        set x [expr {$x + $wide + $::gap}]
    }
    return $placed
}

# Row width and the left edge that centres it on x = 0.
proc centred {model units dummy} {
    set l [length $model]
    set total [expr {2 * [width $l $dummy] + $units * [unit_width $model] + ($units + 1) * $::gap}]
    expr {-$total / 2}
}

# Two resistors in an A B B A bank, each in straight segments in series, with a dummy
# segment at either end. Terminal nets drop onto the named bottom levels, and inner nodes
# jump on level JA or JB, in the bottom band or just above the tops. Each dummy has its heads
# joined over its body and is tied to its supply, so that LVS drops it as a shorted device.
# Returns the right edge.
proc bank {tag x yb model parts a b bottom supply} {
    lassign $::size($model) w l count
    set count [expr {$count / $parts}]
    if {$count % 2} { error "$model: each resistor needs an even number of segments" }
    set len [expr {double($l) / $parts / $count}]
    set top [expr {$yb + $len + 0.2}]
    level $tag.JA [expr {$top + 0.35}] [expr {$top + 1.95}]
    level $tag.JB [expr {$top + 2.25}] [expr {$top + 3.85}]
    set last [expr {2 * $count + 1}]
    set seen(A) 0
    set seen(B) 0
    for {set p 0} {$p <= $last} {incr p} {
        set xc [expr {$x + 0.5 + $::pitch * $p}]
        set name ${tag}_dummy$p
        if {$p > 0 && $p < $last} {
            set side [expr {($p - 1) % 4 in {0 3} ? "A" : "B"}]
            lassign [expr {$side eq "A" ? $a : $b}] res start end
            set i $seen($side)
            incr seen($side)
            set name ${res}_$i
        }
        box [um [expr {$xc - $w / 2.0}]] [um [expr {$yb - 0.35}]] [um [expr {$xc - $w / 2.0}]] [um [expr {$yb - 0.35}]]
        magic::gencell sg13g2::rsil $name w $w l $len bar 0 guard 0 vias 0
        if {$p == 0 || $p == $last} {
            rect metal1 [expr {$xc - $::stub / 2}] [expr {$yb - 0.2}] [expr {$xc + $::stub / 2}] $top
            if {[lindex $supply 0] eq "level"} {
                stub [lindex $supply 1] [lindex $supply 2] $xc [expr {$yb - 0.2}]
            } else {
                rect metal1 [expr {$xc - $::stub / 2}] [lindex $supply 1] [expr {$xc + $::stub / 2}] $yb
            }
            continue
        }
        set nodes {}
        foreach k [list $i [expr {$i + 1}]] {
            lappend nodes [expr {$k == 0 ? $start : $k == $count ? $end : "$res.$k"}]
        }
        if {$i % 2} { set nodes [lreverse $nodes] }
        lassign $nodes low high
        if {[dict exists $bottom $low]} { stub [dict get $bottom $low] $low $xc [expr {$yb - 0.2}] } \
        else { stub [dict get $bottom J$side] $low $xc [expr {$yb - 0.2}] }
        stub $tag.J$side $high $xc $top
    }
    set ::top($tag) [lindex $::level($tag.JB) 1]
    return [expr {$x + ($last + 1) * $::pitch}]
}

proc bank_width {model parts} {
    lassign $::size($model) w l count
    expr {(2 * $count / $parts + 2) * $::pitch}
}

proc label_at {text layer x y {port ""}} {
    box [um $x] [um $y] [um $x] [um $y]
    label $text c $layer
    if {$port ne ""} {
        select area label
        port make $port
    }
}

# Two rows of four units, A B A B over B A B A, with a dummy at each end: a matched pair of
# devices whose sources sit on rail and whose drains are a and b.
proc cross_rows {kind tags ys rail gate a b} {
    set n [unit_fingers $kind]
    set x [centred $kind 4 1]
    set rows {}
    foreach tag $tags y $ys side {top bottom} order [list [list $a $b] [list $b $a]] {
        lassign $order first second
        lappend rows [row $tag $x $y $side [list [list ${tag}d0 $kind 1 $rail $rail $rail] \
            [list ${tag}a $kind $n $rail $first $gate] [list ${tag}b $kind $n $rail $second $gate] \
            [list ${tag}c $kind $n $rail $first $gate] [list ${tag}e $kind $n $rail $second $gate] \
            [list ${tag}d1 $kind 1 $rail $rail $rail]]]
    }
    return $rows
}

# gate plate between two facing rows, and their end dummies' combs joined. Left 0.2 um apart
# the combs would break the wide-metal space on Metal1 (0.22 um beside a line wider than 0.3 um),
# which the kit's deck passed between two wide lines.
proc plates {lower upper} {
    set x0 [lindex $lower 1 1]
    set x1 [expr {[lindex $lower end-1 1] + [lindex $lower end-1 2]}]
    rect metal1 [expr {$x0 + 0.02}] [expr {[lindex $lower 1 4] - 0.18}] [expr {$x1 - 0.02}] [expr {[lindex $upper 1 4] + 0.18}]
    foreach index {0 end} {
        lassign [lindex $lower $index] - x wide - y0
        lassign [lindex $upper $index] - - - - y1
        rect metal1 [expr {$x + 0.02}] [expr {$y0 - 0.18}] [expr {$x + $wide - 0.02}] [expr {$y1 + 0.18}]
    }
    expr {([lindex $lower 1 4] + [lindex $upper 1 4]) / 2}
}

# Row tracks run over every active unit, so both nets of a pair see the same length
# and every riser lands.
proc cover {tag units nets} {
    set x0 [expr {[lindex $units 1 1] + 0.1}]
    set x1 [expr {[lindex $units end-1 1] + [lindex $units end-1 2] - 0.1}]
    foreach net $nets {
        reach $tag.$net $net $x0
        reach $tag.$net $net $x1
    }
}

# rows, bottom to top: four pairs of tail rows, the switches, the input pair, the bleeds

set tail_w [finger tail]
set tail_tags {{t1 t2} {t3 t4} {t5 t6} {t7 t8}}
set strips {}
set y 0
foreach tags $tail_tags {
    lappend strips $y
    set tail_y([lindex $tags 0]) [expr {$y + $strip + $gap}]
    set tail_y([lindex $tags 1]) [expr {$y + $strip + $gap + $tail_w + 1.2}]
    set y [expr {$tail_y([lindex $tags 1]) + $tail_w + $gap}]
}
set sw_strip $y
lappend strips $sw_strip
set ms_y [expr {$sw_strip + $strip + 1.0}]
set s2_y [expr {$ms_y + [finger ms3] + $gap}]
set pa1_y [expr {$s2_y + $strip + $gap}]
set pa2_y [expr {$pa1_y + [finger pair] + 3.15}]
set s3_y [expr {$pa2_y + [finger pair] + $gap}]

# track levels of the tails and the pair
foreach tags $tail_tags {
    foreach tag $tags {
        level $tag.sp [expr {$tail_y($tag) + 0.35}] [expr {$tail_y($tag) + 2.3}]
        level $tag.sn [expr {$tail_y($tag) + 2.7}] [expr {$tail_y($tag) + 4.65}]
    }
}
foreach tag {pa1 pa2} {
    foreach {net lo hi} {outp 0.4 1.4  sp 2.2 4.1  sn 5.9 7.8  outn 8.6 9.6} {
        level $tag.$net [expr {[set ${tag}_y] + $lo}] [expr {[set ${tag}_y] + $hi}]
    }
}
level gates.inp [expr {$pa1_y + [finger pair] + 0.85}] [expr {$pa1_y + [finger pair] + 1.45}]
level gates.inn [expr {$pa1_y + [finger pair] + 1.75}] [expr {$pa1_y + [finger pair] + 2.35}]

# The degeneration's tracks lie over the switch row, sp and sn nearest the resistor heads and
# wide, the switch nodes next. The inner jumps of the resistors take the two lowest levels,
# which only the resistors' stubs reach.
foreach {nets lo hi} {{JB} 0.2 1.1  {JA} 1.36 2.26  {d1n d2n} 2.52 4.02  {d1p d2p mid} 4.28 5.78
                      {sn} 6.04 7.84  {sp} 8.1 9.9} {
    foreach net $nets { level ms.$net [expr {$ms_y + $lo}] [expr {$ms_y + $hi}] }
}

# tails, A B A B over B A B A in four pairs of rows, dummies at the ends
set tails {}
foreach tags $tail_tags {
    lappend tails {*}[cross_rows tail $tags [list $tail_y([lindex $tags 0]) $tail_y([lindex $tags 1])] vss vbn sp sn]
}

# Switches: MS3 in two mirrored halves centred on x = 0. MS2 and MS1 are each split into
# mirrored halves on either side of their own resistor bank, so that both switch nodes see
# the same diffusion and the same track.
set n3 [unit_fingers ms3]
set w3 [width [length ms3] $n3]
set ms3 [row ms [expr {-$w3 - $gap / 2}] $ms_y bottom [list \
    [list ms3a ms3 $n3 sp sn sw2] [list ms3b ms3 $n3 sn sp sw2]]]

set yb [expr {$ms_y + [finger ms3] + $gap + 0.35}]
set degeneration {sp ms.sp sn ms.sn d1p ms.d1p d1n ms.d1n d2p ms.d2p d2n ms.d2n mid ms.mid JA ms.JA JB ms.JB}
set tie [list metal1 [expr {$sw_strip + 0.1}]]
# Each switch is split in mirrored halves on either side of its resistor bank, and the halves'
# gate bars are joined in metal2 under the bank.
proc switched_bank {x switch res plus minus line} {
    global ms_y yb degeneration tie
    set n [unit_fingers $switch]
    set first [row ms $x $ms_y bottom [list [list ${switch}a $switch $n $plus $minus $line]]]
    set x [expr {$x + [unit_width $switch] + 1.0}]
    set x [bank $res $x $yb $res 1 [list ${res}p sp $plus] [list ${res}n sn $minus] $degeneration $tie]
    set x [expr {$x + 1.0}]
    set second [row ms $x $ms_y bottom [list [list ${switch}b $switch $n $minus $plus $line]]]

    lassign [lindex $first 0] - a wide - yc
    lassign [lindex $second 0] - b
    rect metal2 [expr {$a + 0.1}] [expr {$yc - 0.2}] [expr {$b + $wide - 0.1}] [expr {$yc + 0.2}]
    foreach xc [list [expr {$a + $wide / 2}] [expr {$b + $wide / 2}]] {
        rect via1 [expr {$xc - 0.3}] [expr {$yc - 0.1}] [expr {$xc + 0.3}] [expr {$yc + 0.1}]
    }
    return [list [expr {$x + [unit_width $switch]}] $first]
}
lassign [switched_bank [expr {$w3 + $gap / 2 + 1.5}] ms2 rs2 d2p d2n sw1] x ms2a
lassign [switched_bank [expr {$x + 1.5}] ms1 rs1 d1p d1n sw0] right ms1a

# RS0 left of the pair, its sp and sn ends nearest the centre
set x [expr {-$w3 - $gap / 2 - 2.5 - [bank_width rs0 2]}]
set left $x
bank rs0 $x $yb rs0 2 {rs0a mid sp} {rs0b mid sn} $degeneration $tie

lassign [lindex $ms3 0] - a
lassign [lindex $ms3 1] - b wide - yc
rect metal1 [expr {$a + 0.02}] [expr {$yc - 0.18}] [expr {$b + $wide - 0.02}] [expr {$yc + 0.18}]

# input pair, A B B A over B A A B, with the units right of centre mirrored
set n [unit_fingers pair]
set x [centred pair 4 1]
set pair1 [row pa1 $x $pa1_y top [list [list pa1d0 pair 1 vss vss vss] \
    [list pa1a pair $n sp outn inp] [list pa1b pair $n sn outp inn] \
    [list pa1c pair $n outp sn inn] [list pa1e pair $n outn sp inp] [list pa1d1 pair 1 vss vss vss]]]
set pair2 [row pa2 $x $pa2_y bottom [list [list pa2d0 pair 1 vss vss vss] \
    [list pa2a pair $n sn outp inn] [list pa2b pair $n sp outn inp] \
    [list pa2c pair $n outn sp inp] [list pa2e pair $n outp sn inn] [list pa2d1 pair 1 vss vss vss]]]

# Gate stubs of the two pair rows sit 1 um either side of the unit centre, so that a
# stub crossing the other net's track never meets the stub from the other row.
foreach unit [lrange $pair1 1 end-1] {
    lassign $unit name x wide gate yb_gate
    stub gates.$gate $gate [expr {$x + $wide / 2 - 1.0}] $yb_gate
}
foreach unit [lrange $pair2 1 end-1] {
    lassign $unit name x wide gate yb_gate
    stub gates.$gate $gate [expr {$x + $wide / 2 + 1.0}] $yb_gate
}

# the output band clears the tallest resistor bank
set band_y [expr {max($s3_y + $strip + 0.3, max($top(rs0), $top(rs1), $top(rs2)) + 0.6)}]
foreach {net lo hi} {outp 0 1  JA 1.3 2.3  outn 2.6 3.6  JB 3.9 4.9} {
    level band.$net [expr {$band_y + $lo}] [expr {$band_y + $hi}]
}
set n0_y [expr {$band_y + 5.2}]
set p1_y [expr {$n0_y + $ntap + $gap}]
set p2_y [expr {$p1_y + [finger bleed] + 1.2}]
set n1_y [expr {$p2_y + [finger bleed] + $gap}]
level band.vdd $n0_y [expr {$n0_y + $ntap}]
foreach tag {p1 p2} {
    level $tag.outp [expr {[set ${tag}_y] + 0.4}] [expr {[set ${tag}_y] + 1.4}]
    level $tag.outn [expr {[set ${tag}_y] + 8.6}] [expr {[set ${tag}_y] + 9.6}]
}

# bleeds, A B A B over B A B A in one well
lassign [cross_rows bleed {p1 p2} [list $p1_y $p2_y] vdd vbp outp outn] bleed1 bleed2

foreach {tags} $tail_tags {lower upper} [lrange $tails 0 end] {
    cover [lindex $tags 0] $lower {sp sn}
    cover [lindex $tags 1] $upper {sp sn}
}
foreach {tag units nets} [list pa1 $pair1 {sp sn outp outn} pa2 $pair2 {sp sn outp outn} \
        p1 $bleed1 {outp outn} p2 $bleed2 {outp outn}] {
    cover $tag $units $nets
}

set vbn_y {}
foreach {lower upper} $tails { lappend vbn_y [plates $lower $upper] }
set vbp_y [plates $bleed1 $bleed2]

# substrate ring around the tails and switches, a strip over each pair of tail rows, and
# strips under and over the input pair
set edge [expr {max(-$left, $right) + $gap + $strip}]
set xl [expr {-$edge}]
foreach y $strips { tap ps $xl $y $edge [expr {$y + $strip}] }
tap ps $xl 0 [expr {$xl + $strip}] [expr {$sw_strip + $strip}]
tap ps [expr {$edge - $strip}] 0 $edge [expr {$sw_strip + $strip}]
set xp [expr {-[centred pair 4 1] + 0.25}]
tap ps -$xp $s2_y $xp [expr {$s2_y + $strip}]
tap ps -$xp $s3_y $xp [expr {$s3_y + $strip}]

# The pair's strips meet no VSS metal but the end dummies' stripes, so a metal3 strap on either
# side takes both down to the ring, in the gaps beside MS3 and clear of the output risers. The
# straps keep off the dummies' gate combs, so that a dummy gate left open still shows in LVS.
set xs [expr {$w3 + $gap / 2 + 0.75}]
foreach x [list -$xs $xs] {
    foreach y [list $sw_strip $s2_y $s3_y] { lift $x [expr {$y + $strip / 2}] }
    rect metal3 [expr {$x - 0.5}] [expr {$sw_strip + 0.1}] [expr {$x + 0.5}] [expr {$s3_y + $strip - 0.1}]
}

# n-tap ring and well around the bleeds
set xn [expr {-[centred bleed 4 1] + $gap}]
set n1_top [expr {$n1_y + $ntap}]
tap ns [expr {-$xn - $ntap}] $n0_y [expr {$xn + $ntap}] [expr {$n0_y + $ntap}]
tap ns [expr {-$xn - $ntap}] $n1_y [expr {$xn + $ntap}] $n1_top
tap ns [expr {-$xn - $ntap}] $n0_y [expr {-$xn}] $n1_top
tap ns $xn $n0_y [expr {$xn + $ntap}] $n1_top
rect nwell [expr {-$xn - $ntap - 0.4}] [expr {$n0_y - 0.4}] [expr {$xn + $ntap + 0.4}] [expr {$n1_top + 0.4}]

# load bank right of the bleeds, its dummies on vdd
set bottom {outp band.outp outn band.outn vdd band.vdd JA band.JA JB band.JB}
bank rl [expr {$xn + $ntap + 1.2}] [expr {$n0_y + $ntap + 0.6}] rl 1 {rl1 outp vdd} {rl2 outn vdd} $bottom {level band.vdd vdd}

# Both load tracks reach back past the farthest riser, which keeps outp and outn equal in length.
reach band.outp outp -9.2
reach band.outn outn -9.2
reach band.vdd vdd -$xn
rect via1 -$xn [expr {$n0_y + 0.15}] $xn [expr {$n0_y + $ntap - 0.15}]

# wiring
tracks
# Risers alternate output and source nets to keep the two outputs apart.
set t1_y $tail_y(t1)
foreach {net x} {sp -6.0 sp 1.2 sn 6.0 sn -1.2} {
    riser $net $x [expr {$t1_y + 0.3}] [expr {$pa2_y + 9.6}]
}
foreach {net x} {outp -8.4 outp 3.6 outn 8.4 outn -3.6} {
    riser $net $x [expr {$pa1_y + 0.4}] [expr {$p2_y + 9.6}]
}
# The four tail gate plates are joined by two metal3 risers clear of the source risers.
foreach x {-20.0 20.0} {
    foreach y $vbn_y { lift $x $y }
    rect metal3 [expr {$x - 0.8}] [expr {[lindex $vbn_y 0] - 0.4}] [expr {$x + 0.8}] [expr {[lindex $vbn_y end] + 0.4}]
}

# ports, in the schematic's order
set lanes [expr {$pa1_y + [finger pair]}]
label_at inp metal2 0 [expr {$lanes + 1.15}] 1
label_at inn metal2 0 [expr {$lanes + 2.05}] 2
label_at outp metal3 -8.4 [expr {$pa1_y + 5}] 3
label_at outn metal3 8.4 [expr {$pa1_y + 5}] 4
lassign [lindex $ms3 0] - x - - yc
label_at sw\[2\] metal1 [expr {$x + 1}] $yc 5
lassign [lindex $ms2a 0] - x wide - yc
label_at sw\[1\] metal1 [expr {$x + $wide / 2}] $yc 6
lassign [lindex $ms1a 0] - x wide - yc
label_at sw\[0\] metal1 [expr {$x + $wide / 2}] $yc 7
label_at vbp metal1 0 $vbp_y 8
label_at vbn metal1 0 [lindex $vbn_y 0] 9
label_at vdd metal1 0 [expr {$n1_top - 0.05}] 10
label_at vss metal1 0 0.05 11
label_at sp metal3 -6.0 [expr {$t1_y + 1}]
label_at sn metal3 6.0 [expr {$t1_y + 1}]

select top cell
writeall force
gds write clugain_stage1.gds
quit -noprompt
