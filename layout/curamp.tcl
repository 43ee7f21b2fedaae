# ------------------------------------------------------------------------------
# curamp.tcl   current amplifier layout, both sides
# ------------------------------------------------------------------------------

# ==============================================================================
# Device sizes
# ==============================================================================
# MOS: type, finger width, length, fingers per instance. Pieces ending in a or b
# are halves of one schematic device. M34 holds M3 and M4 interdigitated, six
# fingers each. Passives: width and length in um.

set size {
    MSP   pmos  10.8  1.0   10
    MZP   pmos  5     1.0   8
    MCPP  pmos  10    0.5   8
    M1Pa  pmos  12    0.6   10
    M1Pb  pmos  12    0.6   10
    MXPa  nmos  3     1.0   6
    MXPb  nmos  3     1.0   6
    M34P  nmos  4     1.0   12
    MCNP  nmos  10    1.5   9
    MPD6  nmos  2     0.45  1
    MPD7  nmos  2     0.45  1
    M2Pa  nmos  10    0.5   10
    M2Pb  nmos  10    0.5   10
    MTPa  nmos  4     1.0   16
    MTPb  nmos  4     1.0   16
    MLP   pmos  10    1.0   16
    MENP  pmos  4     0.45  1
    MENN  nmos  2     0.45  1
    MB0   nmos  3     1.0   1
    MB1   nmos  3     1.0   1
    MB2   pmos  5     1.0   1
    MB3   pmos  2.5   1.0   1
    MB4   nmos  4     1.0   1
    MB5   pmos  2.5   1.0   1
    MB6   nmos  2.5   6.0   1
    MB7   nmos  4     1.0   1
    MB8   pmos  2     2.0   1
    MPD1  nmos  2     0.45  1
    MPD2  nmos  2     0.45  1
    MPD3  nmos  2     0.45  1
    MPD4  pmos  4     0.45  1
    MPD5  pmos  4     0.45  1
    RGP   rppd  2     1
    RZP   rppd  2     12
    RNP   rppd  2     14
    RDEG  rppd  2     1
    RSP   rppd  2     3
    RB2   rppd  0.5   7.5
    RXP   rppd  1.5   3.4
    RB0   rppd  0.5   6.8
    CCP   cmim  18    18
    CXP   cmim  18    18
    CMOP  cmim  12    12
    CMZP  cmim  13    13
}

# the n side takes the p side's sizes
set table [dict create]
foreach line [split [string trim $size] "\n"] {
    set fields [regexp -all -inline {\S+} $line]
    dict set table [lindex $fields 0] [lrange $fields 1 end]
}
foreach name [dict keys $table] {
    set twin [regsub {P(a|b)?$} $name {N\1}]
    if {![dict exists $table $twin]} {
        dict set table $twin [dict get $table $name]
    }
}

# ==============================================================================
# Helpers
# ==============================================================================

proc f {value} { return [format %.3f $value] }

proc rect {layer x1 y1 x2 y2} {
    box values [f [expr {min($x1,$x2)}]] [f [expr {min($y1,$y2)}]] \
        [f [expr {max($x1,$x2)}]] [f [expr {max($y1,$y2)}]]
    paint $layer
}

# wires: horizontal at y from x1 to x2, vertical at x from y1 to y2
proc hw {layer y x1 x2 {width 0.4}} {
    set h [expr {$width/2.0}]
    rect $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}
proc vw {layer x y1 y2 {width 0.4}} {
    set h [expr {$width/2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}

# Via stack from metal lo to metal hi. Inner pads stay at 0.4 um, the
# smallest square that meets the minimum metal area.
proc via {x y lo hi {pad 0.4}} {
    for {set m $lo} {$m <= $hi} {incr m} {
        set h [expr {($m == $lo || $m == $hi ? $pad : max($pad, 0.4))/2.0}]
        rect m$m [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    for {set m $lo} {$m < $hi} {incr m} {
        rect via$m [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# top via onto metal 5, for a capacitor's top plate
proc topvia {x y} {
    rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# ==============================================================================
# Devices
# ==============================================================================
# Every MOS has its gate contacts on top only, with the generator's guard
# ring, so the source strips can leave downwards through the ring. The ring
# is drawn 0.2 um further out than the generator's own, because without the
# lower gate contacts its lower side would sit too close to the gates (pSD.j1).

set dev [dict create]

proc mos {name x y} {
    global table dev
    lassign [dict get $table $name] type w l nf
    set pitch [expr {$l + 0.38}]
    set halfw [expr {$nf*$pitch/2.0 + 0.51}]
    set halfh [expr {$w/2.0 + 0.695}]
    box values [f [expr {$x - $halfw}]] [f [expr {$y - $halfh}]] [f [expr {$x - $halfw}]] [f [expr {$y - $halfh}]]
    magic::gencell sg13g2::sg13_hv_$type $name w $w l $l nf $nf guard 1 \
        conn_gates 1 botc 0 viasrc 80 viadrn 80 set_y_to_guard 0.42
    set fixed [cellname property [instance list celldef $name] FIXED_BBOX]
    if {abs([lindex $fixed 2] - $halfw) > 0.002 || abs([lindex $fixed 3] - $halfh) > 0.002} {
        error "$name: ring $fixed, expected $halfw $halfh"
    }
    dict set dev $name [dict create x $x y $y w $w l $l nf $nf pitch $pitch \
        halfw $halfw halfh $halfh gy [expr {$y - 0.095}]]
}

# a resistor runs vertically, or from west to east when turned
proc res {name x y {turned 0}} {
    global table dev
    lassign [dict get $table $name] type w l
    set halfw [expr {$w/2.0 + 0.56}]
    set halfh [expr {$l/2.0 + 0.99}]
    set end [expr {$l/2.0 + 0.28}]
    box values [f [expr {$x - $halfw}]] [f [expr {$y - $halfh}]] [f [expr {$x - $halfw}]] [f [expr {$y - $halfh}]]
    magic::gencell sg13g2::rppd $name w $w l $l bar 0
    if {$turned} {
        # turning keeps the lower left corner, so the centre moves back
        select cell $name
        rotate 90
        move e [f [expr {$halfw - $halfh}]]
        move s [f [expr {$halfw - $halfh}]]
        dict set dev $name [dict create x $x y $y west [expr {$x - $end}] east [expr {$x + $end}]]
    } else {
        dict set dev $name [dict create x $x y $y top [expr {$y + $end}] bottom [expr {$y - $end}]]
    }
}

proc cap {name x y} {
    global table dev
    lassign [dict get $table $name] type w l
    set half [expr {$w/2.0 + 0.6}]
    box values [f [expr {$x - $half}]] [f [expr {$y - $half}]] [f [expr {$x - $half}]] [f [expr {$y - $half}]]
    magic::gencell sg13g2::cap_cmim $name w $w l $l
    dict set dev $name [dict create x $x y $y]
}

proc get {name key} { global dev; return [dict get $dev $name $key] }

# x of source/drain column k, y of the gate bar, ring foot and source bus
proc col {name k} {
    return [expr {[get $name x] - [get $name nf]*[get $name pitch]/2.0 + $k*[get $name pitch]}]
}
proc gatey {name} { return [expr {[get $name gy] + [get $name w]/2.0 + 0.22}] }
proc foot {name} { return [expr {[get $name y] - [get $name halfh]}] }
proc bus {name} { return [expr {[foot $name] - 0.45}] }
proc columns {name parity} {
    set list {}
    for {set k [expr {$parity eq "odd"}]} {$k <= [get $name nf]} {incr k 2} { lappend list $k }
    return $list
}

# x range of the listed columns, widened by margin and out to any points given
proc reach {name cols margin points} {
    set xs {}
    foreach k $cols { lappend xs [col $name $k] }
    set lo [expr {[tcl::mathfunc::min {*}$xs] - $margin}]
    set hi [expr {[tcl::mathfunc::max {*}$xs] + $margin}]
    foreach x $points { set lo [expr {min($lo, $x)}]; set hi [expr {max($hi, $x)}] }
    return [list $lo $hi]
}

# source strips of the listed columns down to the bus under the ring
proc source {name cols args} {
    set strip [expr {0.4*([get $name w] - 0.15) + 0.045}]
    foreach k $cols {
        vw m2 [col $name $k] [expr {[get $name gy] - $strip + 0.1}] [bus $name] 0.2
    }
    lassign [reach $name $cols 0.1 $args] lo hi
    rect m2 $lo [expr {[bus $name] - 0.25}] $hi [expr {[bus $name] + 0.25}]
}

# drain strap on metal 3 across the listed columns, dy above the gate centre
proc strap {name cols dy width args} {
    set y [expr {[get $name gy] + $dy}]
    lassign [reach $name $cols 0.2 $args] lo hi
    rect m3 $lo [expr {$y - $width/2.0}] $hi [expr {$y + $width/2.0}]
    foreach k $cols {
        set x [col $name $k]
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    return $y
}

# gate bar, lengthened from x1 to x2
proc gate {name x1 x2} {
    hw m2 [gatey $name] $x1 $x2 0.2
}

# Supply rail on metal 1 over a row of ring feet. Each via range also gets
# a metal 2 bus, joined to the rail through a row of via 1.
proc rail {y x1 x2 {vias {}}} {
    rect m1 $x1 [expr {$y - 0.7}] $x2 [expr {$y + 0.08}]
    foreach {v1 v2} $vias {
        rect m2 [expr {min($v1,$v2) - 0.3}] [expr {$y - 0.7}] [expr {max($v1,$v2) + 0.3}] [expr {$y - 0.2}]
        rect via1 $v1 [expr {$y - 0.55}] $v2 [expr {$y - 0.35}]
    }
}

# ==============================================================================
# Floorplan
# ==============================================================================
# The p side is drawn at x < 0 and the n side mirrored at x > 0. Rows are
# given by ring centres.

# Other blocks build in this folder too, so only this cell's own views are
# removed. Generated device cells are named by their parameters.
foreach view [glob -nocomplain curamp.mag curamp.ext curamp_extblock.mag curamp_extblock.gds] {
    file delete $view
}
load curamp -force
box values 0 0 0 0

set row1     0.0
set row2   -16.99
set row2in -17.99
set row3a  -30.48
set row3b  -37.97
set row4   -47.46
set row5   -61.45
set row6a  -75.44
set row6b  -83.93
set base7a -98.5
set base7b -111.5

# mirrored pairs: p name, x of the p side, y. MSP has wider fingers than
# the rest of row 1 and is raised so that its ring foot stays on the rail.
set pairs [list \
    MSP   -13.0   [expr {$row1 + 0.4}] \
    MCPP  -26.94  $row1 \
    MZP   -39.5   [expr {$row1 - 2.5}] \
    MCNP  -38.97  $row2 \
    MXPa  -13.0   $row3a \
    MXPb  -13.0   $row3b \
    M34P  -12.0   $row4 \
    MLP   -41.55  $row5 \
    MTPa  -13.5   $row6a \
    MTPb  -13.5   $row6b \
]
foreach {name x y} $pairs {
    mos $name $x $y
    mos [regsub {P(a|b)?$} $name {N\1}] [expr {-$x}] $y
}
mos MPD6 -23.0 [expr {$row4 - 1.0}]
mos MPD7  23.0 [expr {$row4 - 1.0}]

# Common-centroid rows, ABBA, with x of the inner and outer pieces. The
# input pieces have 12 um fingers and sit 1 um below row 2, so their ring
# tops and the vcmi gate bar stay level with row 2 and the growth goes into
# the sp and sn channel.
foreach {a b row inner outer} [list M1Pa M1Na $row2in 7.2 21.6  M2Pa M2Na $row5 6.7 20.1] {
    mos $a [expr {-$outer}] $row
    mos $b [expr {-$inner}] $row
    mos [regsub {a$} $b b] $inner $row
    mos [regsub {a$} $a b] $outer $row
}

# passives
foreach {name x y} {RGP -24.5 -43.6  RZP -28.5 -36.855  RNP -57.0 -40.0} {
    res $name $x $y
    res [regsub {P$} $name N] [expr {-$x}] $y
}
res RDEG 0 -70.0 1
foreach {s p} {-1 P 1 N} {
    res RS$p [expr {$s*6.8}] -8.5 1
    res RX$p [expr {$s*5.5}] -36.74
}
res RB2 -28.0 -106.5
res RB0 27.8 -97.155
foreach {name x y} {CMZP -62.0 -5.0  CXP -42.0 -39.0  CCP -41.0 -80.0  CMOP -41.0 -98.0} {
    cap $name $x $y
    cap [regsub {P$} $name N] [expr {-$x}] $y
}

# Bias section: two rows with a lane at x = 0 for the bias lines. Each group
# is packed from the lane outwards, so a size change keeps the lane clear.
proc group {base x gap side names} {
    global table
    foreach name $names {
        lassign [dict get $table $name] type w l nf
        set halfw [expr {$nf*($l + 0.38)/2.0 + 0.51}]
        set halfh [expr {$w/2.0 + 0.695}]
        set x [expr {$x + $side*$halfw}]
        mos $name $x [expr {$base + $halfh}]
        set x [expr {$x + $side*($halfw + $gap)}]
    }
}
group $base7a -4.0 2.0 -1 {MB7 MPD1 MENN MPD2 MPD3}
group $base7a  4.0 2.0  1 {MB4 MB6 MB1 MB0}
group $base7b -4.0 2.5 -1 {MPD4 MB3 MB5 MB2}
group $base7b  4.0 2.5  1 {MENP MB8 MPD5}

# ==============================================================================
# Supplies
# ==============================================================================

rail [foot MSP] -45.53 45.53 {-44.82 -34.18  -22.0 -21.4  21.4 22.0  34.18 44.82}
rail [foot MXPa] -23.65 23.65 {-22.94 -18.7  18.7 22.94}
rail [foot MXPb] -23.65 23.65 {-22.94 -18.7  18.7 22.94}
rail [foot M34P] -24.0 24.0 {-23.7 23.7}
rail [foot M2Pa] -25.01 25.01
rail [foot MTPa] -25.05 25.05 {-24.34 24.34}
rail [foot MTPb] -25.05 25.05 {-24.34 24.34}
rail $base7a -25.05 25.8 {-24.75 17.5}
rail $base7b -22.2 22.2 {-5.64 21.9}
foreach {s p} {-1 P 1 N} {
    rail [foot MCN$p] [expr {$s*47.94}] [expr {$s*30.0}]
    rail [foot ML$p] [expr {$s*53.1}] [expr {$s*29.2}] [list [expr {$s*52.8}] [expr {$s*29.5}]]
    foreach piece {a b} {
        set x [get M1$p$piece x]
        set h [get M1$p$piece halfw]
        rail [foot M1$p$piece] [expr {$x - $h}] [expr {$x + $h}] [list [expr {$x - $h + 0.71}] [expr {$x + $h - 0.71}]]
    }
}

# vdd and vss trunks on metal 5, stacked down to the buses they cross
foreach s {-1 1} {
    set x [expr {$s*21.7}]
    vw m5 $x [bus MSP] [expr {$base7b - 0.45}] 1.0
    via $x [bus MSP] 2 5
    if {$s > 0} { via $x [expr {$base7b - 0.45}] 2 5 }
    hw m5 [bus MLP] $x [expr {$s*29.4}] 1.0
    via [expr {$s*29.4}] [bus MLP] 2 5
    set x [expr {$s*17.5}]
    vw m5 $x [bus MXPa] [expr {$base7a - 0.45}] 1.0
    foreach y [list [bus M34P] [bus MTPa] [bus MTPb] [expr {$base7a - 0.45}]] {
        via $x $y 2 5
    }

    # the X sinks' own source buses pass x = 17.5, so rows 3a and 3b are
    # reached a little further out
    foreach y [list [bus MXPa] [bus MXPb]] {
        hw m5 $y $x [expr {$s*18.3}] 0.6
        via [expr {$s*18.3}] $y 2 5
    }
}

# ==============================================================================
# First stage
# ==============================================================================

foreach {s p} {-1 P 1 N} {
    # S source, its source bus off the rail and through RS to vdd
    source MS$p [columns MS$p even]
    vw m2 [get RS$p [expr {$s < 0 ? "west" : "east"}]] [get RS$p y] [bus MS$p]
    set x [get RS$p [expr {$s < 0 ? "east" : "west"}]]
    vw m2 $x [get RS$p y] [bus MS$p]
    via $x [bus MS$p] 1 2
    strap MS$p [columns MS$p odd] 0 0.6

    # Z source with its cascode fed over zs
    source MZ$p [columns MZ$p even]
    set zs [strap MZ$p [columns MZ$p odd] 0 0.6 [expr {$s*32.1}]]
    source MCP$p [columns MCP$p even] [expr {$s*32.5}]
    vw m3 [expr {$s*32.3}] $zs [bus MCP$p]
    via [expr {$s*32.3}] [bus MCP$p] 2 3
    strap MCP$p [columns MCP$p odd] 0 0.6

    # Z cascode: source bus east to the mcp riser, drain strap out to RN
    source MCN$p [columns MCN$p even] [expr {$s*28.8}]
    via [expr {$s*29.0}] [bus MCN$p] 2 4
    strap MCN$p [columns MCN$p odd] 0 0.6 [expr {$s*57.2}] [expr {$s*26.3}]

    # X sinks, with RZ at the west end of the upper strap. Both source buses
    # join on metal 3 and reach vss through RX.
    source MX${p}a [columns MX${p}a even] [expr {$s*5.3}]
    source MX${p}b [columns MX${p}b even] [expr {$s*7.4}]
    foreach y [list [bus MX${p}a] [bus MX${p}b]] { via [expr {$s*7.6}] $y 2 3 }
    vw m3 [expr {$s*7.6}] [bus MX${p}a] [bus MX${p}b]
    set x [get RX$p x]
    vw m2 $x [get RX$p top] [bus MX${p}a]
    vw m2 $x [get RX$p bottom] [foot MX${p}b]
    via $x [foot MX${p}b] 1 2
    strap MX${p}a [columns MX${p}a odd] 0 0.4 [expr {$s*28.7}]
    strap MX${p}b [columns MX${p}b odd] 0 0.4 [expr {$s*24.0}]
    via [expr {$s*28.5}] [get RZ$p top] 2 3 0.3

    # M3 on columns 0 4 8 12, M4 on 2 6 10
    source M34$p [columns M34$p odd]
    strap M34$p {0 4 8 12} 0.8 0.6
    strap M34$p {2 6 10} -0.8 0.6 [expr {$s*19.7}]
}
source MPD6 0
source MPD7 0

# ==============================================================================
# Input rows and summing nodes
# ==============================================================================

foreach piece {M1Pa M1Na M1Nb M1Pb} {
    source $piece [columns $piece even]
}
foreach piece {M1Pa M1Pb} { strap $piece [columns $piece odd] 1.5 0.4 -23.82 23.82 }
foreach piece {M1Na M1Nb} { strap $piece [columns $piece odd] -1.5 0.4 -23.82 23.82 }
gate M1Pa [col M1Pa 0] [col M1Pb 10]

# sp joins the outer pieces and sn the inner ones, in the channel below.
# The sp vias sit inside the outer rings, so they drop from a source column
# to stay clear of the drain strips.
set ysp -24.6
set ysn -25.6
set xsp [col M1Pb 4]
hw m3 $ysp [expr {-$xsp}] $xsp
hw m3 $ysn -9.0 9.0
foreach {x y} [list [expr {-$xsp}] $ysp $xsp $ysp -7.2 $ysn 7.2 $ysn] {
    vw m2 $x [bus M1Pa] $y
    via $x $y 2 3
}

foreach {s p} {-1 P 1 N} {
    # S: source, input pieces, M3
    set x [expr {$s*9.0}]
    set ys [get MS$p gy]
    set ym [expr {[get M34$p gy] + 0.8}]
    vw m4 $x $ys $ym
    foreach y [list $ys [expr {$s < 0 ? $ysp : $ysn}] $ym] { via $x $y 3 4 }

    # xd: input drains, X sinks, RG and RZ
    set x [expr {$s*23.8}]
    set yd [expr {[get M1Pa gy] + ($s < 0 ? 1.5 : -1.5)}]
    vw m4 $x $yd [get RG$p top]
    foreach y [list $yd [get MX${p}a gy] [get MX${p}b gy]] { via $x $y 3 4 }
    via $x [get RG$p top] 2 4

    # mcp: M4 drains up to the Z cascode source
    set x [expr {$s*19.5}]
    set ym [expr {[get M34$p gy] - 0.8}]
    vw m4 $x $ym -26.6
    via $x $ym 3 4
    via $x -26.6 3 4
    hw m3 -26.6 $x [expr {$s*29.0}]
    via [expr {$s*29.0}] -26.6 3 4
    vw m4 [expr {$s*29.0}] -26.6 [bus MCN$p]

    # xg: M3 and M4 gates, RG, power-down pull
    set pd MPD[expr {$s < 0 ? 6 : 7}]
    set yg [gatey M34$p]
    gate M34$p [expr {$s*23.8}] [col M34$p 12]
    vw m2 [expr {$s*23.8}] $yg [get RG$p bottom] 0.3
    via [col $pd 1] [get $pd gy] 2 3 0.3
    hw m3 [get $pd gy] [col $pd 1] [expr {$s*21.7}]
    vw m3 [expr {$s*21.7}] [get $pd gy] $yg
    via [expr {$s*21.7}] $yg 2 3 0.3

    # ctp: RZ to the X capacitor's top plate
    set x [expr {$s*28.5}]
    rect m6 [expr {$s*33.3}] -46.0 [expr {$s*27.7}] -44.0
    topvia $x -45.0
    via $x -45.0 2 5
    vw m2 $x -45.0 [get RZ$p bottom]

    # X capacitor's bottom plate on the row 3b vss bus
    hw m2 [bus MX${p}b] [expr {$s*23.24}] [expr {$s*32.0}] 0.5
    via [expr {$s*32.0}] [bus MX${p}b] 2 5
    hw m5 [bus MX${p}b] [expr {$s*32.45}] [expr {$s*32.0}] 0.6
}
gate MXPa -23.14 23.14
gate MXPb -23.14 23.14

# ==============================================================================
# Z nodes
# ==============================================================================

set yenb -51.5
set yvco -52.3
set yzp  -53.1
set yzn  -53.9
hw m3 $yenb -25.0 25.0
hw m3 $yvco -54.5 54.5
hw m3 $yzp -26.5 26.5
hw m3 $yzn -26.5 26.5
# The risers leave each gate bar beyond its ring, clear of the gate pads.
foreach {piece x y} [list M2Pa -25.3 $yzp  M2Pb 25.3 $yzp  M2Na -11.9 $yzn  M2Nb 11.9 $yzn] {
    gate $piece $x [get $piece x]
    vw m2 $x [gatey $piece] $y
    via $x $y 2 3
}
foreach {s p} {-1 P 1 N} {
    # Z: pair gates up to the cascode and the Z source
    set x [expr {$s*26.5}]
    set yz [expr {$s < 0 ? $yzp : $yzn}]
    vw m4 $x $yz [get MCP$p gy]
    foreach y [list $yz [get MCN$p gy] [get MCP$p gy]] { via $x $y 3 4 }

    # RN and CMZ at the west end of the cascode strap
    set x [expr {$s*57.0}]
    vw m4 $x -14.5 [get RN$p top]
    via $x [get MCN$p gy] 3 4
    via $x [get RN$p top] 2 4
    rect m6 [expr {$s*58.0}] -15.5 [expr {$s*56.0}] -10.6
    topvia $x -14.5
    via $x -14.5 4 5

    # power-down pull gate to enb
    set pd MPD[expr {$s < 0 ? 6 : 7}]
    set x [expr {$s*25.0}]
    gate $pd $x [col $pd 0]
    via $x [gatey $pd] 2 4
    vw m4 $x [gatey $pd] $yenb
    via $x $yenb 3 4
}

# ==============================================================================
# Second stage
# ==============================================================================

foreach piece {M2Pa M2Na M2Nb M2Pb} {
    source $piece [columns $piece even]
}
foreach piece {M2Pa M2Pb MLP} { strap $piece [columns $piece odd] 1.0 0.6 -53.7 23.82 }
foreach piece {M2Na M2Nb MLN} { strap $piece [columns $piece odd] -1.0 0.6 -23.82 53.7 }

# tp and tn: pair sources, tails and RDEG
set ytp -69.7
set ytn -70.7
hw m3 $ytp -24.0 24.0
hw m3 $ytn -24.0 24.0
foreach {x y} [list -20.1 $ytp 20.1 $ytp -6.7 $ytn 6.7 $ytn] {
    vw m2 $x [bus M2Pa] $y
    via $x $y 2 3
}
via [get RDEG west] $ytp 2 3 0.3
via [get RDEG east] $ytn 2 3 0.3
gate MTPa -24.54 24.54
gate MTPb -24.54 24.54

foreach {s p} {-1 P 1 N} {
    set x [expr {$s*24.0}]
    set yt [expr {$s < 0 ? $ytp : $ytn}]
    vw m4 $x $yt [get MT${p}b gy]
    via $x $yt 3 4
    foreach piece {a b} {
        source MT$p$piece [columns MT$p$piece even]
        via $x [strap MT$p$piece [columns MT$p$piece odd] 0 0.6 [expr {$s*24.2}]] 3 4
    }

    # loads and their gates on vco
    source ML$p [columns ML$p even]
    set x [expr {$s*54.5}]
    gate ML$p $x [col ML$p 16]
    via $x [gatey ML$p] 2 4
    vw m4 $x $yvco -101.0
    via $x $yvco 3 4
    via $x -101.0 4 5
    hw m5 -101.0 $x [expr {$s*47.6}] 0.6

    # outp to the Miller and CM capacitors' top plates
    set x [expr {$s*53.5}]
    set yo [expr {[get M2Pa gy] + ($s < 0 ? 1.0 : -1.0)}]
    vw m4 $x $yo -94.0
    via $x $yo 3 4
    foreach {y cap} {-76.0 CCP  -94.0 CMOP} {
        set plate [expr {41.0 + [lindex [dict get $table $cap] 1]/2.0 - 0.5}]
        rect m6 [expr {$s*54.5}] [expr {$y - 1.0}] [expr {$s*$plate}] [expr {$y + 1.0}]
        topvia $x $y
        via $x $y 4 5
    }

    # ccp: RN to the Miller capacitor's bottom plate
    set x [expr {$s*57.0}]
    via $x [get RN$p bottom] 2 5
    vw m5 $x [get RN$p bottom] -72.0 0.6
    hw m5 -72.0 $x [expr {$s*(41.0 + [lindex [dict get $table CCP] 1]/2.0 + 0.6)}] 0.6
}

# ==============================================================================
# Control and bias lines
# ==============================================================================

# vcz and vcp along the top, vbp on the S source gates, vcn above row 2
hw m3 8.0 -49.5 49.5
hw m3 7.0 -22.8 22.8
hw m3 -8.5 -38.97 38.97
gate MSP -19.9 19.9
foreach {s p} {-1 P 1 N} {
    set x [expr {$s*49.5}]
    gate MZ$p $x [col MZ$p 8]
    via $x [gatey MZ$p] 2 5
    hw m5 [gatey MZ$p] $x [expr {$s*(62.0 - [lindex [dict get $table CMZP] 1]/2.0 - 0.6)}] 0.6
    vw m4 $x [gatey MZ$p] 8.0
    via $x 8.0 3 4
    set x [expr {$s*22.8}]
    gate MCP$p $x [col MCP$p 0]
    via $x [gatey MCP$p] 2 3
    vw m3 $x [gatey MCP$p] 7.0
    set x [get MCN$p x]
    vw m2 $x [gatey MCN$p] -8.5
    via $x -8.5 2 3
}

# bias section: a track above each row for every line, and one lane each
set tracks7a {ib -88.0 vbp -88.8 vcp -89.6 en -90.4 enb -91.2 vbt -92.0 vcn -92.8}
set tracks7b {vbp -100.0 vbt -100.8 vcn -101.6 en -102.4 enb -103.2 vcp -104.0}
set lanes [list en -3.0 -90.4  vcn -2.0 -8.5  ib -1.0 [gatey MXPa]  vbp 0.0 [gatey MSP] \
    vbt 1.0 [gatey MTPa]  vcp 2.0 7.0  enb 3.0 $yenb]
foreach y [list [gatey MXPa] [gatey MXPb]] { via -1.0 $y 2 4 }
foreach y [list [gatey MTPa] [gatey MTPb]] { via 1.0 $y 2 4 }
via 0.0 [gatey MSP] 2 4
via -2.0 -8.5 3 4
via 2.0 7.0 3 4
via 3.0 $yenb 3 4

# name, gate, drain; every source on its row rail
set wiring {
    MPD1 enb ib   MB0 ib ib    MB1 ib vbp   MB7 vbt vcp   MENN en enb
    MB4 vbt vbt   MPD2 enb vbt MB6 vcn vcn  MPD3 enb vcn
    MPD4 en vbp   MB2 vbp vbp  MB3 vbp vbt  MB5 vbp vcn  MENP en enb
    MB8 vcp vcp   MPD5 en vcp
}
set ends [dict create]
foreach {name g d} $wiring {
    set row [expr {[get $name y] > $base7a ? "7a" : "7b"}]
    set tracks [set tracks$row]
    source $name 0
    set yg [dict get $tracks $g]
    vw m2 [get $name x] [gatey $name] $yg 0.2
    via [get $name x] $yg 2 3 0.3
    set x [col $name 1]
    set yd [dict get $tracks $d]
    via $x [get $name gy] 2 4 0.3
    vw m4 $x [get $name gy] $yd
    via $x $yd 3 4
    dict lappend ends $row$g [get $name x]
    dict lappend ends $row$d $x
}

# MB2, MB3 and MB5 share a source bus west to RB2, whose other end reaches
# the west vdd trunk on metal 3. The trunk has no via on the row 7b bus.
source MB2 0 [get RB2 x] [col MB3 0]
vw m2 [get RB2 x] [get RB2 bottom] [expr {$base7b - 0.45}]
via [get RB2 x] [get RB2 top] 2 3
hw m3 [get RB2 top] [get RB2 x] -21.7
via -21.7 [get RB2 top] 3 5

# MB0 and MB1 share a source bus and RB0, which reaches the row 7a rail
# beside them
source MB1 0 [col MB0 0]
via 21.0 [expr {$base7a - 0.45}] 2 3
vw m3 21.0 [expr {$base7a - 0.45}] [get RB0 top]
hw m3 [get RB0 top] 21.0 [get RB0 x]
via [get RB0 x] [get RB0 top] 2 3
hw m2 [get RB0 bottom] 25.5 [get RB0 x]
vw m2 25.5 [get RB0 bottom] $base7a
via 25.5 [expr {$base7a - 0.4}] 1 2

foreach {net x top} $lanes {
    set bottom [dict get $tracks7a $net]
    dict lappend ends 7a$net $x
    via $x $bottom 3 4
    if {[dict exists $tracks7b $net]} {
        set bottom [dict get $tracks7b $net]
        dict lappend ends 7b$net $x
        via $x $bottom 3 4
    }
    vw m4 $x $bottom $top
}
foreach row {7a 7b} {
    foreach {net y} [set tracks$row] {
        set xs [dict get $ends $row$net]
        hw m3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
}

# ==============================================================================
# EXTBlock
# ==============================================================================
# Magic writes no EXTBlock (111/0) over an rppd. The blocks go into a cell of
# their own as mask hints, which is written to GDS and read back read-only,
# so that the layer reaches the GDS of this cell.

set blocks {}
set outline {1e9 1e9 -1e9 -1e9}
foreach {name turned} {RGP 0 RGN 0 RZP 0 RZN 0 RNP 0 RNN 0 RDEG 1 RSP 1 RSN 1 RB2 0 RXP 0 RXN 0 RB0 0} {
    lassign [dict get $table $name] type w l
    set hx [expr {$w/2.0 + 0.18}]
    set hy [expr {$l/2.0 + 0.43 + 0.18}]
    if {$turned} { lassign [list $hy $hx] hx hy }
    set x [get $name x]
    set y [get $name y]
    set box [list [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]]
    foreach value $box { lappend blocks [expr {round($value*200)}] }
    set outline [list [expr {min([lindex $outline 0], [lindex $box 0])}] \
        [expr {min([lindex $outline 1], [lindex $box 1])}] \
        [expr {max([lindex $outline 2], [lindex $box 2])}] \
        [expr {max([lindex $outline 3], [lindex $box 3])}]]
}
load curamp_extblock
units internal
property FIXED_BBOX [lmap value $outline {expr {round($value*200)}}]
property MASKHINTS_EXTBLOCK $blocks
units microns
gds write curamp_extblock
load curamp
cellname delete curamp_extblock
gds readonly true
gds read curamp_extblock
load curamp
box values [f [lindex $outline 0]] [f [lindex $outline 1]] [f [lindex $outline 0]] [f [lindex $outline 1]]
getcell curamp_extblock

# ==============================================================================
# Ports
# ==============================================================================

set index 0
foreach {name layer x y} [list \
    sp    m3  -15.0  $ysp \
    sn    m3   5.0   $ysn \
    outp  m3  -28.0  [expr {[get M2Pa gy] + 1.0}] \
    outn  m3   28.0  [expr {[get M2Pa gy] - 1.0}] \
    vcmi  m2   0.0   [gatey M1Pa] \
    zp    m3  -50.0  [get MCNP gy] \
    zn    m3   50.0  [get MCNN gy] \
    vcz   m3   0.0   8.0 \
    vco   m3   0.0   $yvco \
    en    m3  -3.0   [dict get $tracks7b en] \
    ib    m3  -1.0   [dict get $tracks7a ib] \
    vdd   m5  -21.7  -30.0 \
    vss   m5  -17.5  -60.0 \
] {
    box values [f $x] [f $y] [f $x] [f $y]
    label $name c $layer
    port make [incr index]
}

select top cell
save curamp
writeall force
quit -noprompt
