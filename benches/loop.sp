* loop.sp   Rumba-Gain loop gains of every feedback loop
* ------------------------------------------------------------------------------
* Every loop gain comes from one voltage and one current injection at a break
* (Middlebrook's method). The common-mode loops break at vco and vcz. The core
* is the reduced extraction of the whole drawn macro with those two nets cut
* between cmfb and the curamp gates, written by make reduced from the same
* extraction as the macro's own netlist. The other loops break at a series element: unit
* currents into both of its ends give the two-node impedance matrix, from which
* the element follows because it is the only path between its ends, and the
* pair of currents is the Norton form of the series break. The differential
* loop uses the first Rf unit of each side, driven antisymmetrically.
*
* A phase margin alone misses a resonant pole pair above crossover, so the
* differential loop also gives its gain margin and the least distance of T
* from -1, at 2 pF and at 1 pF per output. At codes 0 and 9 the closed loop
* from the inputs runs beside G T/(1 + T) in the same deck: its excess over
* the buffer's own response times that prediction is signal that reaches S
* outside the loop. The buffer's response is divided out because it is in
* series ahead of the network, and its peaking shows in the bw testbench. The
* excess from the inputs with the buffer left in is printed too.
*
* A margin over 180 deg means that the phase started a turn away, or that the
* broken loop has a right-half-plane pole, as a break on the wrong side of the
* common-mode Miller capacitors once gave. Neither is a margin, so it is
* printed as 0.

.include ../build/reduced/rumba_gain_core.spice
.include code.inc

vdd     vdd  0 {vdd}
vref    vref 0 {vdd / 2}
rvocm   vref vocm 1k
vinp    sinp 0 dc 0.9 ac 0
vinn    sinn 0 dc 0.9 ac 0
rsp     sinp inp 50
rsn     sinn inn 50
ven     en   0 {vdd}

xdut    inp inn outp outn vocm en g0 g1 g2 g3 g4 g5 g6 g7 g8 vdd 0
+       vco_amp vco_cmfb vcz_amp vcz_cmfb rumba_gain_core
.param cload=2p
cloadp  outp 0 {cload}
cloadn  outn 0 {cload}

* common-mode loop breaks
vbro    vco_amp vco_cmfb dc 0 ac 0
ibro    0       vco_cmfb dc 0 ac 0
vbrz    vcz_amp vcz_cmfb dc 0 ac 0
ibrz    0       vcz_cmfb dc 0 ac 0

* differential loop, across the first Rf unit of each side
idp     0 outn                 dc 0 ac 0
igp     0 xdut.xsrnp_rf1     dc 0 ac 0
idn     0 outp                 dc 0 ac 0
ign     0 xdut.xsrnn_rf1     dc 0 ac 0

* buffer loop, across the level shift of side p
ibd     0 xdut.xbuf_drain_p    dc 0 ac 0
ibg     0 xdut.xbuf_shunt_p    dc 0 ac 0

* input-stage loop, across the gate resistor of side p
iid     0 xdut.xcur_xdp   dc 0 ac 0
iig     0 xdut.xcur_xgp   dc 0 ac 0

.control
define gft(tv, ti) (tv*ti - 1)/(tv + ti + 2)
* loop gain from the two-node impedance matrix of a series break
define yel(zdd, zgd, zdg, zgg) zgd / (zdd * zgg - zdg * zgd)
define tser(zdd, zgd, zdg, zgg) gft((zdd - zdg) / (zdg - zdd + 1 / yel(zdd, zgd, zdg, zgg)), (1 - yel(zdd, zgd, zdg, zgg) * (zdd - zgd)) / (yel(zdd, zgd, zdg, zgg) * (zdd - zgd)))
set fsweep = ( dec 20 1e4 5e9 )

* Every AC sweep of the extracted core keeps a few hundred megabytes, so each
* code's plots are destroyed before the next code runs, to avoid running out
* of memory when the corners run side by side.

* Z common mode
op
let vzcm = (v(xdut.zp) + v(xdut.zn)) / 2
echo "vzcm = $&vzcm"

set pm_dm = 180
set pm_dm_light = 180
set pm_buf = 180
set pm_in = 180
set gm_dm = 1e3
set omt_dm = 1e3
set cl_excess = -1e3
set cl_excess_inp = -1e3
set lost = 0
foreach load 2e-12 1e-12
  alterparam cload=$load
  if $load > 1.5e-12
    set codes = ( 0 1 2 3 4 5 6 7 8 9 )
    set tag = ""
  else
    set codes = ( 0 9 )
    set tag = "_light"
  end
  foreach k $codes
    alterparam code=$k
    reset
    destroy all

    * differential loop
    alter @idp[acmag] = 1
    alter @idn[acmag] = 1
    alter @idn[acphase] = 180
    ac $fsweep
    let zdd = (v(outn) - v(outp)) / 2
    let zgd = (v(xdut.xsrnp_rf1) - v(xdut.xsrnn_rf1)) / 2
    set first = $curplot
    alter @idp[acmag] = 0
    alter @idn[acmag] = 0
    alter @igp[acmag] = 1
    alter @ign[acmag] = 1
    alter @ign[acphase] = 180
    ac $fsweep
    alter @igp[acmag] = 0
    alter @ign[acmag] = 0
    let zdg = (v(outn) - v(outp)) / 2
    let zgg = (v(xdut.xsrnp_rf1) - v(xdut.xsrnn_rf1)) / 2
    let t = tser({$first}.zdd, {$first}.zgd, zdg, zgg)
    set second = $curplot
    let tmag = mag(t)
    let tdb = db(t)
    let tph = 180 / pi * cph(t)
    meas ac fc_dm when tmag=1 fall=1
    meas ac ph_dm find tph when tmag=1 fall=1
    let pm = 180 + ph_dm
    if pm > 180
      let pm = 0
    end
    echo "pm_dm{$k}{$tag}_deg = $&pm"
    if $load > 1.5e-12
      if pm < $pm_dm
        set pm_dm = "$&pm"
      end
    else
      if pm < $pm_dm_light
        set pm_dm_light = "$&pm"
      end
    end

    * gain margin and least abs(1 + T); a failed meas keeps the old value
    let tdb_180 = 1e9
    meas ac tdb_180 find tdb when tph=-180 fall=1
    if tdb_180 > 1e8
      echo "Error: the loop phase at code $k never reaches -180 deg"
      set lost = 1
    else
      let gm = -tdb_180
      echo "gm_dm{$k}{$tag}_db = $&gm"
      if gm < $gm_dm
        set gm_dm = "$&gm"
      end
    end
    let omt = mag(1 + t)
    meas ac omt_low min omt from=1e6 to=2e9
    echo "omt_min{$k}{$tag} = $&omt_low"
    if omt_low < $omt_dm
      set omt_dm = "$&omt_low"
    end

    * closed loop beside G T/(1 + T), codes 0 and 9
    if ($k = 0) | ($k = 9)
      alter @vinp[acmag] = 0.5
      alter @vinn[acmag] = 0.5
      alter @vinn[acphase] = 180
      ac $fsweep
      alter @vinp[acmag] = 0
      alter @vinn[acmag] = 0
      let hdb = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
      let bdb = db((v(xdut.ap) - v(xdut.an)) / (v(inp) - v(inn)))
      let pdb = db({$second}.t / (1 + {$second}.t))
      let h1 = 1e9
      let b1 = 1e9
      let p1 = 1e9
      meas ac h1 find hdb at=1e6
      meas ac b1 find bdb at=1e6
      meas ac p1 find pdb at=1e6
      let excess = hdb - bdb - pdb - (h1 - b1 - p1)
      let excess_inp = hdb - pdb - (h1 - p1)
      let ex_max = 1e9
      let ex_inp = 1e9
      meas ac ex_max max excess from=1e6 to=150e6
      meas ac ex_inp max excess_inp from=1e6 to=150e6
      if (h1 > 1e8) | (b1 > 1e8) | (p1 > 1e8) | (ex_max > 1e8) | (ex_inp > 1e8)
        echo "Error: no closed-loop excess at code $k"
        set lost = 1
      else
        echo "cl_excess{$k}{$tag}_db = $&ex_max"
        echo "cl_excess_inp{$k}{$tag}_db = $&ex_inp"
        if ex_max > $cl_excess
          set cl_excess = "$&ex_max"
        end
        if ex_inp > $cl_excess_inp
          set cl_excess_inp = "$&ex_inp"
        end
      end
    end

    * buffer loop, 2 pF only
    if $load > 1.5e-12
      alter @ibd[acmag] = 1
      ac $fsweep
      let zdd = v(xdut.xbuf_drain_p)
      let zgd = v(xdut.xbuf_shunt_p)
      set first = $curplot
      alter @ibd[acmag] = 0
      alter @ibg[acmag] = 1
      ac $fsweep
      alter @ibg[acmag] = 0
      let zdg = v(xdut.xbuf_drain_p)
      let zgg = v(xdut.xbuf_shunt_p)
      let t = tser({$first}.zdd, {$first}.zgd, zdg, zgg)
      let tmag = mag(t)
      let tph = 180 / pi * cph(t)
      meas ac fc_buf when tmag=1 fall=1
      meas ac ph_buf find tph when tmag=1 fall=1
      let pm = 180 + ph_buf
      if pm > 180
        let pm = 0
      end
      echo "pm_buffer{$k}_deg = $&pm"
      if pm < $pm_buf
        set pm_buf = "$&pm"
      end
    end
  end
end
alterparam cload=2e-12

* input-stage loop, codes 0 and 9
foreach k 0 9
  alterparam code=$k
  reset
  destroy all
  alter @iid[acmag] = 1
  ac $fsweep
  let zdd = v(xdut.xcur_xdp)
  let zgd = v(xdut.xcur_xgp)
  set first = $curplot
  alter @iid[acmag] = 0
  alter @iig[acmag] = 1
  ac $fsweep
  alter @iig[acmag] = 0
  let zdg = v(xdut.xcur_xdp)
  let zgg = v(xdut.xcur_xgp)
  let t = tser({$first}.zdd, {$first}.zgd, zdg, zgg)
  let tmag = mag(t)
  let tph = 180 / pi * cph(t)
  meas ac fc_in when tmag=1 fall=1
  meas ac ph_in find tph when tmag=1 fall=1
  let pm = 180 + ph_in
  if pm > 180
    let pm = 0
  end
  echo "pm_input{$k}_deg = $&pm"
  if pm < $pm_in
    set pm_in = "$&pm"
  end
end

* common-mode loops, 0 dB code
alterparam code=0
reset
destroy all
alter @vbro[acmag] = 1
ac $fsweep
let vback = v(vco_cmfb)
let vfwd = v(vco_amp)
set first = $curplot
alter @vbro[acmag] = 0
alter @ibro[acmag] = 1
ac $fsweep
alter @ibro[acmag] = 0
let iload = -i(vbro)
let t = gft(-{$first}.vback / {$first}.vfwd, (1 - iload) / iload)
let tmag = mag(t)
let tph = 180 / pi * cph(t)
meas ac fc_cm when tmag=1 fall=1
meas ac ph_cm find tph when tmag=1 fall=1
let pm_cm_deg = 180 + ph_cm
if pm_cm_deg > 180
  let pm_cm_deg = 0
end
echo "pm_cm_deg = $&pm_cm_deg"

alter @vbrz[acmag] = 1
ac $fsweep
let vback = v(vcz_cmfb)
let vfwd = v(vcz_amp)
set first = $curplot
alter @vbrz[acmag] = 0
alter @ibrz[acmag] = 1
ac $fsweep
alter @ibrz[acmag] = 0
let iload = -i(vbrz)
let t = gft(-{$first}.vback / {$first}.vfwd, (1 - iload) / iload)
let tmag = mag(t)
let tph = 180 / pi * cph(t)
meas ac fc_zcm when tmag=1 fall=1
meas ac ph_zcm find tph when tmag=1 fall=1
let pm_zcm_deg = 180 + ph_zcm
if pm_zcm_deg > 180
  let pm_zcm_deg = 0
end
echo "pm_zcm_deg = $&pm_zcm_deg"

echo "pm_dm_deg = $pm_dm"
echo "pm_dm_light_deg = $pm_dm_light"
if $lost = 0
  echo "gm_dm_db = $gm_dm"
  echo "omt_min = $omt_dm"
  echo "cl_excess_db = $cl_excess"
  echo "cl_excess_inp_db = $cl_excess_inp"
end
echo "pm_buffer_deg = $pm_buf"
echo "pm_input_deg = $pm_in"
.endc

.end
