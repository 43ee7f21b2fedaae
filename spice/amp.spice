* ------------------------------------------------------------------------------
* amp.spice   current amplifier with its CMFB
* ------------------------------------------------------------------------------

* vco and vcz come out at both ends so that a testbench can break the
* common-mode loops between cmfb and curamp. amp joins them. This level is
* for the testbenches of the amplifier alone: the drawn macro's extraction
* holds the wiring between the blocks.
.subckt amp_core sp sn outp outn vcmi vocm en ibamp ibcmfb vdd vss
+ vco_amp vco_cmfb vcz_amp vcz_cmfb

xcur    sp sn outp outn vcmi zp zn vcz_amp vco_amp en ibamp vdd vss curamp
xcm     outp outn vocm zp zn vcz_cmfb vco_cmfb en ibcmfb vdd vss cmfb

.ends amp_core

.subckt amp sp sn outp outn vcmi vocm en ibamp ibcmfb vdd vss
xcore   sp sn outp outn vcmi vocm en ibamp ibcmfb vdd vss vco vco vcz vcz amp_core
.ends amp
