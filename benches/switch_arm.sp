* switch_arm.sp   srn arm currents, HD3 and gain quantisation
* ------------------------------------------------------------------------------

.param fsig=5meg
.param peak0=0.5 peak9=0.063 peakrf=0.5

vdd     vdd  0 {vdd}

* The summing-node level follows the corner as in the macro: a replica of M1,
* gate at the 0.9 V input common mode, carries 12 times a line of the bias
* generator, as M1 does through the X sink. At 3.6 V the HD3 moves by about
* 8 dB per 100 mV of this level.
xbias   vdd  ib1 ib2 ib3 vdd 0 bias
xd1     ib1  ib1 0 0 sg13_hv_nmos w=3u l=3u ng=1
xd2     ib2  ib2 0 0 sg13_hv_nmos w=3u l=3u ng=1
xd3     ib3  ib3 0 0 sg13_hv_nmos w=3u l=3u ng=1
xsink   pd   ib1 0 0 sg13_hv_nmos w=36u l=3u ng=12
xpd     pd   pd  vdd vdd sg13_hv_pmos w=20u l=1u ng=2
xpo     vsum pd  vdd vdd sg13_hv_pmos w=20u l=1u ng=2
vcmi    cmi  0 0.9
xrep    0    cmi vsum vsum sg13_hv_pmos w=240u l=0.6u ng=24

* ==============================================================================
* HD3 at codes 0 and 9
* ==============================================================================
* Each instance has its own a, o and s sources, so i(va*) is the input-arm
* current and i(vo*) the Rf-arm current.

vcode   on   0 pulse(0 {vdd} 20n 2n 2n 1 2)

ea0     a0e  0 vsum 0 1
va0     a0   a0e sin(0 {peak0} {fsig})
eo0     o0e  0 vsum 0 1
vo0     o0   o0e sin(0 {-peakrf} {fsig})
es0     s0   0 vsum 0 1
x0      a0 s0 o0 0 0 0 0 0 0 0 0 0 vdd vdd 0 srn

ea9     a9e  0 vsum 0 1
va9     a9   a9e sin(0 {peak9} {fsig})
eo9     o9e  0 vsum 0 1
vo9     o9   o9e sin(0 {-peakrf} {fsig})
es9     s9   0 vsum 0 1
x9      a9 s9 o9 on on on on on on on on on vdd vdd 0 srn

* ==============================================================================
* Gain quantisation
* ==============================================================================
* a and o carry the same 1 MHz signal, so the ratio of the arm currents is the
* ratio of the conductances, switches included.

.param code=0
eaq     aqe  0 vsum 0 1
vaq     aq   aqe dc 0 ac 1
eoq     oqe  0 vsum 0 1
voq     oq   oqe dc 0 ac 1
esq     sq   0 vsum 0 1
vq0     q0   0 {code >= 1 ? vdd : 0}
vq1     q1   0 {code >= 2 ? vdd : 0}
vq2     q2   0 {code >= 3 ? vdd : 0}
vq3     q3   0 {code >= 4 ? vdd : 0}
vq4     q4   0 {code >= 5 ? vdd : 0}
vq5     q5   0 {code >= 6 ? vdd : 0}
vq6     q6   0 {code >= 7 ? vdd : 0}
vq7     q7   0 {code >= 8 ? vdd : 0}
vq8     q8   0 {code >= 9 ? vdd : 0}
xq      aq sq oq q0 q1 q2 q3 q4 q5 q6 q7 q8 vdd vdd 0 srn

* Coherent record: 8 periods at a fixed 0.5 ns step after 4 periods of settling.
* reltol=1e-6 stops with "timestep too small" at the code edge, so 1e-5 is used
* (the code-9 input arm, at -118 dBc, shows the floor is far below the limit).
.options reltol=1e-5 abstol=1e-14 vntol=1e-9

.control
set wr_singlescale
set wr_vecnames
tran 0.5n 2.4u 0 0.5n
linearize i(va0) i(vo0) i(va9) i(vo9)
wrdata arm_in0.txt i(va0)
wrdata arm_rf0.txt i(vo0)
wrdata arm_in9.txt i(va9)
wrdata arm_rf9.txt i(vo9)

set worst = 0
foreach k 0 1 2 3 4 5 6 7 8 9
  alterparam code=$k
  reset
  ac lin 1 1meg 1meg
  let gain = db(i(vaq) / i(voq))
  let error = abs(gain - 2 * $k)
  echo "gain{$k}_db = $&gain"
  if error > $worst
    set worst = "$&error"
  end
end
echo "gain_err_max_db = $worst"
.endc

.end
