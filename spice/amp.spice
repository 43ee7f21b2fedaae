* ------------------------------------------------------------------------------
* amp.spice   current amplifier with its CMFB
* ------------------------------------------------------------------------------

* vco and vcz come out at both ends so that a testbench can break the
* common-mode loops between cmfb and curamp. amp joins them.
.subckt amp_core sp sn outp outn vcmi vocm en ibamp ibcmfb vdd vss
+ vco_amp vco_cmfb vcz_amp vcz_cmfb

xcur    sp sn outp outn vcmi zp zn vcz_amp vco_amp en ibamp vdd vss curamp
xcm     outp outn vocm zp zn vcz_cmfb vco_cmfb en ibcmfb vdd vss cmfb

* estimated wire loads between the blocks, the blocks' own wiring is extracted
xwsp    sp       vss cparasitic C=10f   $ run from the srn S strap
xwsn    sn       vss cparasitic C=10f   $ run from the srn S strap
xwoutp  outp     vss cparasitic C=30f   $ run to the cmfb sense resistors
xwoutn  outn     vss cparasitic C=30f   $ run to the cmfb sense resistors
xwzp    zp       vss cparasitic C=20f   $ run to the cmfb Z pair
xwzn    zn       vss cparasitic C=20f   $ run to the cmfb Z pair
xwvco   vco_amp  vss cparasitic C=20f   $ across to the load gates
xwvcz   vcz_amp  vss cparasitic C=20f   $ across to the Z source gates

.ends amp_core

.subckt amp sp sn outp outn vcmi vocm en ibamp ibcmfb vdd vss
xcore   sp sn outp outn vcmi vocm en ibamp ibcmfb vdd vss vco vco vcz vcz amp_core
.ends amp
