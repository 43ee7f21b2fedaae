* model_loop.sp   Rumba-Gain differential loop gain at every code, model fit
* ------------------------------------------------------------------------------
* Transistors only. The break is the loop testbench's: unit currents into both
* ends of the first Rf unit of each side, driven antisymmetrically, give the
* two-node impedance matrix and from it the loop gain.

vinp    sinp 0 dc 0.9 ac 0
vinn    sinn 0 dc 0.9 ac 0
ven     en   0 {vdd}

idp     0 outn                      dc 0 ac 0
igp     0 xdut.xsrnp_rf1    dc 0 ac 0
idn     0 outp                      dc 0 ac 0
ign     0 xdut.xsrnn_rf1    dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
define gft(tv, ti) (tv*ti - 1)/(tv + ti + 2)
define yel(zdd, zgd, zdg, zgg) zgd / (zdd * zgg - zdg * zgd)
define tser(zdd, zgd, zdg, zgg) gft((zdd - zdg) / (zdg - zdd + 1 / yel(zdd, zgd, zdg, zgg)), (1 - yel(zdd, zgd, zdg, zgg) * (zdd - zgd)) / (yel(zdd, zgd, zdg, zgg) * (zdd - zgd)))

* Each code's plots are destroyed once its loop gain is written, because the
* AC sweeps of the extracted core would otherwise hold gigabytes by code 9.
foreach k 0 1 2 3 4 5 6 7 8 9
  alterparam code=$k
  reset
  destroy all

  * output end
  alter @idp[acmag] = 1
  alter @idn[acmag] = 1
  alter @idn[acphase] = 180
  ac dec 40 100k 2g
  let zdd = (v(outn) - v(outp)) / 2
  let zgd = (v(xdut.xsrnp_rf1) - v(xdut.xsrnn_rf1)) / 2
  set first = $curplot
  alter @idp[acmag] = 0
  alter @idn[acmag] = 0

  * summing-node end
  alter @igp[acmag] = 1
  alter @ign[acmag] = 1
  alter @ign[acphase] = 180
  ac dec 40 100k 2g
  alter @igp[acmag] = 0
  alter @ign[acmag] = 0
  let zdg = (v(outn) - v(outp)) / 2
  let zgg = (v(xdut.xsrnp_rf1) - v(xdut.xsrnn_rf1)) / 2
  let t = tser({$first}.zdd, {$first}.zgd, zdg, zgg)
  let re{$k} = real(t)
  let im{$k} = imag(t)
  wrdata loop{$k}.txt re{$k} im{$k}
end
.endc
