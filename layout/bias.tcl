# ------------------------------------------------------------------------------
# bias.tcl   layout of the constant-gm bias generator
# ------------------------------------------------------------------------------

# ==============================================================================
# Sizes
# ==============================================================================
# Finger w and l in um. A name ending in _N is finger N of one schematic
# device, drawn as its own instance.

set sizes {
  MP1_1    p   10    2
  MP1_2    p   10    2
  MP2_1    p   10    2
  MP2_2    p   10    2
  MO1_1    p   10    2
  MO1_2    p   10    2
  MO1_3    p   10    2
  MO1_4    p   10    2
  MO2_1    p   10    2
  MO2_2    p   10    2
  MO2_3    p   10    2
  MO2_4    p   10    2
  MO3_1    p   10    2
  MO3_2    p   10    2
  MO3_3    p   10    2
  MO3_4    p   10    2
  MSP      p   1     20
  MIP      p   2     0.45
  MPD      p   2     0.45
  MN1      n   10    2
  MN2_1    n   10    2
  MN2_2    n   10    2
  MN2_3    n   10    2
  MN2_4    n   10    2
  MSS      n   2     1
  MSI      n   2     1
  MSD      n   1     0.45
  MIN      n   1     0.45
  MND      n   1     0.45
  RS       r   1     22
}

# ==============================================================================
# Floorplan
# ==============================================================================

# drain, gate, source
set nets {
  MP1      n1     p1     vdd
  MP2      p1     p1     vdd
  MO1      ibuf   p1     vdd
  MO2      iamp   p1     vdd
  MO3      icmfb  p1     vdd
  MSP      st     enb    vdd
  MIP      enb    en     vdd
  MPD      p1     en     vdd
  MN1      n1     n1     vss
  MN2      p1     n1     ns
  MSS      st     n1     vss
  MSI      p1     st     vss
  MSD      st     enb    vss
  MIN      enb    en     vss
  MND      n1     enb    vss
}

# One row, PMOS on the left and NMOS on the right. -NAME is a dummy of NAME's
# size tied to its rail, +NET a vertical link between the channels. The PMOS
# mirror is one palindrome of sixteen fingers (MO1 MO2 MO3 MP1 MP2 ...), the
# NMOS pair puts MN1 between the MN2 fingers.
set prow {+vdd -MO1_1
          MO1_1 MO2_1 MO3_1 MP1_1 MP2_1 MO3_2 MO2_2 MO1_2
          MO1_3 MO2_3 MO3_3 MP2_2 MP1_2 MO3_4 MO2_4 MO1_4
          -MO1_1 MPD MIP MSP}
set nrow {MIN +enb MSD MSS +st MSI MND
          -MN2_1 MN2_1 MN2_2 MN1 MN2_3 MN2_4 -MN2_1 +ns +vss}

# tracks below the row (sources and drains) and above it (gates), nearest
# first; vdd and vss drop to their straps instead
set lower {n1 p1 {ibuf ns} {iamp st} {icmfb enb}}
set upper {{p1 n1} en enb st ns vss}

# port risers on metal4, each from its track up to the top edge
set risers {en MIP ibuf MO1_1 iamp MO2_1 icmfb MO3_1}

set pitch 0.6
set gap(p) 0.2
set gap(n) 1.0
set strap 3.0
set yrow 11.55

# ==============================================================================
# Drawing procs
# ==============================================================================

proc internal {value} {
  return [expr {round($value * 200)}]
}

proc um {value} {
  return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
  box [um $x1] [um $y1] [um $x2] [um $y2]
  paint $layer
}

proc vbar {layer x y1 y2 {width 0.3}} {
  set half [expr {$width / 2}]
  rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
      [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc hbar {layer y x1 x2 {width 0.3}} {
  set half [expr {$width / 2}]
  rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] \
      [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc via {cut below above x y {pad 0.3}} {
  set half [expr {$pad / 2}]
  rect $below [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
  rect $above [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
  rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal2 to metal5. The inner pads are 0.4 um square, the smallest that
# meets the minimum metal area.
proc stack {x y} {
  via via2 metal2 metal3 $x $y 0.4
  via via3 metal3 metal4 $x $y 0.4
  via via4 metal4 metal5 $x $y 0.4
}

proc track {channel net} {
  global lower upper pitch ylow yhigh
  foreach group [set $channel] {
    if {$net in $group} {
      set index [lsearch [set $channel] $group]
      if {$channel eq "lower"} {
        return [expr {$ylow - $index * $pitch}]
      }
      return [expr {$yhigh + $index * $pitch}]
    }
  }
  return ""
}

# M2 from a terminal to its track, with the via noted for the track's length
proc to_track {channel net x y} {
  global span
  set ytrack [track $channel $net]
  vbar metal2 $x $y $ytrack
  via via2 metal2 metal3 $x $ytrack
  lappend span($channel,$net) $x
}

# M2 from a terminal down to its track, or to its strap for a supply
proc drop {net x y} {
  global ystrap
  if {[info exists ystrap($net)]} {
    vbar metal2 $x $y $ystrap($net)
    stack $x $ystrap($net)
    return
  }
  to_track lower $net $x $y
}

proc width_of {name} {
  select cell $name
  lassign [select bbox] x1 y1 x2 y2
  select clear
  return [expr {$x2 - $x1}]
}

# gate contact on top only, so the drains and sources drop freely
proc place_mos {name type w l x} {
  global yrow
  set lly [expr {$type eq "n" ? $yrow - 0.18 : $yrow - 0.62}]
  box [um $x] [um $lly] [um $x] [um $lly]
  magic::gencell sg13g2::sg13_hv_${type}mos $name w $w l $l nf 1 botc 0
  return [width_of $name]
}

# strip of rppd, turned to run along x, lower left corner at x y
proc place_rppd {name w l x y vias} {
  box [um 0] [um 0] [um 0] [um 0]
  magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0 vias $vias
  select cell $name
  clockwise 90
  lassign [select bbox] x1 y1
  box [um $x1] [um $y1] [um $x1] [um $y1]
  move to [um $x] [um $y]
  select clear
  return [width_of $name]
}

# ==============================================================================
# Cell
# ==============================================================================

foreach stale [glob -nocomplain bias.mag bias_extblock.mag bias_extblock.gds] {
  file delete $stale
}
drc off
load bias
cellname delete (UNNAMED)
box 0 0 0 0

# tallest device sets the gate channel
set tallest 0
foreach {name type w l} $sizes {
  set size($name) [list $type $w $l]
  if {$type ne "r"} {
    set tallest [expr {max($tallest, $w)}]
  }
}
foreach {name drain gate source} $nets {
  set terminals($name) [list $drain $gate $source]
}
set ylow  [expr {$yrow - 1.9}]
set yhigh [expr {$yrow + $tallest + 1.1}]

# vss along the bottom edge, vdd above it, both clear of the lower tracks
set ybottom [expr {$ylow - ([llength $lower] - 1) * $pitch - 0.65}]
set ystrap(vdd) [expr {$ybottom - $strap / 2}]
set ystrap(vss) [expr {$ybottom - $strap * 1.5 - 0.6}]

# ==============================================================================
# Device row
# ==============================================================================

set x 1.7
set ptop 0
foreach section {prow nrow} {
  set first($section) $x
  foreach item [set $section] {
    set mark [string index $item 0]
    if {$mark eq "+"} {
      set slot([string range $item 1 end]) [expr {$x + 0.3}]
      set x [expr {$x + 0.6 + $gap(n)}]
      continue
    }
    if {$mark eq "-"} {
      set like [string range $item 1 end]
      lassign $size($like) type w l
      set rail [expr {$type eq "n" ? "vss" : "vdd"}]
      set name D[incr dummies]
      lassign [list $rail $rail $rail] drain gate source
    } else {
      set name $item
      lassign $size($name) type w l
      lassign $terminals([regsub {_[0-9]+$} $name {}]) drain gate source
    }
    set width [place_mos $name $type $w $l $x]

    set margin [expr {$type eq "n" ? 0.15 : 0.77}]
    set xd [expr {$x + $margin}]
    set xs [expr {$x + $width - $margin}]
    set xg [expr {$x + $width / 2}]
    set ypad [expr {$yrow + $w + 0.22}]
    set column($name) [list $xd $xg $xs]

    # gate contact M1 grown to its minimum area
    rect metal1 [expr {$xg - 0.2}] [expr {$yrow + $w + 0.115}] \
        [expr {$xg + 0.2}] [expr {$yrow + $w + 0.6}]

    drop $drain $xd [expr {$yrow + 0.2}]
    drop $source $xs [expr {$yrow + 0.2}]
    # diodes and dummies, gate tied to drain or source
    foreach end [list $drain $source] xend [list $xd $xs] {
      if {$gate eq $end} {
        rect metal2 [expr {min($xg, $xend - 0.15)}] [expr {$ypad - 0.145}] \
            [expr {max($xg, $xend + 0.15)}] [expr {$ypad + 0.145}]
        rect metal2 [expr {$xend - 0.15}] [expr {$yrow + $w - 0.45}] \
            [expr {$xend + 0.15}] [expr {$ypad + 0.145}]
        break
      }
    }
    if {$gate ne $source && [track upper $gate] ne ""} {
      to_track upper $gate $xg [expr {$ypad + 0.15}]
    }
    if {$type eq "p"} {
      set ptop [expr {max($ptop, $yrow + $w + 0.62)}]
    }
    set x [expr {$x + $width + $gap($type)}]
  }
  set last($section) [expr {$x - $gap($type)}]
  if {$section eq "prow"} {
    set x [expr {$x + 2.5}]
  }
}

# ==============================================================================
# Wells and taps
# ==============================================================================
# Taps run under the row, so every drop crosses them on Metal2.

set ytap [expr {$yrow - 1.1}]
rect nwell [expr {$first(prow) - 0.7}] [expr {$ytap - 0.9}] $last(prow) $ptop
foreach {section diff cont inset} {
  prow hvnsubdiff hvnsubdiffcont 0.7
  nrow hvpsubdiff hvpsubdiffcont 0
} {
  set x1 $first($section)
  set x2 [expr {$last($section) - $inset}]
  rect $diff $x1 [expr {$ytap - 0.18}] $x2 [expr {$ytap + 0.18}]
  rect metal1 [expr {$x1 + 0.02}] [expr {$ytap - 0.15}] [expr {$x2 - 0.02}] [expr {$ytap + 0.15}]
  rect $cont [expr {$x1 + 0.1}] [expr {$ytap - 0.08}] [expr {$x2 - 0.1}] [expr {$ytap + 0.08}]
}

# ==============================================================================
# Reference resistor
# ==============================================================================
# RS runs along x above the gate channel, between two dummy strips, with its
# ns end over the ns link beside MN2. The dummies have no vias, so the ns and
# vss drops can cross their ends.

lassign $size(RS) type w l
set ystrip [expr {[track upper vss] + 1.1}]
set strips {DRL RS DRU}
set xr [expr {$slot(ns) + 0.19 - $l - 0.86}]
foreach name $strips {
  set y($name) [expr {$ystrip + ($w + 1.0) * [lsearch $strips $name]}]
  set length [place_rppd $name $w $l $xr $y($name) [expr {$name eq "RS"}]]
  set mid($name) [expr {$y($name) + $w / 2.0}]
}
set xend [expr {$xr + $length}]
set ytop [expr {$y(DRU) + $w}]
set xleft [expr {$xr + 0.19}]
set xright [expr {$xend - 0.19}]

to_track upper vss $xleft $mid(RS)
to_track upper ns $xright $mid(RS)

# dummy ends, tied to vss on both sides
foreach xpad [list $xleft $xright] xtie [list [expr {$xr - 0.8}] [expr {$xend + 0.8}]] {
  foreach name {DRL DRU} {
    hbar metal1 $mid($name) $xpad $xtie
  }
  vbar metal1 $xtie $mid(DRL) $mid(DRU)
  via via1 metal1 metal2 $xtie $mid(DRL)
  to_track upper vss $xtie $mid(DRL)
}

# ==============================================================================
# Links and tracks
# ==============================================================================

foreach net [array names slot] {
  set xs $slot($net)
  set ys [list]
  foreach channel {lower upper} {
    if {[track $channel $net] ne ""} {
      via via2 metal2 metal3 $xs [track $channel $net]
      lappend span($channel,$net) $xs
      lappend ys [track $channel $net]
    }
  }
  if {[info exists ystrap($net)]} {
    via via1 metal1 metal2 $xs $ytap
    stack $xs $ystrap($net)
    lappend ys $ytap $ystrap($net)
  }
  vbar metal2 $xs [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

# port risers, noted on their tracks before the tracks are drawn
foreach {net device} $risers {
  lassign $column($device) xd xg
  set channel [expr {[track upper $net] ne "" ? "upper" : "lower"}]
  set xport($net) [expr {$channel eq "upper" ? $xd : $xg}]
  set yfoot($net) [track $channel $net]
  lappend span($channel,$net) $xport($net)
}

foreach key [array names span] {
  lassign [split $key ,] channel net
  set xs $span($key)
  set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.35}]
  set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.35}]
  hbar metal3 [track $channel $net] $x1 $x2
}

# ==============================================================================
# EXTBlock
# ==============================================================================
# Magic writes no EXTBlock over an rppd, and this Magic saves no mask hint in
# a .mag. The block is drawn as a hint, written to GDS and read back read-only
# so that its GDS is copied out: the poly of the group grown by 0.18 um.

set outline [list [expr {$xr - 0.18}] [expr {$y(DRL) - 0.18}] \
    [expr {$xend + 0.18}] [expr {$ytop + 0.18}]]
set blocks [lmap value $outline {internal $value}]

# Without a fixed outline Magic clips the hints of an empty cell.
load bias_extblock
units internal
property FIXED_BBOX $blocks
property MASKHINTS_EXTBLOCK $blocks
units microns
gds write bias_extblock
load bias
cellname delete bias_extblock
gds readonly true
gds read bias_extblock
load bias
box [um [lindex $outline 0]] [um [lindex $outline 1]] \
    [um [lindex $outline 0]] [um [lindex $outline 1]]
getcell bias_extblock

# ==============================================================================
# Supply straps and ports
# ==============================================================================
# The edges are rounded up to whole um. On the right the margin also covers
# the thick-oxide marker, which the GDS grows 0.07 um past the drawn devices.
# Each port riser climbs on metal4 above everything else and ends in a metal3
# pad on the top edge.

select top cell
lassign [select bbox] xmin ymin xmax ymax
select clear
set xedge [expr {ceil($xmax + 0.1)}]
set ytopedge [expr {ceil($ymax + 1.0)}]
set yvia [expr {$ymax + 0.5}]

foreach net {vdd vss} {
  set half [expr {$strap / 2}]
  rect metal5 0 [expr {$ystrap($net) - $half}] $xedge [expr {$ystrap($net) + $half}]
  set pin($net) [list metal5 [expr {$xedge / 2}] $ystrap($net)]
}

foreach {net device} $risers {
  set xp $xport($net)
  via via3 metal3 metal4 $xp $yfoot($net)
  vbar metal4 $xp $yfoot($net) $yvia
  via via3 metal3 metal4 $xp $yvia
  rect metal3 [expr {$xp - 0.2}] [expr {$yvia - 0.2}] [expr {$xp + 0.2}] $ytopedge
  set pin($net) [list metal3 $xp [expr {$ytopedge - 0.2}]]
}

set index 0
foreach net {en ibuf iamp icmfb vdd vss} {
  lassign $pin($net) layer xp yp
  box [um $xp] [um $yp] [um $xp] [um $yp]
  label $net c $layer
  port make [incr index]
}

select clear
box 0 0 0 0
writeall force
quit -noprompt
