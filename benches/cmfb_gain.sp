* cmfb_gain.sp   cmfb output common-mode sense gain at 1 MHz
* ------------------------------------------------------------------------------
* The Z inputs sit at the level that puts vcz at vdd/2, found by a DC sweep
* first, because the open Z loop rails vcz a few mV away from it.

vdd     vdd  0 {vdd}
vocm    vocm 0 {vdd / 2}
voutp   outp 0 dc {vdd / 2} ac 1
voutn   outn 0 dc {vdd / 2} ac 1
vz      z    0 dc 1.2
ven     en   0 {vdd}
iib     0    ib dc 50u

xdut    outp outn vocm z z vcz vco en ib vdd 0 cmfb

* gates of the curamp loads
cvco    vco 0 1p
cvcz    vcz 0 1p

.control
dc vz 0.6 2.0 1m
let half = v(vdd)[0] / 2
meas dc z_level_v when v(vcz)=$&half
alter vz dc = z_level_v

op
let vco_v = v(vco)
let vcz_v = v(vcz)
echo "vco_v = $&vco_v"
echo "vcz_v = $&vcz_v"

ac lin 1 1meg 1meg
let cm_gain_db = db(v(vco))
echo "cm_gain_db = $&cm_gain_db"
.endc

.end
