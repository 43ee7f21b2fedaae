# ------------------------------------------------------------------------------
# srn.tcl   switched rppd gain network, array and switches
# ------------------------------------------------------------------------------

foreach view [glob -nocomplain srn.mag srn_*.mag srn_extblock.gds] {file delete $view}
load srn -silent
cellname delete (UNNAMED)

# ==============================================================================
# Tables
# ==============================================================================

# Unit plan, rows top to bottom. A column of four equal symbols is a stick,
# chained head to head; the nine centre columns hold the unpaired sticks, the
# remainders and inner dummies (.). Every arm is mirrored about the centre.
set plan {
  1234AB5612F3018924AB1325164AB321F04508FAB123BA4615231BA4298103F2165BA4321
  1234AB5612F3018924AB1325164AB321...508F..123BA4615231BA4298103F2165BA4321
  1234AB5612F3018924AB1325164AB3211..50.F..123BA4615231BA4298103F2165BA4321
  1234AB5612F3018924AB1325164AB3211..50.F..123BA4615231BA4298103F2165BA4321
}

# symbol  from  to
set arms {
  F  o  midf
  0  a  mid0
  1  a  mid1
  2  a  mid2
  3  a  mid3
  4  a  mid4
  5  a  mid5
  6  a  mid6
  A  a  mid7
  B  a  mid7
  8  a  mid8
  9  a  mid9
}

# Switch row, left to right, with the inverter under each switch. M0 has no
# inverter of its own, it shares gatef with MF.
# name  node  gate   finger  nf  input  wp  wn
set switches {
  M1  mid1  gate1  3.4667  6   g0     1   0.5
  M2  mid2  gate2  4.3333  6   g1     1   0.5
  M3  mid3  gate3  4.0625  8   g2     1   0.5
  M4  mid4  gate4  4.16    10  g3     1   0.5
  M5  mid5  gate5  4.3333  12  g4     1   0.5
  M6  mid6  gate6  4.0625  16  g5     1   0.5
  M0  mid0  gatef  4       20  -      -   -
  MF  midf  gatef  4       20  en     2   1
  M7  mid7  gate7  4.16    20  g6     1   0.5
  M8  mid8  gate8  4       26  g7     1   0.5
  M9  mid9  gate9  4.0625  32  g8     1   0.5
}

set ports {a s o g0 g1 g2 g3 g4 g5 g6 g7 g8 en vdd vss}

# ==============================================================================
# Geometry
# ==============================================================================

set px     2.4     ;# unit pitch across
set py     3.2     ;# unit pitch along
set pad    0.2     ;# head metal added under a via
set space  0.3     ;# track spacing
set wlink  0.6
set wmid   0.8
set wa     2.0
set wo     1.5
set finger 0.83    ;# switch finger pitch
set gap    1.8     ;# switch to switch

set rows [llength $plan]
set cols [string length [lindex $plan 0]]

proc unit {r c} {string index [lindex $::plan $r] $c}
proc ux {c} {expr {$c * $::px}}
proc uy {r} {expr {-$r * $::py}}
proc g {v} {format %.3f [expr {round($v / 0.005) * 0.005}]}

proc rect {layer x1 y1 x2 y2} {
    box [g [expr {min($x1,$x2)}]]um [g [expr {min($y1,$y2)}]]um \
        [g [expr {max($x1,$x2)}]]um [g [expr {max($y1,$y2)}]]um
    paint $layer
}

# Via stack from metal lo to metal hi on one rectangle, cuts inset for the
# endcap rule on every side.
proc via {lo hi x1 y1 x2 y2} {
    for {set m $lo} {$m <= $hi} {incr m} {rect metal$m $x1 $y1 $x2 $y2}
    lassign [list [expr {min($x1,$x2) + 0.06}] [expr {max($x1,$x2) - 0.06}] \
        [expr {min($y1,$y2) + 0.06}] [expr {max($y1,$y2) - 0.06}]] x1 x2 y1 y2
    for {set m $lo} {$m < $hi} {incr m} {rect via$m $x1 $y1 $x2 $y2}
}

proc place {cell x y {orient {}}} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    getcell $cell child 0 0 {*}$orient
}

# Generator cell, renamed into the srn_ family so that each build owns its
# subcells. Equal devices share one cell.
proc device {name generator args} {
    if {"srn_$name" in [cellname list children srn]} {return srn_$name}
    box 0um 0um 0um 0um
    set before [cellname list children srn]
    magic::gencell sg13g2::$generator tmp_$name {*}$args
    set made [lmap c [cellname list children srn] {
        if {$c in $before} continue; set c}]
    select cell tmp_$name
    delete
    cellname rename [lindex $made 0] srn_$name
    return srn_$name
}

proc label_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch $::ports $name] + 1}]
}

# ==============================================================================
# Chains
# ==============================================================================
# Each arm runs left to right through its columns, starting from the bottom
# channel. A stick swaps the channel; a remainder is entered from the channel
# next to it and left through a Metal2 run down to the bottom channel.
# pin: channel net row column side, side being the head (top or bot).

set pins {}
set jumpers {}
foreach {sym from to} $arms {
    set parts {}
    for {set c 0} {$c < $cols} {incr c} {
        set hit {}
        for {set r 0} {$r < $rows} {incr r} {
            if {[unit $r $c] eq $sym} {lappend hit $r}
        }
        if {$hit ne {}} {lappend parts $c $hit}
    }
    set net $from
    set side bot
    set n 0
    foreach {c hit} $parts {
        incr n
        set next [if {$n == [llength $parts] / 2} {set to} {list $sym.$n}]
        set first [lindex $hit 0]
        set last [lindex $hit end]
        for {set r $first} {$r < $last} {incr r} {lappend jumpers $r $c}
        if {[llength $hit] == $rows} {
            if {$side eq "bot"} {
                lappend pins bot $net $last $c bot
                if {$next eq $to} {
                    lappend pins bot $next $first $c top
                } else {
                    lappend pins top $next $first $c top
                }
                set side top
            } else {
                lappend pins top $net $first $c top
                lappend pins bot $next $last $c bot
                set side bot
            }
        } elseif {$first == 0} {
            if {$side ne "top"} {error "$sym enters column $c from the wrong side"}
            lappend pins top $net $first $c top
            lappend pins bot $next $last $c bot
            set side bot
        } else {
            if {$side ne "bot"} {error "$sym enters column $c from the wrong side"}
            lappend pins bot $net $last $c bot
            lappend pins bot $next $first $c top
        }
        set net $next
    }
}

# Verticals of one column and channel share the column width.
array set slots {1 {{0 1.4}} 2 {{-0.525 0.8} {0.525 0.8}} 3 {{-0.75 0.5} {0 0.5} {0.75 0.5}}}
array set count {}
foreach {ch net r c side} $pins {incr count($ch,$c)}
set verticals {}
array set used {}
foreach {ch net r c side} $pins {
    set k [expr {[incr used($ch,$c)] - 1}]
    lassign [lindex $slots($count($ch,$c)) $k] offset width
    lappend verticals $ch $net $r $c $side [expr {[ux $c] + $offset}] $width
}

# ==============================================================================
# Switch row
# ==============================================================================

set row 0
foreach {name node gate w nf input wp wn} $switches {
    set width [expr {$nf * $finger + 0.3}]
    set sx($name) [expr {$row + $width / 2.0}]
    set row [expr {$row + $width + $gap}]
}
set row [expr {$row - $gap}]
set shift [expr {([ux [expr {$cols - 1}]] - $row) / 2.0}]
foreach {name node gate w nf input wp wn} $switches {
    set sx($name) [expr {$sx($name) + $shift}]
    set half [expr {$nf * $finger / 2.0 + 0.15}]
    set strap($node) [list [expr {$sx($name) - $half}] [expr {$sx($name) + $half}]]
}

# Drop from each switch node track to its switch, clear of the verticals of
# the other nodes.
foreach {ch net r c side x w} $verticals {
    if {[string match mid* $net]} {lappend ends($net) $x}
}
foreach {name node gate w nf input wp wn} $switches {
    lassign $strap($node) x1 x2
    set mean [expr {([tcl::mathop::+ {*}$ends($node)]) / [llength $ends($node)]}]
    set drop($node) {}
    for {set x [expr {$x1 + 0.6}]} {$x <= $x2 - 0.6} {set x [expr {$x + 0.25}]} {
        set clear 1
        foreach {ch net r c side xv wv} $verticals {
            if {$ch eq "bot" && [string match mid* $net] && $net ne $node &&
                abs($xv - $x) < $wv / 2.0 + 0.75} {set clear 0}
        }
        if {$clear && ($drop($node) eq {} || abs($x - $mean) < abs($drop($node) - $mean))} {
            set drop($node) $x
        }
    }
    if {$drop($node) eq {}} {error "no clear drop from $node to its switch"}
}

# ==============================================================================
# Tracks
# ==============================================================================
# Left edge packing per channel: a and o first in the bottom channel, then
# links, then the switch nodes nearest the switches. vss shield tracks run
# between a and o and around the tracks of R0 and Rf.

proc pack {segments width} {
    set ends {}
    set tracks {}
    foreach s [lsort -real -index 1 $segments] {
        lassign $s net x1 x2
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] > $x1 - 2.0} {incr t}
        if {$t == [llength $ends]} {lappend tracks [list {} $width]}
        lset ends $t $x2
        lset tracks $t 0 [concat [lindex $tracks $t 0] $net]
    }
    return $tracks
}

foreach ch {top bot} {
    foreach {c net r col side x w} $verticals {
        if {$c ne $ch} continue
        lappend xs($ch,$net) $x
    }
}
foreach net [array names drop] {lappend xs(bot,$net) $drop($net)}
foreach key [array names xs] {
    set reach($key) [list [tcl::mathfunc::min {*}$xs($key)] [tcl::mathfunc::max {*}$xs($key)]]
}

# R0 and Rf conduct at code 0 and every other arm is off, so the input on an
# off arm's track would couple into S outside the loop. Their tracks sit apart
# behind a vss shield track.
set wshield 0.6
proc live {net} {expr {[string match {[0F].*} $net] || $net in {mid0 midf}}}

foreach ch {top bot} {
    foreach list {links live_links nodes live_nodes} {set $list {}}
    foreach key [array names reach $ch,*] {
        set net [lindex [split $key ,] 1]
        if {$net in {a o}} continue
        set list [expr {[string match mid* $net] ? "nodes" : "links"}]
        if {[live $net]} {set list live_$list}
        lappend $list [concat $net $reach($key)]
    }
    if {$ch eq "top"} {
        set tracks(top) [concat [pack $links $wlink] [list [list shield_top $wshield]] \
            [pack $live_links $wlink]]
    } else {
        set tracks(bot) [concat [list [list a $wa] [list shield_input $wshield] [list o $wo] \
            [list shield_output $wshield]] [pack $live_links $wlink] \
            [list [list shield_bot $wshield]] [pack $links $wlink] [pack $nodes $wmid] \
            [list [list shield_node $wshield]] [pack $live_nodes $wmid]]
    }
}

# Track centres, away from the array
set edge [expr {[uy -1] + 1.405 + 0.6}]
foreach t $tracks(top) {
    lassign $t nets w
    foreach net $nets {set ty(top,$net) [expr {$edge + $w / 2.0}]; set tw(top,$net) $w}
    set edge [expr {$edge + $w + $space}]
}
set ytop [expr {$edge + 0.5}]
set edge [expr {[uy $rows] - 1.405 - 0.6}]
foreach t $tracks(bot) {
    lassign $t nets w
    foreach net $nets {set ty(bot,$net) [expr {$edge - $w / 2.0}]; set tw(bot,$net) $w}
    set edge [expr {$edge - $w - $space}]
}
set ybot [expr {$edge - 0.5}]
puts "srn: [llength $tracks(top)] top and [llength $tracks(bot)] bottom tracks"

# ==============================================================================
# Array
# ==============================================================================

set unitcell [device unit rppd w 2 l 1.945 bar 0 guard 0 vias 0]
for {set r -1} {$r <= $rows} {incr r} {
    for {set c -1} {$c <= $cols} {incr c} {
        place $unitcell [ux $c] [uy $r]
        set dummy [expr {$r < 0 || $r >= $rows || $c < 0 || $c >= $cols}]
        if {!$dummy && [unit $r $c] ne "."} continue
        rect metal1 [expr {[ux $c] - 0.4}] [expr {[uy $r] - 1.335}] \
            [expr {[ux $c] + 0.4}] [expr {[uy $r] + 1.335}]
    }
}

# Jumpers within sticks and remainders
foreach {r c} $jumpers {
    rect metal1 [expr {[ux $c] - 0.9}] [expr {[uy $r] - 1.175}] \
        [expr {[ux $c] + 0.9}] [expr {[uy [expr {$r + 1}]] + 1.175}]
}

# Inner dummies down their column to the outer dummy row, or across to a
# neighbour that goes down
for {set r [expr {$rows - 1}]} {$r >= 0} {incr r -1} {
    for {set c 0} {$c < $cols} {incr c} {
        if {[unit $r $c] ne "."} continue
        if {$r == $rows - 1 || [unit [expr {$r + 1}] $c] eq "."} {
            rect metal1 [expr {[ux $c] - 0.4}] [expr {[uy $r] - 1.2}] \
                [expr {[ux $c] + 0.4}] [expr {[uy [expr {$r + 1}]] + 1.2}]
        } elseif {[unit $r [expr {$c + 1}]] eq "."} {
            rect metal1 [ux $c] [expr {[uy $r] - 0.4}] [ux [expr {$c + 1}]] [expr {[uy $r] + 0.4}]
        } elseif {[unit $r [expr {$c - 1}]] eq "."} {
            rect metal1 [ux [expr {$c - 1}]] [expr {[uy $r] - 0.4}] [ux $c] [expr {[uy $r] + 0.4}]
        } else {
            error "inner dummy at row $r column $c has no way to vss"
        }
    }
}

# The node one Rf unit from o keeps the schematic's name, rf[1], where the
# loop testbench injects its test current. o enters the first Rf stick at its
# bottom head, so the node is the jumper over the bottom unit.
set cf [string first F [lindex $plan 0]]
for {set r 0} {$r < $rows} {incr r} {
    if {[unit $r $cf] ne "F"} {error "the first Rf column is not a whole stick"}
}
set yf [expr {([uy [expr {$rows - 2}]] + [uy [expr {$rows - 1}]]) / 2.0}]
box [g [ux $cf]]um [g $yf]um [g [ux $cf]]um [g $yf]um
label {rf[1]} c metal1

# Dummy ring to the substrate ring
set xl [expr {[ux -1] - 1.0 - 1.2}]
set xr [expr {[ux $cols] + 1.0 + 1.2}]
rect metal1 $xl [expr {[uy -1] + 1.175}] $xr [expr {[uy -1] + 1.335}]
rect metal1 $xl [expr {[uy $rows] - 1.335}] $xr [expr {[uy $rows] - 1.175}]
foreach c [list -1 $cols] {
    rect metal1 [expr {[ux $c] - 0.4}] [expr {[uy $rows] - 1.335}] \
        [expr {[ux $c] + 0.4}] [expr {[uy -1] + 1.335}]
}

# Substrate ring, vss
proc ring {x1 y1 x2 y2 w} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + $w}] $x1 [expr {$y2 - $w}] $x2 $y2 \
                          $x1 $y1 [expr {$x1 + $w}] $y2 [expr {$x2 - $w}] $y1 $x2 $y2] {
        rect psubdiff $a $b $c $d
        rect metal1 $a $b $c $d
        rect psubdiffcont [expr {min($a,$c) + 0.2}] [expr {min($b,$d) + 0.2}] \
            [expr {max($a,$c) - 0.2}] [expr {max($b,$d) - 0.2}]
    }
}
ring [expr {$xl - 1.0}] [expr {$ybot - 1.0}] [expr {$xr + 1.0}] [expr {$ytop + 1.0}] 1.0

# ==============================================================================
# Channels
# ==============================================================================

foreach {ch net r c side x w} $verticals {
    set x1 [expr {$x - $w / 2.0}]
    set x2 [expr {$x + $w / 2.0}]
    if {$side eq "top"} {
        set h1 [expr {[uy $r] + 1.175}]; set h2 [expr {[uy $r] + 1.335 + $pad}]
    } else {
        set h1 [expr {[uy $r] - 1.335 - $pad}]; set h2 [expr {[uy $r] - 1.175}]
    }
    via 1 2 $x1 $h1 $x2 $h2
    set t1 [expr {$ty($ch,$net) - $tw($ch,$net) / 2.0}]
    set t2 [expr {$ty($ch,$net) + $tw($ch,$net) / 2.0}]
    rect metal2 $x1 [expr {($h1 + $h2) / 2.0}] $x2 $t1
    via 2 3 $x1 $t1 $x2 $t2
}

foreach ch {top bot} {
    foreach t $tracks($ch) {
        lassign $t nets w
        foreach net $nets {
            if {[string match shield_* $net]} {
                set y1 [expr {$ty($ch,$net) - $w / 2.0}]
                set y2 [expr {$ty($ch,$net) + $w / 2.0}]
                rect metal3 [expr {$xl - 0.9}] $y1 [expr {$xr + 0.9}] $y2
                via 1 3 [expr {$xl - 0.9}] $y1 [expr {$xl - 0.1}] $y2
                via 1 3 [expr {$xr + 0.1}] $y1 [expr {$xr + 0.9}] $y2
                if {$net eq "shield_input"} {
                    via 3 4 [expr {$xl - 0.9}] $y1 [expr {$xr + 0.9}] $y2
                }
                continue
            }
            lassign $reach($ch,$net) x1 x2
            if {$net in {a o}} {set x1 [expr {$xl - 4.0}]}
            rect metal3 [expr {$x1 - 0.8}] [expr {$ty($ch,$net) - $w / 2.0}] \
                [expr {$x2 + 0.8}] [expr {$ty($ch,$net) + $w / 2.0}]
        }
    }
}

# Input straps doubled on Metal4
foreach net {a o} {
    lassign $reach(bot,$net) x1 x2
    via 3 4 [expr {$xl - 4.0}] [expr {$ty(bot,$net) - $tw(bot,$net) / 2.0}] \
        [expr {$x2 + 0.8}] [expr {$ty(bot,$net) + $tw(bot,$net) / 2.0}]
    label_port $net metal4 [expr {$xl - 4.0}] [expr {$ty(bot,$net) - 0.3}] \
        [expr {$xl - 3.4}] [expr {$ty(bot,$net) + 0.3}]
}

# ==============================================================================
# Switches
# ==============================================================================

set yring  [expr {$ybot - 1.0}]
set ymid2  [expr {$yring - 1.0}]
set ymid1  [expr {$ymid2 - 1.0}]
set ytap2  [expr {$ymid1 - 0.2}]
set ytap1  [expr {$ytap2 - 0.6}]
set ydev   [expr {$ytap1 - 2.86}]
set ys2    [expr {$ydev - 3.1}]
set ys1    [expr {$ys2 - 2.5}]
set yinv   [expr {$ys1 - 3.0}]
set yg     [expr {$yinv - 2.5}]
set yvdd   [expr {$yinv - 3.6}]
set yvss   [expr {$yinv - 4.9}]

lassign [list $shift [expr {$shift + $row}]] left right
set well1 $ydev
set wmax [tcl::mathfunc::max {*}[lmap {name node gate w nf input wp wn} $switches {set w}]]
set ybar1 [expr {$ydev + 0.095 + $wmax / 2.0 + 0.115}]
set ybar2 [expr {$ybar1 + 0.24}]
foreach {name node gate w nf input wp wn} $switches {
    set cell [device $name sg13_hv_pmos w $w l 0.45 nf $nf guard 0 topc 0 botc 1 viagate 0 \
        viasrc +25 viadrn -25]
    set x $sx($name)
    place $cell $x $ydev
    set bottom [expr {$ydev - $w / 2.0 + 0.095}]
    set top [expr {$bottom + $w}]
    set well1 [expr {min($well1, $bottom - 0.62)}]

    # Inner diffusions to s, outer ones to the node. The s vias sit in the
    # lower quarter of each finger and the node vias in the upper quarter, so
    # the two never run side by side on Metal2.
    for {set i 0} {$i <= $nf} {incr i} {
        set xd [expr {$x + ($i - $nf / 2.0) * $finger}]
        if {$i % 2} {
            rect metal2 [expr {$xd - 0.15}] [expr {$ys2 - 0.2}] [expr {$xd + 0.15}] [expr {$bottom + 0.6}]
        } else {
            rect metal2 [expr {$xd - 0.15}] [expr {$top - 0.6}] [expr {$xd + 0.15}] [expr {$ymid1 + 0.2}]
        }
    }

    # Metal1 shield over every gate, between s and node
    for {set i 0} {$i < $nf} {incr i} {
        set xg [expr {$x + ($i + 0.5 - $nf / 2.0) * $finger}]
        rect metal1 [expr {$xg - 0.08}] [expr {$bottom + 0.04}] [expr {$xg + 0.08}] $ybar2
    }
    lassign $strap($node) x1 x2
    rect metal2 $x1 $ymid1 $x2 $ymid2

    # gate strap, MF and M0 as one
    set g1 [expr {$x - ($nf / 2.0 - 0.5) * $finger - 0.215}]
    set g2 [expr {$x + ($nf / 2.0 - 0.5) * $finger + 0.215}]
    if {$gate eq "gatef"} {
        if {[info exists gatex]} {set g1 $gatex} else {set gatex $g1}
    }
    rect metal1 $g1 [expr {$bottom - 0.55}] $g2 [expr {$bottom - 0.14}]
    set gatey($gate) [expr {$bottom - 0.55}]

    # drop from the node track
    set xd $drop($node)
    rect metal2 [expr {$xd - 0.3}] [expr {$ymid1 + 0.1}] [expr {$xd + 0.3}] $ty(bot,$node)
    via 2 3 [expr {$xd - 0.3}] [expr {$ty(bot,$node) - $tw(bot,$node) / 2.0}] \
        [expr {$xd + 0.3}] [expr {$ty(bot,$node) + $tw(bot,$node) / 2.0}]
}

# n-well, tie strip and summing strap
rect nwell [expr {$left - 0.62}] $well1 [expr {$right + 0.62}] [expr {$ytap2 + 0.62}]
rect hvnsubdiff $left $ytap1 $right $ytap2
rect hvnsubdiffcont [expr {$left + 0.2}] [expr {$ytap1 + 0.2}] [expr {$right - 0.2}] [expr {$ytap2 - 0.2}]
rect metal1 [expr {$left - 1.8}] $ytap1 [expr {$right + 1.8}] $ytap2
via 2 3 $left $ys1 $right $ys2
label_port s metal3 [expr {($left + $right) / 2.0 - 0.5}] $ys1 [expr {($left + $right) / 2.0 + 0.5}] $ys2

# Gate shield bar, out to the vss rails on Metal2
rect metal1 [expr {$left - 0.7}] $ybar1 [expr {$right + 0.7}] $ybar2
foreach {x1 x2} [list [expr {$xl - 1.0}] [expr {$left - 0.25}] [expr {$right + 0.25}] [expr {$xr + 1.0}]] {
    rect metal2 $x1 [expr {$ybar2 - 0.6}] $x2 $ybar2
}
foreach x [list [expr {$xl - 0.9}] [expr {$left - 0.7}] [expr {$right + 0.25}] [expr {$xr + 0.1}]] {
    via 1 2 $x [expr {$ybar2 - 0.6}] [expr {$x + 0.45}] $ybar2
}

# ==============================================================================
# Gate inverters
# ==============================================================================

foreach {name node gate w nf input wp wn} $switches {
    if {$input eq "-"} continue
    set p [device [string map {. p} p$wp] sg13_hv_pmos w $wp l 0.45 nf 1 guard 1 viasrc 0 viagate 100]
    set n [device [string map {. p} n$wn] sg13_hv_nmos w $wn l 0.45 nf 1 guard 1 viasrc 0 viagate 100]
    set x $sx($name)
    set xp [expr {$x - 1.6}]
    set xn [expr {$x + 1.85}]
    place $p $xp $yinv h
    place $n $xn $yinv

    # sources to the guard rings
    rect metal1 [expr {$xp - 0.95}] [expr {$yinv - $wp / 2.0 + 0.07}] [expr {$xp - 0.265}] [expr {$yinv + $wp / 2.0 - 0.07}]
    rect metal1 [expr {$xn + 0.265}] [expr {$yinv - $wn / 2.0 + 0.07}] [expr {$xn + 0.95}] [expr {$yinv + $wn / 2.0 - 0.07}]

    # output, up to the gate strap
    rect metal2 [expr {$xp + 0.3}] [expr {$yinv - 0.1}] [expr {$xn - 0.3}] [expr {$yinv + 0.1}]
    via 1 2 [expr {$x - 0.2}] [expr {$yinv - 0.2}] [expr {$x + 0.2}] [expr {$yinv + 0.2}]
    rect metal1 [expr {$x - 0.15}] $yinv [expr {$x + 0.15}] [expr {$gatey($gate) + 0.1}]

    # input
    rect metal2 [expr {$xp - 0.1}] $yg [expr {$xp + 0.1}] [expr {$yinv - $wp / 2.0 - 0.05}]
    rect metal2 [expr {$xp - 0.3}] [expr {$yinv + $wp / 2.0 + 0.3}] [expr {$xp + 0.3}] [expr {$yinv + $wp / 2.0 + 0.6}]
    rect metal2 [expr {$xn - 0.1}] $yg [expr {$xn + 0.1}] [expr {$yinv - $wn / 2.0 - 0.05}]
    rect metal2 [expr {$xn - 0.3}] [expr {$yinv + $wn / 2.0 + 0.3}] [expr {$xn + 0.3}] [expr {$yinv + $wn / 2.0 + 0.6}]
    label_port $input metal2 [expr {$xp - 0.1}] [expr {$yg - 0.15}] [expr {$xn + 0.1}] [expr {$yg + 0.15}]

    # rings to the rails
    set tab [expr {$yinv - $wp / 2.0 - 0.6}]
    rect metal1 [expr {$xp - 0.95}] [expr {$tab - 0.6}] [expr {$xp - 0.45}] $tab
    via 1 2 [expr {$xp - 0.95}] [expr {$tab - 0.6}] [expr {$xp - 0.45}] [expr {$tab - 0.25}]
    rect metal2 [expr {$xp - 0.95}] $yvdd [expr {$xp - 0.45}] [expr {$tab - 0.4}]
    rect metal1 [expr {$xn + 0.45}] $yvss [expr {$xn + 0.95}] [expr {$yinv - $wn / 2.0 - 0.6}]
}

# ==============================================================================
# Supplies
# ==============================================================================

foreach x [list [expr {$left - 1.8}] [expr {$right + 1.2}]] {
    rect metal1 $x [expr {$yvdd - 0.8}] [expr {$x + 0.6}] $ytap2
    via 1 2 $x [expr {$yvdd - 0.8}] [expr {$x + 0.6}] $yvdd
}
label_port vdd metal2 [expr {$left - 1.8}] [expr {$yvdd - 0.8}] [expr {$right + 1.8}] $yvdd
foreach x [list [expr {$xl - 1.0}] $xr] {
    rect metal1 $x [expr {$yvss - 0.8}] [expr {$x + 1.0}] $yring
}
label_port vss metal1 [expr {$xl - 1.0}] [expr {$yvss - 0.8}] [expr {$xr + 1.0}] $yvss

# ==============================================================================
# EXTBlock
# ==============================================================================
# Magic writes no EXTBlock over rppd. The block is drawn as a mask hint in a
# cell of its own, written to GDS and read back read-only, so that its GDS is
# copied out. It covers the whole array, poly grown by 0.18 um.

proc internal {v} {expr {round($v / 0.005)}}
set block [list [expr {[ux -1] - 1.18}] [expr {[uy $rows] - 1.585}] \
    [expr {[ux $cols] + 1.18}] [expr {[uy -1] + 1.585}]]
load srn_extblock
units internal
property FIXED_BBOX [lmap v $block {internal $v}]
property MASKHINTS_EXTBLOCK [lmap v $block {internal $v}]
units microns
gds write srn_extblock
load srn
cellname delete srn_extblock
gds readonly true
gds read srn_extblock
load srn
place srn_extblock 0 0

select top cell
puts "srn: size [box size]"
save srn
writeall force
quit -noprompt
