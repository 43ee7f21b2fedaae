* srn_ratio: srn input-arm over Rf-arm conductance against code
* ==============================================================================
* srn_ratio.sp   srn gain ratio at 1 MHz, codes 0 to 9
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply, enable and pins
* ------------------------------------------------------------------------------
* a and o carry the same 1 MHz signal about the summing-node level, so the ratio
* of the two arm currents is the ratio of the arm conductances, switches
* included.
vdd  vdd  0  {vdd}
ven  en   0  {vdd}

.param vsum=1.75
va   a    0  dc {vsum} ac 1
vo   o    0  dc {vsum} ac 1
vs   s    0  dc {vsum}

.param code=0
vg0  g0   0  {code >= 1 ? vdd : 0}
vg1  g1   0  {code >= 2 ? vdd : 0}
vg2  g2   0  {code >= 3 ? vdd : 0}
vg3  g3   0  {code >= 4 ? vdd : 0}
vg4  g4   0  {code >= 5 ? vdd : 0}
vg5  g5   0  {code >= 6 ? vdd : 0}
vg6  g6   0  {code >= 7 ? vdd : 0}
vg7  g7   0  {code >= 8 ? vdd : 0}
vg8  g8   0  {code >= 9 ? vdd : 0}

x1   a s o g0 g1 g2 g3 g4 g5 g6 g7 g8 en vdd 0 srn

* ------------------------------------------------------------------------------
* Gain against code
* ------------------------------------------------------------------------------
.control
set worst = 0
foreach k 0 1 2 3 4 5 6 7 8 9
  alterparam code=$k
  reset
  ac lin 1 1meg 1meg
  let gain = db(i(va) / i(vo))
  let error = abs(gain - 2 * $k)
  echo "gain{$k}_db = $&gain"
  if error > $worst
    set worst = "$&error"
  end
end
echo "gain_err_max_db = $worst"
.endc

.end
