# ------------------------------------------------------------------------------
# rumba_gain.tcl   macro top level: blocks, routes, pins and LEF
# ------------------------------------------------------------------------------

# ==============================================================================
# Floorplan
# ==============================================================================
# x = 0 is the axis of symmetry. From the bottom: the code bus band, cmfb and
# bias, curamp, the two srn (p side left, n side mirrored on the right) and
# inbuf. The side channels carry the code bus, ap and an, the Rf returns and
# the vdd and vss straps. Block origins sit on whole 0.01 um steps.

set gap      40.0
set ycmfb    20.0
set ycur     184.0
set ysrn     269.0
set xcmfb   -62.0
set xbias    55.0
set inbufgap 10.0

# code bus, from the far side of the channel inwards: g0 to g8, then en
set bus      {g0 g1 g2 g3 g4 g5 g6 g7 g8 en}
set buspitch 0.8
set xbus     210.0
set ybottom  3.0
set ychannel 203.0

# side channel tracks, mirrored on the right. The vdd and vss straps, 6 um
# wide and the height of the macro, stand 5 um apart and 5 um from the Rf
# returns: the least TopMetal2 space beside a line over 5 um wide on a run
# over 50 um (TM2.bR).
set xibuf    219.4
set xinput   221.0
set xreturn  223.0
set xvdd     232.0
set xvss     243.0
set edge     247.0
set strap    6.0

# routing tracks under curamp
set youtn    57.0
set youtp    61.0
set yiamp    65.0
set ybiasrun 68.5

# ==============================================================================
# Drawing procs
# ==============================================================================

proc f {value} { return [format %.3f [expr {round($value * 200) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [f [expr {min($x1, $x2)}]] [f [expr {min($y1, $y2)}]] \
        [f [expr {max($x1, $x2)}]] [f [expr {max($y1, $y2)}]]
    paint $layer
}

# wires: horizontal at y from x1 to x2, vertical at x from y1 to y2
proc hw {layer y x1 x2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vw {layer x y1 y2 {width 0.4}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

# wire width and via pad by layer: Metal2 to Metal5, TopMetal1, TopMetal2
array set width {2 0.4 3 0.4 4 0.4 5 0.4 6 1.8 7 2.0}

proc wire {m args} {
    global width
    foreach {x1 y1} [lrange $args 0 1] break
    foreach {x2 y2} [lrange $args 2 end] {
        if {$x1 == $x2} {
            vw m$m $x1 $y1 $y2 $width($m)
        } else {
            hw m$m $y1 $x1 $x2 $width($m)
        }
        set x1 $x2
        set y1 $y2
    }
}

# via stack from metal lo to metal hi at one point
proc stack {x y lo hi} {
    for {set m $lo} {$m < $hi} {incr m} {
        switch $m {
            5 {
                rect m5 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
                rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
                rect m6 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
            }
            6 {
                rect m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
                rect via6 [expr {$x - 0.95}] [expr {$y - 0.95}] [expr {$x + 0.95}] [expr {$y + 0.95}]
                rect m7 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
            }
            default {
                set n [expr {$m + 1}]
                rect m$m [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
                rect via$m [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
                rect m$n [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            }
        }
    }
}

# ==============================================================================
# Blocks
# ==============================================================================

# port labels of a block from its .mag, as name -> {layer x y} in the cell's um
proc ports {cell} {
    set result [dict create]
    set file [open $cell.mag]
    foreach line [split [read $file] "\n"] {
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x1 y1 x2 y2 name]} {
            dict set result $name [list $layer [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
        }
    }
    close $file
    return $result
}

# bounding box of a block in its own um
proc extent {cell} {
    load $cell
    select top cell
    set values [box values]
    return $values
}

# instance with its origin at x y, mirrored about its own y axis if flip
proc place {cell name x y flip} {
    global pin
    load rumba_gain
    box values 0 0 0 0
    if {$flip} {
        getcell $cell h child 0 0 parent [f $x]um [f $y]um
    } else {
        getcell $cell child 0 0 parent [f $x]um [f $y]um
    }
    identify $name
    set sign [expr {$flip ? -1 : 1}]
    dict for {net spot} [ports $cell] {
        lassign $spot layer px py
        set pin($name,$net) [list $layer [expr {$x + $sign * $px}] [expr {$y + $py}]]
    }
    select clear
}

proc px {name net} { global pin; return [lindex $pin($name,$net) 1] }
proc py {name net} { global pin; return [lindex $pin($name,$net) 2] }

foreach stale [glob -nocomplain rumba_gain.mag rumba_gain.lef] {
    file delete $stale
}
drc off

set size(inbuf) [extent inbuf]
set size(bias)  [extent bias]
load rumba_gain
cellname delete (UNNAMED)

place srn    xsrnp [expr {-$gap / 2 - 178.4}] $ysrn 0
place srn    xsrnn [expr {$gap / 2 + 178.4}]  $ysrn 1
place curamp xcur  0 $ycur 0
place cmfb   xcm   $xcmfb $ycmfb 0

lassign $size(bias) bx1 by1 bx2 by2
place bias xbias [expr {$xbias - $bx1}] [expr {$ycmfb - $by1}] 0
set biastop [expr {$ycmfb + $by2 - $by1}]

lassign $size(inbuf) ix1 iy1 ix2 iy2
set srntop [expr {$ysrn + 17.505}]
place inbuf xbuf [expr {-($ix1 + $ix2) / 2}] [expr {$srntop + $inbufgap - $iy1}] 0
set top [expr {$srntop + $inbufgap + $iy2 - $iy1}]
load rumba_gain

# ==============================================================================
# Summing nodes
# ==============================================================================
# Each S leaves the inner end of its srn strap on Metal5, over the strap
# itself, and drops to curamp in the gap between the two srn. The n side
# joins its curamp strap 10 um further in, so both drops sit at 15 um.

set ys [expr {$ysrn - 54.215}]
set xs [expr {$gap / 2 + 10.4}]
stack [expr {-$xs}] $ys 3 5
stack $xs $ys 3 5
wire 5 [expr {-$xs}] $ys -15 $ys -15 [py xcur sp]
stack -15 [py xcur sp] 3 5
wire 5 $xs $ys 15 $ys 15 [py xcur sn] [px xcur sn] [py xcur sn]
stack [px xcur sn] [py xcur sn] 3 5

# ==============================================================================
# Common-mode nets
# ==============================================================================

# vcmi down the axis, then onto curamp's M1 gate bar west of its vco line
set xvcmi -5.5
set yvcmi [expr {$ycur - 11.865}]
set yjog [expr {$ycur + 14.0}]
set yleave [expr {$srntop + $inbufgap / 2}]
wire 3 0 [py xbuf vcmi] 0 $yleave
stack 0 $yleave 3 5
wire 5 0 $yleave 0 $yjog $xvcmi $yjog $xvcmi $yvcmi
stack $xvcmi $yvcmi 2 5

# vcz from the top strap of curamp, round its west side to cmfb
set xvcz -42.0
set yvcz [expr {$ycmfb + 10.0}]
stack $xvcz [expr {$ycur + 8.0}] 3 7
wire 7 $xvcz [expr {$ycur + 8.0}] $xvcz $yvcz
stack $xvcz $yvcz 5 7
wire 5 $xvcz $yvcz [px xcm vcz] $yvcz [px xcm vcz] [py xcm vcz]
stack [px xcm vcz] [py xcm vcz] 3 5

# vco from its curamp strap east of the bias lines that cross it on Metal4
set xvco 8.0
stack $xvco [py xcur vco] 3 7
wire 7 $xvco [py xcur vco] $xvco [py xcm vco]
stack $xvco [py xcm vco] 5 7
wire 5 $xvco [py xcm vco] [px xcm vco] [py xcm vco]
stack [px xcm vco] [py xcm vco] 3 5

# Z nodes down each side of curamp, across cmfb under its vss strap
set yz [expr {$ycmfb + 20.0}]
foreach side {zp zn} {
    set x [px xcur $side]
    stack $x [py xcur $side] 3 7
    wire 7 $x [py xcur $side] $x $yz
    stack $x $yz 5 7
    wire 5 $x $yz [px xcm $side] $yz [px xcm $side] [py xcm $side]
    stack [px xcm $side] [py xcm $side] 3 5
}

# ==============================================================================
# Outputs and Rf returns
# ==============================================================================
# Each output drops on TopMetal2 to its pin at the bottom edge. Its Rf return
# crosses under curamp on TopMetal1 to the opposite side channel, so outn
# reaches the a-side srn (Sp) and outp the n side.

foreach {out sign yrun} [list outp 1 $youtp outn -1 $youtn] {
    set x [px xcur $out]
    stack $x [py xcur $out] 3 7
    wire 7 $x [py xcur $out] $x 1.0
    stack $x $yrun 6 7
    set xside [expr {$sign * $xreturn}]
    wire 6 $x $yrun $xside $yrun
    stack $xside $yrun 6 7
    set srn [expr {$sign > 0 ? "xsrnn" : "xsrnp"}]
    set yo [py $srn o]
    wire 7 $xside $yrun $xside $yo
    stack $xside $yo 4 7
    wire 4 $xside $yo [px $srn o] $yo

    # cmfb sense ends
    set yc [py xcm $out]
    stack $x $yc 5 7
    wire 5 $x $yc [px xcm $out] $yc
    stack [px xcm $out] $yc 2 5
}

# ==============================================================================
# Inputs
# ==============================================================================

foreach {side srn sign} {ap xsrnp -1 an xsrnn 1} {
    set x [expr {$sign * $xinput}]
    set y [py xbuf $side]
    wire 4 [px xbuf $side] $y $x $y $x [py $srn a] [px $srn a] [py $srn a]
}

# ==============================================================================
# Bias lines
# ==============================================================================

# ibuf up the n-side channel to inbuf on Metal3, under the an and Rf stubs,
# over icmfb, which runs west to cmfb
wire 3 [px xbias ibuf] [py xbias ibuf] [px xbias ibuf] $ybiasrun
stack [px xbias ibuf] $ybiasrun 3 4
wire 4 [px xbias ibuf] $ybiasrun $xibuf $ybiasrun
stack $xibuf $ybiasrun 3 4
set y [expr {[py xbuf ib] - 2.0}]
wire 3 $xibuf $ybiasrun $xibuf $y
stack $xibuf $y 3 4
wire 4 $xibuf $y [px xbuf ib] $y
stack [px xbuf ib] $y 3 4
wire 3 [px xbuf ib] $y [px xbuf ib] [py xbuf ib]

set yicmfb [expr {$biastop + 4.0}]
wire 3 [px xbias icmfb] [py xbias icmfb] [px xbias icmfb] $yicmfb
stack [px xbias icmfb] $yicmfb 3 4
wire 4 [px xbias icmfb] $yicmfb [px xcm ib] $yicmfb [px xcm ib] [py xcm ib]
stack [px xcm ib] [py xcm ib] 3 4

# iamp up into curamp on the top metals
set xiamp 13.0
stack [px xcur ib] [py xcur ib] 3 6
wire 6 [px xcur ib] [py xcur ib] $xiamp [py xcur ib]
stack $xiamp [py xcur ib] 6 7
wire 7 $xiamp [py xcur ib] $xiamp $yiamp
stack $xiamp $yiamp 6 7
wire 6 $xiamp $yiamp [px xbias iamp] $yiamp
stack [px xbias iamp] $yiamp 3 6
wire 3 [px xbias iamp] $yiamp [px xbias iamp] [py xbias iamp]

# ==============================================================================
# Code bus and en
# ==============================================================================
# Metal2 runs across, Metal3 up and down. Each srn pin drops to its track in
# the channel under the srn row, which leads out to its side channel and down
# to the band along the bottom edge, where the two sides meet and the pins
# leave. en also climbs on to inbuf.

foreach net $bus {
    set k [lsearch $bus $net]
    set xk [expr {$xbus + $k * $buspitch}]
    set yk [expr {$ychannel - $k * $buspitch}]
    set yb [expr {$ybottom + $k * $buspitch}]
    foreach {srn sign} {xsrnp -1 xsrnn 1} {
        set x [px $srn $net]
        stack $x [py $srn $net] 2 3
        wire 3 $x [py $srn $net] $x $yk
        stack $x $yk 2 3
        wire 2 $x $yk [expr {$sign * $xk}] $yk
        stack [expr {$sign * $xk}] $yk 2 3
        wire 3 [expr {$sign * $xk}] $yk [expr {$sign * $xk}] $yb
        stack [expr {$sign * $xk}] $yb 2 3
    }
    wire 2 [expr {-$xk}] $yb $xk $yb
}

# pins of the code bus, in a row at the bottom edge left of centre
set xpin -150.0
foreach net $bus {
    set k [lsearch $bus $net]
    set yb [expr {$ybottom + $k * $buspitch}]
    set x [expr {$xpin + $k * 2.0}]
    stack $x $yb 2 3
    wire 3 $x $yb $x 0.2
    set edgepin($net) [list m3 $x 0]
}

# en to the blocks
set yen [expr {$ybottom + [lsearch $bus en] * $buspitch}]
set xen [expr {-($xbus + [lsearch $bus en] * $buspitch)}]
wire 3 $xen $yen $xen [expr {[py xbuf en] - 3.0}] [px xbuf en] [expr {[py xbuf en] - 3.0}]
stack [px xbuf en] [expr {[py xbuf en] - 3.0}] 3 4
stack $xen [expr {[py xbuf en] - 3.0}] 3 4
wire 4 $xen [expr {[py xbuf en] - 3.0}] [px xbuf en] [expr {[py xbuf en] - 3.0}]
wire 3 [px xbuf en] [expr {[py xbuf en] - 3.0}] [px xbuf en] [py xbuf en]

set x [px xcm en]
stack $x $yen 2 4
wire 4 $x $yen $x [py xcm en]
stack $x [py xcm en] 3 4

set y [expr {$biastop + 2.0}]
stack [expr {-$xen}] $y 3 4
wire 4 [expr {-$xen}] $y [px xbias en] $y
stack [px xbias en] $y 3 4
wire 3 [px xbias en] $y [px xbias en] [py xbias en]

set xencur -14.0
stack $xencur $yen 2 7
wire 7 $xencur $yen $xencur [py xcur en]
stack $xencur [py xcur en] 6 7
wire 6 $xencur [py xcur en] [px xcur en] [py xcur en]
stack [px xcur en] [py xcur en] 3 6

# ==============================================================================
# vocm
# ==============================================================================

stack [px xcm vocm] [py xcm vocm] 3 4
wire 4 [px xcm vocm] [py xcm vocm] [px xcm vocm] 0.2
set edgepin(vocm) [list m4 [px xcm vocm] 0]

# ==============================================================================
# Supplies
# ==============================================================================
# vdd and vss run up both side channels on TopMetal2. Each block joins them
# on TopMetal1 or Metal5, with its own taps.

foreach sign {-1 1} {
    rect m7 [expr {$sign * $xvdd - $strap / 2}] 0 [expr {$sign * $xvdd + $strap / 2}] $top
    rect m7 [expr {$sign * $xvss - $strap / 2}] 0 [expr {$sign * $xvss + $strap / 2}] $top
}

# straps from a tap at x y on metal m out to both side straps
proc supply {net m x y} {
    global xvdd xvss
    set xside [expr {$net eq "vdd" ? $xvdd : $xvss}]
    set sign [expr {$x < 0 ? -1 : 1}]
    stack $x $y $m 6
    wire 6 $x $y [expr {$sign * $xside}] $y
    stack [expr {$sign * $xside}] $y 6 7
}

# curamp: vss trunks and vdd trunks through TopVia1, across on TopMetal1
foreach sign {-1 1} {
    stack [expr {$sign * 17.5}] [expr {$ycur - 68.0}] 5 6
    stack [expr {$sign * 21.7}] [expr {$ycur - 108.0}] 5 6
    stack [expr {$sign * $xvss}] [expr {$ycur - 68.0}] 6 7
    stack [expr {$sign * $xvdd}] [expr {$ycur - 108.0}] 6 7
}
wire 6 [expr {-$xvss}] [expr {$ycur - 68.0}] $xvss [expr {$ycur - 68.0}]
wire 6 [expr {-$xvdd}] [expr {$ycur - 108.0}] $xvdd [expr {$ycur - 108.0}]

# inbuf and bias: their Metal5 straps out to the side straps
foreach block {xbuf xbias} {
    foreach net {vdd vss} {
        set y [py $block $net]
        set xside [expr {$net eq "vdd" ? $xvdd : $xvss}]
        set signs [expr {$block eq "xbuf" ? {-1 1} : {1}}]
        foreach sign $signs {
            wire 5 [px $block $net] $y [expr {$sign * $xside}] $y
            stack [expr {$sign * $xside}] $y 5 7
        }
    }
}

# srn: the outer ends of their rails
foreach {srn sign} {xsrnp -1 xsrnn 1} {
    set x [expr {$sign * ($gap / 2 + 178.4 - 1.5)}]
    set y [expr {$ysrn - 62.5}]
    stack $x $y 2 5
    wire 5 $x $y [expr {$sign * $xvdd}] $y
    stack [expr {$sign * $xvdd}] $y 5 7
    set x [expr {$sign * ($gap / 2 + 178.4 + 3.0)}]
    set y [expr {$ysrn - 63.8}]
    stack $x $y 1 5
    wire 5 $x [expr {$y - 1.2}] [expr {$sign * $xvss}] [expr {$y - 1.2}]
    wire 5 $x $y $x [expr {$y - 1.2}]
    stack [expr {$sign * $xvss}] [expr {$y - 1.2}] 5 7
}

# cmfb: its vdd and vss tracks, on TopMetal1 to the west straps
supply vdd 3 [px xcm vdd] [py xcm vdd]
supply vss 3 [px xcm vss] [py xcm vss]

set edgepin(vdd) [list m7 [expr {-$xvdd}] 0]
set edgepin(vss) [list m7 [expr {-$xvss}] 0]

# ==============================================================================
# Ports
# ==============================================================================

set edgepin(outp) [list m7 [px xcur outp] 0]
set edgepin(outn) [list m7 [px xcur outn] 0]
foreach net {inp inn} {
    set edgepin($net) [list m3 [px xbuf $net] $top]
}

# each pin a rectangle of its wire, 1 um deep from the edge
set index 0
foreach net {inp inn outp outn vocm en g0 g1 g2 g3 g4 g5 g6 g7 g8 vdd vss} {
    lassign $edgepin($net) layer x y
    set m [string index $layer end]
    set h [expr {$net in {vdd vss} ? $strap / 2 : $width($m) / 2}]
    set y1 [expr {$y < 1 ? 0 : $top - 1.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] [expr {$y1 + 1.0}]
    label $net c $layer
    port make [incr index]
}

# ==============================================================================
# Probe points
# ==============================================================================
# The loop testbench breaks the differential loop at the first Rf unit. That
# node is lost when the Rf string is merged for the match, and a block's own
# labels do not survive the flattened extraction, so the top cell names it.

foreach srn {xsrnp xsrnn} {
    lassign $pin($srn,rf\[1\]) layer x y
    rect $layer [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    box values [f $x] [f $y] [f $x] [f $y]
    label ${srn}_rf1 c $layer
}

# ==============================================================================
# Outline and LEF
# ==============================================================================

units internal
property FIXED_BBOX [list [expr {round(-$edge * 200)}] 0 [expr {round($edge * 200)}] [expr {round($top * 200)}]]
units microns
select top cell
puts "rumba_gain: [f [expr {2 * $edge}]] x [f $top] um"
save rumba_gain

# The abstract keeps 1 um of each pin at the edge and blocks the rest
lef write rumba_gain -hide 1.0
set file [open rumba_gain.lef]
set text [read $file]
close $file
set file [open rumba_gain.lef w]
puts -nonewline $file "# Generated by layout/rumba_gain.tcl (Magic lef write); do not edit.\n$text"
close $file
quit -noprompt
