# ------------------------------------------------------------------------------
# inbuf.tcl   input follower pair and CM sense layout
# ------------------------------------------------------------------------------

# ==============================================================================
# Devices
# ==============================================================================
# MOS pieces: type, finger w and l, fingers, gate, bulk, and the nets of the
# diffusion columns from column 0, the list repeating. A lower-case ending
# marks a piece of one schematic device. MDOP holds MDP and MOP, three
# fingers each across its two pieces, and MDON holds MDN and MON.

set pieces {
    MOFFSP  n  1     0.45  1   en_b     vss  {vss shunt_p}
    MOFFTP  n  1     0.45  1   en_b     vss  {vss trim_p}
    MSWP    n  2     0.45  1   en       vss  {vcmi sense_p}
    MENN    n  1     0.45  1   en       vss  {vss en_b}
    MOFFB   n  2     0.45  1   en_b     vss  {vss ib}
    MDOPa   n  20    1     3   trim_p   vss  {vss trim_p vss sink_p}
    MDONa   n  20    1     3   trim_n   vss  {vss trim_n vss sink_n}
    MDONb   n  20    1     3   trim_n   vss  {vss sink_n vss trim_n}
    MDOPb   n  20    1     3   trim_p   vss  {vss sink_p vss trim_p}
    MOFFC   n  1     0.45  1   en_b     vss  {vss vbc}
    MIBC    n  8.3   0.5   1   vbc      vss  {ref_tail ib}
    MBC     n  3.9   2     1   vbc      vss  {vss vbc}
    MSWN    n  2     0.45  1   en       vss  {vcmi sense_n}
    MOFFTN  n  1     0.45  1   en_b     vss  {vss trim_n}
    MOFFSN  n  1     0.45  1   en_b     vss  {vss shunt_n}
    MIBa    n  10    1     4   ib       vss  {vss ref_tail}
    MKPa    n  10    1     24  ib       vss  {vss sink_p}
    MKNa    n  10    1     24  ib       vss  {vss sink_n}
    MKNb    n  10    1     24  ib       vss  {vss sink_n}
    MKPb    n  10    1     24  ib       vss  {vss sink_p}
    MIBb    n  10    1     4   ib       vss  {vss ref_tail}
    MNBa    n  10    1     4   ib       vss  {vss vbp}
    MKPc    n  10    1     24  ib       vss  {vss sink_p}
    MKNc    n  10    1     24  ib       vss  {vss sink_n}
    MKNd    n  10    1     24  ib       vss  {vss sink_n}
    MKPd    n  10    1     24  ib       vss  {vss sink_p}
    MNBb    n  10    1     4   ib       vss  {vss vbp}
    MCPa    n  10    0.5   5   vbc      vss  {sink_p drain_p}
    MSPa    n  10    0.45  5   shunt_p  vss  {vss ap}
    MSNa    n  10    0.45  5   shunt_n  vss  {vss an}
    MCNa    n  10    0.5   5   vbc      vss  {sink_n drain_n}
    MCNb    n  10    0.5   5   vbc      vss  {sink_n drain_n}
    MSNb    n  10    0.45  5   shunt_n  vss  {vss an}
    MSPb    n  10    0.45  5   shunt_p  vss  {vss ap}
    MCPb    n  10    0.5   5   vbc      vss  {sink_p drain_p}
    MFPa    p  10    0.6   12  inp      ap   {ap drain_p}
    MFNa    p  10    0.6   12  inn      an   {an drain_n}
    MFNb    p  10    0.6   12  inn      an   {an drain_n}
    MFPb    p  10    0.6   12  inp      ap   {ap drain_p}
    MLP     p  2.9   0.5   1   vbp      vdd  {vdd shunt_p}
    MOFFP   p  2     0.45  1   en       vdd  {vdd vbp}
    MPB     p  7.5   0.5   1   vbp      vdd  {vdd vbp}
    MPPa    p  8     0.5   12  vbp      vdd  {vdd ap}
    MPNa    p  8     0.5   12  vbp      vdd  {vdd an}
    MPNb    p  8     0.5   12  vbp      vdd  {vdd an}
    MPPb    p  8     0.5   12  vbp      vdd  {vdd ap}
    MPC     p  8     1     1   vbp      vdd  {vdd vbc}
    MENP    p  2     0.45  1   en       vdd  {vdd en_b}
    MHLD    p  1     0.45  1   en       vdd  {vdd vcmi}
    MLN     p  2.9   0.5   1   vbp      vdd  {vdd shunt_n}
}

# Rows from the bottom: left group, matched group, right group. The matched
# group is centred on the axis, ABBA across it, and -NAME is a dummy of
# NAME's size tied to its rail.
set rows {
    trim      {MOFFTP MSWP MENN MOFFB}
              {-MDOPa MDOPa MDONa MDONb MDOPb -MDOPb}
              {MOFFC MIBC MBC MSWN MOFFTN}
    sinka     {} {-MIBa MIBa MKPa MKNa MKNb MKPb MIBb -MIBb} {}
    sinkb     {} {-MNBa MNBa MKPc MKNc MKNd MKPd MNBb -MNBb} {}
    shunt     {MOFFSP} {-MCPa MCPa MSPa MSNa MCNa MCNb MSNb MSPb MCPb -MCPb} {MOFFSN}
    follower  {} {-MFPa MFPa MFNa MFNb MFPb -MFPb} {}
    source    {MLP MOFFP MPB} {-MPPa MPPa MPNa MPNb MPPb -MPPb} {MPC MENP MHLD MLN}
}

# Passives: width and length in um
set passives {
    RCMP  rppd  0.5   57
    RCMN  rppd  0.5   57
    RCP   rppd  0.5   80
    RCN   rppd  0.5   80
    RGP   rppd  0.5   12
    RGN   rppd  0.5   12
    RSP   rppd  2     1.25
    RSN   rppd  2     1.25
    CSP   cmim  51.6  51.6
    CSN   cmim  51.6  51.6
    CLP   cmim  31.6  31.6
    CLN   cmim  31.6  31.6
    CVBP  cmim  51.6  51.6
    CVBC  cmim  51.6  51.6
}

# Straps across each row from the bottom. A drain strap never runs beside
# its own output, to keep the output off the loop node.
set straps {
    trim      {trim_p sink_p sink_n trim_n}
    sinka     {sink_p ref_tail sink_n}
    sinkb     {sink_p vbp sink_n}
    shunt     {ap sink_p drain_p drain_n sink_n an}
    follower  {drain_p an ap drain_n}
    source    {ap an}
}

# vertical lines: p-side lane from the core outwards, n side mirrored, and
# the shared lines about the axis
set lane {sink trim drain shunt sense in out}
set axis {
    vcmi      0.0
    en       -1.2
    en_b     -2.4
    ref_tail -3.6
    ib        1.2
    vbc       2.4
    vbp       3.6
}

set pitch(track) 0.8
set pitch(lane)  1.2
set wide         5.0

# ==============================================================================
# Helpers
# ==============================================================================

proc f {value} { return [format %.3f [expr {round($value * 200) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [f [expr {min($x1,$x2)}]] [f [expr {min($y1,$y2)}]] \
        [f [expr {max($x1,$x2)}]] [f [expr {max($y1,$y2)}]]
    paint $layer
}

# Every routed shape on metal 2 to 5 is claimed for its net, and a shape too
# close to another net's stops the script before any DRC run.
set claims [dict create]
set space [dict create m2 0.22 m3 0.22 m4 0.22 m5 0.7]

proc conflict {layer net x1 y1 x2 y2 {strict 0}} {
    global claims space
    lassign [list [expr {min($x1,$x2)}] [expr {max($x1,$x2)}]] x1 x2
    lassign [list [expr {min($y1,$y2)}] [expr {max($y1,$y2)}]] y1 y2
    set narrow [expr {min($x2 - $x1, $y2 - $y1)}]
    if {[dict exists $claims $layer]} {
        foreach item [dict get $claims $layer] {
            lassign $item other a1 b1 a2 b2
            if {$other eq $net && !$strict} continue
            set gap [dict get $space $layer]
            if {$layer ne "m5" && max($narrow, min($a2 - $a1, $b2 - $b1)) > 0.39} {
                set gap 0.25
            }
            set dx [expr {max(0.0, $a1 - $x2, $x1 - $a2)}]
            set dy [expr {max(0.0, $b1 - $y2, $y1 - $b2)}]
            if {hypot($dx, $dy) < $gap - 1e-6} {
                return "$other [f $a1] [f $b1] [f $a2] [f $b2]"
            }
        }
    }
    return ""
}

proc claim {layer net x1 y1 x2 y2} {
    global claims
    set other [conflict $layer $net $x1 $y1 $x2 $y2]
    if {$other ne ""} {
        error "$layer $net [f $x1] [f $y1] [f $x2] [f $y2] meets $other"
    }
    dict lappend claims $layer [list $net [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] \
        [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
}

proc wire {layer net x1 y1 x2 y2} {
    if {$layer in {m2 m3 m4 m5}} { claim $layer $net $x1 $y1 $x2 $y2 }
    rect $layer $x1 $y1 $x2 $y2
}

proc hw {layer net y x1 x2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    wire $layer $net [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}

proc vw {layer net x y1 y2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    wire $layer $net [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}

# via stack from metal lo to metal hi, pads of the given size
proc via {net x y lo hi {pad 0.4}} {
    set h [expr {$pad / 2.0}]
    for {set m $lo} {$m <= $hi} {incr m} {
        wire m$m $net [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    for {set m $lo} {$m < $hi} {incr m} {
        rect via$m [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# top via from a metal 5 island to a top plate tab
proc topvia {net x y} {
    wire m5 $net [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

proc get {name key} { global dev; return [dict get $dev $name $key] }

proc col {name k} {
    return [expr {[get $name x] - [get $name nf] * [get $name pitch] / 2.0 + $k * [get $name pitch]}]
}
proc gatex {name} {
    return [expr {[col $name [expr {[get $name nf] / 2}]] + [get $name pitch] / 2.0}]
}
proc gatey {name} { return [expr {[get $name gy] + [get $name w] / 2.0 + 0.22}] }
proc foot {name} { return [expr {[get $name y] - [get $name halfh]}] }
proc strip {name} { return [expr {0.4 * ([get $name w] - 0.15) + 0.045}] }
proc netof {name k} {
    set nets [get $name nets]
    return [lindex $nets [expr {$k % [llength $nets]}]]
}

# ==============================================================================
# Device procs
# ==============================================================================
# Every MOS has its gate contacts on top only and the generator's guard ring,
# as in curamp, so source strips leave downwards through the ring.

proc mos {name x y} {
    global dev
    lassign [list [get $name type] [get $name w] [get $name l] [get $name nf]] type w l nf
    set halfw [get $name halfw]
    set halfh [get $name halfh]
    box values [f [expr {$x - $halfw}]] [f [expr {$y - $halfh}]] [f [expr {$x - $halfw}]] [f [expr {$y - $halfh}]]
    magic::gencell sg13g2::sg13_hv_${type}mos $name w $w l $l nf $nf guard 1 \
        conn_gates 1 botc 0 viasrc 80 viadrn 80 set_y_to_guard 0.42
    set fixed [cellname property [instance list celldef $name] FIXED_BBOX]
    if {abs([lindex $fixed 2] - $halfw) > 0.002 || abs([lindex $fixed 3] - $halfh) > 0.002} {
        error "$name: ring $fixed, expected $halfw $halfh"
    }
    dict set dev $name x $x
    dict set dev $name y $y
    dict set dev $name gy [expr {$y - 0.095}]

    # the generator's own metal 2
    set s [strip $name]
    for {set k 0} {$k <= $nf} {incr k} {
        set xc [col $name $k]
        claim m2 [netof $name $k] [expr {$xc - 0.1}] [expr {[get $name gy] - $s}] \
            [expr {$xc + 0.1}] [expr {[get $name gy] + $s}]
    }
    claim m2 [get $name gate] [col $name 0] [expr {[gatey $name] - 0.1}] \
        [col $name $nf] [expr {[gatey $name] + 0.1}]
}

# a resistor runs vertically, terminals on metal 2 at both ends
proc res {name x y top bottom} {
    global passive dev
    lassign [dict get $passive $name] type w l
    set halfw [expr {$w / 2.0 + 0.56}]
    set halfh [expr {$l / 2.0 + 0.99}]
    set end [expr {$l / 2.0 + 0.24}]
    box values [f [expr {$x - $halfw}]] [f [expr {$y - $halfh}]] [f [expr {$x - $halfw}]] [f [expr {$y - $halfh}]]
    magic::gencell sg13g2::rppd $name w $w l $l bar 0
    set h [expr {$w / 2.0 - 0.07}]
    foreach net [list $top $bottom] yend [list [expr {$y + $end}] [expr {$y - $end}]] {
        claim m2 $net [expr {$x - $h}] [expr {$yend - 0.2}] [expr {$x + $h}] [expr {$yend + 0.2}]
    }
    dict set dev $name [dict create x $x y $y w $w l $l top [expr {$y + $end}] bottom [expr {$y - $end}]]
}

proc cap {name x y bottom} {
    global passive dev
    lassign [dict get $passive $name] type w l
    set half [expr {$w / 2.0 + 0.6}]
    claim m5 $bottom [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    box values [f [expr {$x - $half}]] [f [expr {$y - $half}]] [f [expr {$x - $half}]] [f [expr {$y - $half}]]
    magic::gencell sg13g2::cap_cmim $name w $w l $l wmax 60 lmax 60
    dict set dev $name [dict create x $x y $y]
}

# ==============================================================================
# Tables
# ==============================================================================

set dev [dict create]
foreach {name type w l nf gate bulk nets} $pieces {
    set pitch_x [expr {$l + 0.38}]
    dict set dev $name [dict create type $type w $w l $l nf $nf gate $gate bulk $bulk \
        nets $nets pitch $pitch_x halfw [expr {$nf * $pitch_x / 2.0 + 0.51}] \
        halfh [expr {$w / 2.0 + 0.695}]]
}

set passive [dict create]
foreach {name type w l} $passives {
    dict set passive $name [list $type $w $l]
}

# lane nets by role
proc lanenet {role p} {
    switch $role {
        in      { return [expr {$p eq "p" ? "inp" : "inn"}] }
        out     { return [expr {$p eq "p" ? "ap" : "an"}] }
        default { return ${role}_$p }
    }
}

# ==============================================================================
# Placement across
# ==============================================================================
# Pieces sit 0.6 um apart on a shared rail, or 3.4 um where two PMOS wells
# differ (1.8 um of well spacing).

proc gap {a b} {
    if {[get $a type] eq "p" && [get $b type] eq "p" && [get $a bulk] ne [get $b bulk]} {
        return 3.4
    }
    return 0.6
}

set dummies 0
set order [list]
foreach {row left centre right} $rows {
    set names [list]
    foreach item $centre {
        if {[string index $item 0] eq "-"} {
            set like [string range $item 1 end]
            set rail [expr {[get $like type] eq "n" ? "vss" : "vdd"}]
            set name D[incr dummies]
            set pitch_x [get $like pitch]
            dict set dev $name [dict create type [get $like type] w [get $like w] l [get $like l] \
                nf 2 gate $rail bulk $rail nets [list $rail] pitch $pitch_x \
                halfw [expr {$pitch_x + 0.51}] halfh [get $like halfh] dummy 1]
            lappend names $name
        } else {
            lappend names $item
        }
    }
    set total 0.0
    set previous ""
    foreach name $names {
        if {$previous ne ""} { set total [expr {$total + [gap $previous $name]}] }
        set total [expr {$total + 2 * [get $name halfw]}]
        set previous $name
    }
    set x [expr {-$total / 2.0}]
    set previous ""
    foreach name $names {
        if {$previous ne ""} { set x [expr {$x + [gap $previous $name]}] }
        dict set dev $name x [expr {$x + [get $name halfw]}]
        set x [expr {$x + 2 * [get $name halfw]}]
        set previous $name
    }

    set x [expr {-$total / 2.0 - 1.5}]
    foreach name [lreverse $left] {
        dict set dev $name x [expr {$x - [get $name halfw]}]
        set x [expr {$x - 2 * [get $name halfw] - 0.6}]
    }
    set x [expr {$total / 2.0 + 1.5}]
    foreach name $right {
        dict set dev $name x [expr {$x + [get $name halfw]}]
        set x [expr {$x + 2 * [get $name halfw] + 0.6}]
    }
    set members($row) [concat $left $names $right]
    set matched($row) $names
    lappend order $row
}

set core 0.0
foreach row $order {
    foreach name $members($row) {
        set core [expr {max($core, abs([get $name x]) + [get $name halfw])}]
    }
}

# riser x of every line
set riser [dict create]
foreach {net x} $axis { dict set riser $net $x }
foreach s {-1 1} p {p n} {
    set index 0
    foreach role $lane {
        set offset [expr {$core + 1.5 + $index * $pitch(lane) + ($role eq "out" ? 0.3 : 0.0)}]
        dict set riser [lanenet $role $p] [expr {$s * $offset}]
        incr index
    }
}
set laneout [expr {$core + 1.5 + ([llength $lane] - 1) * $pitch(lane) + 0.3 + 0.5}]

proc small {name} { return [expr {[get $name nf] == 1}] }
proc dummy {name} { global dev; return [dict exists $dev $name dummy] }

# Tracks: gate tracks above a row, drain tracks of its single-finger devices
# below it, each a segment from its devices to its riser.
foreach row $order {
    set gates [dict create]
    set drops [dict create]
    set found [list]
    foreach name $members($row) {
        if {[dummy $name]} continue
        set g [get $name gate]
        if {$g ne [get $name bulk]} { dict lappend gates $g [gatex $name] }
        for {set k 0} {$k <= [get $name nf]} {incr k} {
            set net [netof $name $k]
            if {[small $name]} {
                if {$net ne [get $name bulk]} { dict lappend drops $net [col $name $k] }
            } elseif {($net ne [get $name bulk] || $net ni {vss vdd}) && $net ni $found} {
                lappend found $net
            }
        }
    }
    set track(above,$row) $gates
    set track(below,$row) $drops
    if {[lsort $found] ne [lsort [dict get $straps $row]]} {
        error "$row: straps [dict get $straps $row], expected $found"
    }
}

# the bias capacitors hang on the ends of these tracks
set extend [dict create above,source,vbp CVBP below,source,vbc CVBC]

proc pack {segments} {
    set ends {}
    set level [dict create]
    foreach segment [lsort -real -index 1 $segments] {
        lassign $segment net x1 x2
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] > $x1 - 1.0} { incr t }
        if {$t == [llength $ends]} { lappend ends $x2 } else { lset ends $t $x2 }
        dict set level $net $t
    }
    return [list $level [llength $ends]]
}

# ==============================================================================
# Placement up
# ==============================================================================

set xcap [expr {$laneout + 2.5 + 2.4 + 3.2 + 5.0 + 26.4}]
set edge [expr {$xcap + 26.4 + 3.5}]

foreach row $order {
    foreach side {above below} {
        set segments [list]
        dict for {net xs} $track($side,$row) {
            set xs [concat $xs [dict get $riser $net]]
            if {[dict exists $extend $side,$row,$net]} {
                set cap [dict get $extend $side,$row,$net]
                lappend xs [expr {($cap eq "CVBP" ? -1 : 1) * ($xcap - 27.6)}]
            }
            lappend segments [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
            set range($side,$row,$net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        }
        lassign [pack $segments] level($side,$row) count($side,$row)
    }
}

set top ""
set previous ""
foreach row $order {
    set tall 0.0
    foreach name $members($row) { set tall [expr {max($tall, 2 * [get $name halfh])}] }
    set first [expr {$previous eq "" ? 6.0 : $top + 0.9}]
    set gates [expr {$previous eq "" ? 0 : $count(above,$previous)}]
    if {$previous ne ""} {
        dict for {net k} $level(above,$previous) {
            set ytrack(above,$previous,$net) [expr {$first + $k * $pitch(track)}]
        }
    }
    dict for {net k} $level(below,$row) {
        set ytrack(below,$row,$net) [expr {$first + ($gates + $k) * $pitch(track)}]
    }
    set used [expr {$gates + $count(below,$row)}]
    set foot [expr {$used > 0 ? $first + ($used - 1) * $pitch(track) + 1.3 : $first + 0.6}]
    set type [get [lindex $matched($row) 0] type]
    if {$previous ne "" && $type eq "p"} {
        set extra [expr {$ptype eq "p" ? 3.34 : 1.92}]
        set foot [expr {max($foot, $top + $extra)}]
    }
    set base($row) $foot
    set top [expr {$foot + $tall}]
    set ptype $type
    set previous $row
}
set first [expr {$top + 0.9}]
dict for {net k} $level(above,source) {
    set ytrack(above,source,$net) [expr {$first + $k * $pitch(track)}]
}
set ytop [expr {$first + $count(above,source) * $pitch(track) + 0.6}]
set stack [expr {$wide + 1.0 + 52.8 + 3.0 + 32.8 + 2.0 + 52.8 + 1.0 + $wide}]
set height [expr {max($ytop + 5.5, $stack)}]

# ==============================================================================
# Cell
# ==============================================================================

foreach view [glob -nocomplain inbuf.mag inbuf.ext inbuf_extblock.mag inbuf_extblock.gds] {
    file delete $view
}
drc off
load inbuf -force
cellname delete (UNNAMED)
box values 0 0 0 0

foreach row $order {
    foreach name $members($row) {
        mos $name [get $name x] [expr {$base($row) + [get $name halfh]}]
    }
}

# ==============================================================================
# Rails, buses and sources
# ==============================================================================
# A rail is metal 1 over the ring feet of one well; the bus under it is metal
# 2 with a row of via 1. The matched group shares one bus, a single-finger
# device has its own bus under its source.

set reach [dict create]

proc rail {net foot x1 x2 {vias {}}} {
    rect m1 $x1 [expr {$foot - 0.7}] $x2 [expr {$foot + 0.08}]
    foreach {v1 v2} $vias {
        wire m2 $net [expr {$v1 - 0.3}] [expr {$foot - 0.7}] [expr {$v2 + 0.3}] [expr {$foot - 0.2}]
        rect via1 $v1 [expr {$foot - 0.55}] $v2 [expr {$foot - 0.35}]
    }
}

proc sources {name} {
    set bulk [get $name bulk]
    set bus [expr {[foot $name] - 0.45}]
    set xs {}
    for {set k 0} {$k <= [get $name nf]} {incr k} {
        if {[netof $name $k] ne $bulk} continue
        set x [col $name $k]
        vw m2 $bulk $x [expr {[get $name gy] - [strip $name] + 0.1}] $bus 0.2
        lappend xs $x
    }
    return $xs
}

foreach row $order {
    set groups [list]
    set current ""
    foreach name $members($row) {
        set bulk [get $name bulk]
        if {$current ne "" && [lindex $current 0] eq $bulk && ![small $name] && ![small [lindex $current end]]} {
            lappend current $name
        } else {
            if {$current ne ""} { lappend groups $current }
            set current [list $bulk $name]
        }
    }
    lappend groups $current

    set foot $base($row)
    set railnet [expr {[get [lindex $members($row) 0] type] eq "n" ? "vss" : "vdd"}]
    set first [lindex $members($row) 0]
    set last [lindex $members($row) end]
    if {$row ne "follower"} {
        rail $railnet $foot [expr {[get $first x] - [get $first halfw]}] [expr {[get $last x] + [get $last halfw]}]
    }
    foreach group $groups {
        set bulk [lindex $group 0]
        set xs {}
        foreach name [lrange $group 1 end] { set xs [concat $xs [sources $name]] }
        if {$xs eq {}} continue
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.1}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.1}]
        if {[llength $group] == 2 && [small [lindex $group 1]]} {
            rail $bulk $foot $x1 $x2 [list $x1 $x2]
            continue
        }
        set g1 [lindex $group 1]
        set g2 [lindex $group end]
        if {$row eq "follower"} {
            rail $bulk $foot [expr {[get $g1 x] - [get $g1 halfw]}] [expr {[get $g2 x] + [get $g2 halfw]}]
        }
        rail $bulk $foot $x1 $x2 [list $x1 $x2]
    }
}

# dummies: gate to column 0, every column on the bus
foreach row $order {
    foreach name $members($row) {
        if {![dummy $name]} continue
        set x [col $name 0]
        vw m2 [get $name bulk] $x [expr {[get $name gy] + [strip $name]}] [gatey $name] 0.2
        wire m2 [get $name bulk] [expr {$x - 0.1}] [expr {[gatey $name] - 0.4}] \
            [expr {$x + [get $name pitch] / 2.0 + 0.1}] [gatey $name]
    }
}

# ==============================================================================
# Straps
# ==============================================================================
# Drains of the multi-finger pieces, and the sources that are not on a rail,
# run on metal 3 straps across the row and out to their risers.

proc arrive {net x y} {
    global reach
    via $net $x $y 3 4
    dict lappend reach $net $y
}

foreach row $order {
    set nets [dict get $straps $row]
    set n [llength $nets]
    set name [lindex $matched($row) 1]
    set gy [get $name gy]
    set pitch(strap) [expr {min(2.3, (2 * [strip $name] - 0.9) / ($n - 1))}]
    set index 0
    foreach net $nets {
        set y [expr {$gy + ($index - ($n - 1) / 2.0) * $pitch(strap)}]
        set xs {}
        foreach name $members($row) {
            if {[small $name] || [dummy $name]} continue
            for {set k 0} {$k <= [get $name nf]} {incr k} {
                if {[netof $name $k] ne $net} continue
                set x [col $name $k]
                rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
                lappend xs $x
            }
        }
        set xr [dict get $riser $net]
        hw m3 $net $y [tcl::mathfunc::min $xr {*}$xs] [tcl::mathfunc::max $xr {*}$xs] 0.6
        arrive $net $xr $y
        incr index
    }
}

# ==============================================================================
# Tracks
# ==============================================================================

foreach row $order {
    # gate stubs up to the tracks above the row
    foreach name $members($row) {
        if {[dummy $name]} continue
        set g [get $name gate]
        if {$g eq [get $name bulk]} continue
        set x [gatex $name]
        set y $ytrack(above,$row,$g)
        vw m2 $g $x [gatey $name] $y 0.2
        via $g $x $y 2 3
    }

    # drain drops of the single-finger devices to the tracks below
    foreach name $members($row) {
        if {![small $name]} continue
        for {set k 0} {$k <= 1} {incr k} {
            set net [netof $name $k]
            if {$net eq [get $name bulk]} continue
            set x [col $name $k]
            set y $ytrack(below,$row,$net)
            vw m2 $net $x [expr {[get $name gy] - [strip $name] + 0.1}] $y 0.2
            via $net $x $y 2 3
        }
    }

    foreach side {above below} {
        dict for {net k} $level($side,$row) {
            set y $ytrack($side,$row,$net)
            lassign $range($side,$row,$net) x1 x2
            hw m3 $net $y $x1 $x2
            arrive $net [dict get $riser $net] $y
        }
    }
}

# ==============================================================================
# Supplies
# ==============================================================================
# vss along the bottom edge and vdd along the top, on metal 5, with trunks
# down to the buses of the matched groups

set width [expr {2 * $edge}]
wire m5 vss [expr {-$edge}] 0 $edge $wide
wire m5 vdd [expr {-$edge}] [expr {$height - $wide}] $edge $height

proc trunk {net x y1 y2 rows} {
    global base
    vw m5 $net $x $y1 $y2 2.0
    foreach row $rows {
        via $net $x [expr {$base($row) - 0.45}] 2 5
    }
}
foreach s {-1 1} {
    trunk vss [expr {$s * 10.0}] 0 [expr {$base(shunt) - 0.45}] {trim sinka sinkb shunt}
    trunk vss [expr {$s * 45.0}] 0 [expr {$base(sinkb) - 0.45}] {sinka sinkb}
    trunk vdd [expr {$s * 10.0}] [expr {$base(source) - 0.45}] $height {source}
    set name [expr {$s < 0 ? [lindex $matched(follower) 0] : [lindex $matched(follower) end]}]
    trunk vdd [get $name x] [expr {$base(follower) - 0.45}] $height {follower}
}

# ==============================================================================
# Passives
# ==============================================================================
# Resistors between the lane and the capacitors, capacitors at the sides.
# Each terminal reaches its riser on a metal 3 track.

# The track takes the nearest free height, with a jog on the terminal's own
# metal (2 at a resistor, 4 at a capacitor stack).
proc side {net x y0 layer} {
    global riser
    set xr [dict get $riser $net]
    set width [expr {$layer eq "m2" ? 0.3 : 0.4}]
    foreach step {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6 7 -7 8 -8 9 -9 10 -10} {
        set y [expr {$y0 + 0.1 * $step}]
        set h [expr {$width / 2.0}]
        if {[conflict m3 $net [expr {min($x,$xr) - 0.2}] [expr {$y - 0.2}] \
                [expr {max($x,$xr) + 0.2}] [expr {$y + 0.2}] 1] ne ""} continue
        if {[conflict $layer $net [expr {$x - $h}] [expr {min($y,$y0) - $h}] \
                [expr {$x + $h}] [expr {max($y,$y0) + $h}]] ne ""} continue
        break
    }
    if {$layer eq "m2"} { wire m2 $net [expr {$x - 0.2}] [expr {$y0 - 0.2}] [expr {$x + 0.2}] [expr {$y0 + 0.2}] }
    if {$y != $y0} { vw $layer $net $x $y0 $y $width }
    if {$layer eq "m2"} { via $net $x $y 2 3 } else { via $net $x $y 3 4 }
    hw m3 $net $y $x $xr
    arrive $net $xr $y
}

set xres1 [expr {$laneout + 2.5}]
set xres2 [expr {$xres1 + 2.4}]
set xres3 [expr {$xres2 + 3.2}]
set ycs [expr {$wide + 1.0 + 26.4}]
set ycl [expr {$ycs + 26.4 + 3.0 + 16.4}]
set ycv [expr {$height - $wide - 1.0 - 26.4}]
set ymid 70.0

foreach s {-1 1} p {p n} {
    set P [string toupper $p]
    set in [lanenet in $p]
    set out [lanenet out $p]

    res RCM$P [expr {$s * $xres1}] $ymid $in sense_$p
    res RC$P [expr {$s * $xres2}] [expr {$ymid - 3.0}] $out trim_$p
    res RG$P [expr {$s * $xres3}] $ycl drain_$p shunt_$p
    res RS$P [expr {$s * $xres3}] $ycs $out snubber_$p
    cap CS$P [expr {$s * $xcap}] $ycs vss
    cap CL$P [expr {$s * $xcap}] $ycl shunt_$p

    foreach {name end net} [list RCM$P top $in  RCM$P bottom sense_$p  RC$P top $out \
            RC$P bottom trim_$p  RG$P top drain_$p  RG$P bottom shunt_$p  RS$P top $out] {
        side $net [get $name x] [get $name $end] m2
    }

    # snubber: RS to the top plate of CS
    set xi [expr {$s * ($xcap - 27.6)}]
    set yi [get RS$P bottom]
    hw m2 snubber_$p $yi [get RS$P x] $xi 0.4
    via snubber_$p $xi $yi 2 5
    topvia snubber_$p $xi $yi
    rect m6 [expr {$xi - $s * 1.0}] [expr {$yi - 1.0}] [expr {$s * ($xcap - 25.5)}] [expr {$yi + 1.0}]

    # CS plate on vss
    wire m5 vss [expr {$s * $xcap - 10.0}] [expr {$wide - 0.5}] [expr {$s * $xcap + 10.0}] [expr {$ycs - 26.0}]

    # CL: top plate on drain, bottom plate on shunt
    set xi [expr {$s * ($xcap - 17.6)}]
    set yt [expr {$ycl + 8.0}]
    topvia drain_$p $xi $yt
    via drain_$p $xi $yt 4 5
    rect m6 [expr {$xi - $s * 1.0}] [expr {$yt - 1.0}] [expr {$s * ($xcap - 15.5)}] [expr {$yt + 1.0}]
    side drain_$p $xi $yt m4
    set yb [expr {$ycl - 8.0}]
    wire m5 shunt_$p $xi [expr {$yb - 0.5}] [expr {$s * ($xcap - 16.0)}] [expr {$yb + 0.5}]
    via shunt_$p $xi $yb 4 5
    side shunt_$p $xi $yb m4
}

# bias capacitors at the top corners: CVBP on vdd, CVBC on vss up the east edge
cap CVBP [expr {-$xcap}] $ycv vdd
cap CVBC $xcap $ycv vss
wire m5 vdd [expr {-$xcap - 10.0}] [expr {$ycv + 26.0}] [expr {-$xcap + 10.0}] [expr {$height - $wide + 0.5}]
wire m5 vss [expr {$xcap + 27.4}] [expr {$wide - 0.5}] [expr {$xcap + 29.4}] [expr {$ycv + 26.4}]
wire m5 vss [expr {$xcap + 26.0}] [expr {$ycv - 10.0}] [expr {$xcap + 29.4}] [expr {$ycv + 10.0}]
foreach {net side s} {vbp above -1  vbc below 1} {
    set xi [expr {$s * ($xcap - 27.6)}]
    set yt $ytrack($side,source,$net)
    set yi [expr {min(max($yt, $ycv - 24.0), $ycv + 24.0)}]
    topvia $net $xi $yi
    via $net $xi $yi 4 5
    vw m4 $net $xi $yi $yt
    via $net $xi $yt 3 4
    rect m6 [expr {$xi - $s * 1.0}] [expr {$yi - 1.0}] [expr {$s * ($xcap - 25.5)}] [expr {$yi + 1.0}]
}

# ==============================================================================
# Ports
# ==============================================================================
# Each port is drawn out to its edge. en, vcmi and ib leave the bottom on
# metal 3 under the vss strap.

set yport 1.5
foreach {net x} [list en [expr {-$edge + 5.0}] ib [expr {$edge - 5.0}]] {
    set xr [dict get $riser $net]
    hw m3 $net $yport $x $xr
    arrive $net $xr $yport
    wire m3 $net [expr {$x - 0.5}] 0 [expr {$x + 0.5}] $yport
    set pin($net) [list m3 $x 0.5]
}
arrive vcmi 0.0 $yport
wire m3 vcmi -0.3 0 0.3 $yport
set pin(vcmi) [list m3 0.0 0.5]

foreach s {-1 1} p {p n} {
    set net [lanenet in $p]
    set xr [dict get $riser $net]
    set y [expr {$height - 1.5}]
    arrive $net $xr $y
    wire m3 $net [expr {$xr - 0.3}] $y [expr {$xr + 0.3}] $height
    set pin($net) [list m3 $xr [expr {$height - 0.5}]]

    set net [lanenet out $p]
    set xr [dict get $riser $net]
    set y [expr {$ycs + 26.4 + 1.5}]
    hw m3 $net $y $xr [expr {$s * ($edge - 0.5)}]
    arrive $net $xr $y
    via $net [expr {$s * ($edge - 0.5)}] $y 3 4
    wire m4 $net [expr {$s * $edge}] [expr {$y - 0.5}] [expr {$s * ($edge - 1.0)}] [expr {$y + 0.5}]
    set pin($net) [list m4 [expr {$s * ($edge - 0.5)}] $y]
}
set pin(vss) [list m5 0.0 [expr {$wide / 2.0}]]
set pin(vdd) [list m5 0.0 [expr {$height - $wide / 2.0}]]

# ==============================================================================
# Risers
# ==============================================================================

dict for {net ys} $reach {
    set x [dict get $riser $net]
    vw m4 $net $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] \
        [expr {$net in {ap an} ? 1.0 : 0.5}]
}

# ==============================================================================
# EXTBlock
# ==============================================================================
# Magic writes no EXTBlock (111/0) over an rppd. The blocks go into a cell of
# their own as mask hints, which is written to GDS and read back read-only,
# so that the layer reaches the GDS of this cell.

set blocks {}
set outline {1e9 1e9 -1e9 -1e9}
foreach name {RCMP RCMN RCP RCN RGP RGN RSP RSN} {
    lassign [dict get $passive $name] type w l
    set hx [expr {$w / 2.0 + 0.18}]
    set hy [expr {$l / 2.0 + 0.43 + 0.18}]
    set x [get $name x]
    set y [get $name y]
    set box [list [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]]
    foreach value $box { lappend blocks [expr {round($value * 200)}] }
    set outline [list [expr {min([lindex $outline 0], [lindex $box 0])}] \
        [expr {min([lindex $outline 1], [lindex $box 1])}] \
        [expr {max([lindex $outline 2], [lindex $box 2])}] \
        [expr {max([lindex $outline 3], [lindex $box 3])}]]
}
load inbuf_extblock
units internal
property FIXED_BBOX [lmap value $outline {expr {round($value * 200)}}]
property MASKHINTS_EXTBLOCK $blocks
units microns
gds write inbuf_extblock
load inbuf
cellname delete inbuf_extblock
gds readonly true
gds read inbuf_extblock
load inbuf
box values [f [lindex $outline 0]] [f [lindex $outline 1]] [f [lindex $outline 0]] [f [lindex $outline 1]]
getcell inbuf_extblock

# ==============================================================================
# Labels
# ==============================================================================

set index 0
foreach net {inp inn ap an vcmi en ib vdd vss} {
    lassign $pin($net) layer x y
    box values [f $x] [f $y] [f $x] [f $y]
    label $net c $layer
    port make [incr index]
}

# inner nets that testbenches probe
foreach net {drain_p drain_n shunt_p shunt_n vbp vbc sink_p sink_n trim_p trim_n} {
    set ys [dict get $reach $net]
    set y [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    set x [dict get $riser $net]
    box values [f $x] [f $y] [f $x] [f $y]
    label $net c m4
}


select top cell
save inbuf
writeall force
quit -noprompt
