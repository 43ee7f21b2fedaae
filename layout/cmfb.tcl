# ------------------------------------------------------------------------------
# cmfb.tcl   layout of the output and Z common-mode loops
# ------------------------------------------------------------------------------

# ==============================================================================
# Sizes
# ==============================================================================
# Finger w and l in um. A name ending in _N is finger N of one schematic
# device, drawn as its own instance.

set sizes {
  MENP     p   4     0.45
  MPD2     p   4     0.45
  MPD3     p   4     0.45
  MPD4     p   4     0.45
  MB2      p   10    1
  MRB      p   10    1
  MZC_1    p   1.5   1
  MZC_2    p   1.5   1
  MZD_1    p   1.5   1
  MZD_2    p   1.5   1
  MOC_1    p   1.5   1
  MOC_2    p   1.5   1
  MOD_1    p   1.5   1
  MOD_2    p   1.5   1
  MENN     n   2     0.45
  MPD1     n   2     0.45
  MB0      n   8     1
  MB1      n   8     1
  MRD      n   12.5  0.5
  MZT      n   2     1
  MZA1     n   4     1
  MZA2     n   4     1
  MZB_1    n   4     1
  MZB_2    n   4     1
  MOT      n   4     1
  MOA_1    n   2     1
  MOA_2    n   2     1
  MOB_1    n   2     1
  MOB_2    n   2     1
  RSP      r   1     110
  RSN      r   1     110
  RREF     r   1     30
}

# ==============================================================================
# Floorplan
# ==============================================================================

# drain, gate, source
set nets {
  MENP     enb   en    vdd
  MPD2     vbp   en    vdd
  MPD3     vco   en    vdd
  MPD4     vcz   en    vdd
  MB2      vbp   vbp   vdd
  MRB      vrz   vbp   vdd
  MZC_1    za    za    vdd
  MZC_2    za    za    vdd
  MZD_1    vcz   za    vdd
  MZD_2    vcz   za    vdd
  MOC_1    oa    oa    vdd
  MOC_2    oa    oa    vdd
  MOD_1    vco   oa    vdd
  MOD_2    vco   oa    vdd
  MENN     enb   en    vss
  MPD1     ib    enb   vss
  MB0      ib    ib    vss
  MB1      vbp   ib    vss
  MRD      vrz   vrz   nrz
  MZT      tz    ib    vss
  MZA1     za    zp    tz
  MZA2     za    zn    tz
  MZB_1    vcz   vrz   tz
  MZB_2    vcz   vrz   tz
  MOT      to    ib    vss
  MOA_1    oa    cm    to
  MOA_2    oa    cm    to
  MOB_1    vco   vocm  to
  MOB_2    vco   vocm  to
}

# One row, PMOS on the left and NMOS on the right. -NAME is a dummy of NAME's
# size tied to its rail, +NET a vertical link between the channels. The output
# CM pair and both mirrors are ABBA rows of two fingers, between dummies.
set prow {+vdd MENP MPD2 MPD3 MPD4 MB2 MRB -MZC_1 MZC_1 MZD_1 MZD_2 MZC_2 -MZD_1
          -MOC_1 MOC_1 MOD_1 MOD_2 MOC_2 -MOD_1}
set nrow {MENN +enb MPD1 MB0 MB1 MRD MZT -MZA1 MZA1 MZB_1 MZB_2 MZA2 -MZA1 +vss
          MOT -MOA_1 MOA_1 MOB_1 MOB_2 MOA_2 -MOB_1}

# tracks below the row (sources and drains) and above it (gates), nearest first
set lower {vco oa vbp vcz za vrz {ib tz to} {enb nrz} {vdd vss}}
set upper {{en ib} {vbp enb} {za vrz} {oa zp} zn vocm cm vss}

set pitch 0.6
set gap(p) 0.2
set gap(n) 1.0
set yrow 9.0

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

proc via {cut below above x y} {
  rect $below [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
  rect $above [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
  rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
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

foreach stale [glob -nocomplain cmfb.mag cmfb_extblock.mag cmfb_extblock.gds] {
  file delete $stale
}
drc off
load cmfb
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
      lassign $terminals($name) drain gate source
    }
    set width [place_mos $name $type $w $l $x]

    set margin [expr {$type eq "n" ? 0.15 : 0.77}]
    set xd [expr {$x + $margin}]
    set xs [expr {$x + $width - $margin}]
    set xg [expr {$x + $width / 2}]
    set ypad [expr {$yrow + $w + 0.22}]

    # gate contact M1 grown to its minimum area
    rect metal1 [expr {$xg - 0.2}] [expr {$yrow + $w + 0.115}] \
        [expr {$xg + 0.2}] [expr {$yrow + $w + 0.6}]

    to_track lower $drain $xd [expr {$yrow + 0.2}]
    to_track lower $source $xs [expr {$yrow + 0.2}]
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
    set xsource($name) $xs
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
# Resistors
# ==============================================================================
# RSP and RSN run side by side with a dummy strip on each side, above the
# gate channel. The dummies have no vias, so the cm bar can cross their ends.

set xr 1.5
lassign $size(RSP) type w l
set ystrip [expr {[track upper vss] + 1.1}]
set strips {DRL RSP RSN DRU}
foreach name $strips {
  set y($name) [expr {$ystrip + ($w + 1.0) * [lsearch $strips $name]}]
  set length [place_rppd $name $w $l $xr $y($name) [expr {$name in {RSP RSN}}]]
  set mid($name) [expr {$y($name) + $w / 2.0}]
}
set xend [expr {$xr + $length}]
set ytop [expr {$y(DRU) + $w}]
set xleft [expr {$xr + 0.19}]
set xright [expr {$xend - 0.19}]

# sense ends
set half [expr {$w / 2.0 - 0.07}]
foreach {name net} {RSP outp RSN outn} {
  rect metal2 0 [expr {$mid($name) - $half}] [expr {$xr + 0.375}] [expr {$mid($name) + $half}]
  set pin($net) [list metal2 0.3 $mid($name)]
}
vbar metal2 $xright $mid(RSN) [track upper cm] 0.36
via via2 metal2 metal3 $xright [track upper cm]
lappend span(upper,cm) $xright

# dummy ends, tied to vss on both sides
foreach xpad [list $xleft $xright] xtie [list [expr {$xr - 0.8}] [expr {$xend + 0.8}]] {
  foreach name {DRL DRU} {
    hbar metal1 $mid($name) $xpad $xtie
  }
  vbar metal1 $xtie $mid(DRL) $mid(DRU)
  via via1 metal1 metal2 $xtie $mid(DRL)
  to_track upper vss $xtie $mid(DRL)
}

# RREF under the lower channel, its nrz end below the MRD source
lassign $size(RREF) type w l
set yref [expr {[track lower vss] - 2.0}]
set xref [expr {$xsource(MRD) - 0.19}]
set reflength [place_rppd RREF $w $l $xref $yref 1]
to_track lower nrz [expr {$xref + 0.19}] [expr {$yref + $w / 2.0}]
to_track lower vss [expr {$xref + $reflength - 0.19}] [expr {$yref + $w / 2.0}]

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
  if {$net in {vss vdd}} {
    via via1 metal1 metal2 $xs $ytap
    lappend ys $ytap
  }
  vbar metal2 $xs [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
}

foreach key [array names span] {
  lassign [split $key ,] channel net
  set xs $span($key)
  set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.35}]
  set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.35}]
  hbar metal3 [track $channel $net] $x1 $x2
  if {![info exists pin($net)]} {
    set pin($net) [list metal3 [expr {($x1 + $x2) / 2}] [track $channel $net]]
  }
}

# ==============================================================================
# Ports
# ==============================================================================

set index 0
foreach net {outp outn vocm zp zn vcz vco en ib vdd vss} {
  lassign $pin($net) layer xp yp
  box [um $xp] [um $yp] [um $xp] [um $yp]
  label $net c $layer
  port make [incr index]
}

# ==============================================================================
# EXTBlock
# ==============================================================================
# Magic writes no EXTBlock over an rppd, and this Magic saves no mask hint in
# a .mag. The block is drawn as a hint, written to GDS and read back read-only
# so that its GDS is copied out: the poly of each group grown by 0.18 um.

set blocks [list]
foreach {x1 y1 x2 y2} [list $xr $y(DRL) $xend $ytop \
    $xref $yref [expr {$xref + $reflength}] [expr {$yref + $w}]] {
  foreach value [list [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] \
      [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]] {
    lappend blocks [internal $value]
  }
}
set outline [list 0 [expr {$yref - 0.3}] [expr {$xend + 1.5}] [expr {$ytop + 1.3}]]

# Without a fixed outline Magic clips the hints of an empty cell.
load cmfb_extblock
units internal
property FIXED_BBOX [lmap value $outline {internal $value}]
property MASKHINTS_EXTBLOCK $blocks
units microns
gds write cmfb_extblock
load cmfb
cellname delete cmfb_extblock
gds readonly true
gds read cmfb_extblock
load cmfb
box [um [lindex $outline 0]] [um [lindex $outline 1]] \
    [um [lindex $outline 0]] [um [lindex $outline 1]]
getcell cmfb_extblock

select clear
box 0 0 0 0
writeall force
quit -noprompt
