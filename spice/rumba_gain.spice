* ------------------------------------------------------------------------------
* rumba_gain.spice   Rumba-Gain PGA macro, top level
* ------------------------------------------------------------------------------
* Instance names are those of the drawn macro (layout/rumba_gain.tcl).

.subckt rumba_gain inp inn outp outn vocm en g0 g1 g2 g3 g4 g5 g6 g7 g8 vdd vss

* bias lines
xbias   en ibuf iamp icmfb vdd vss bias

* input buffers
xbuf    inp inn ap an vcmi en ibuf vdd vss inbuf

* gain networks, Rf crossed
xsrnp   ap sp outn g0 g1 g2 g3 g4 g5 g6 g7 g8 en vdd vss srn
xsrnn   an sn outp g0 g1 g2 g3 g4 g5 g6 g7 g8 en vdd vss srn

* current amplifier and CMFB
xcur    sp sn outp outn vcmi zp zn vcz vco en iamp vdd vss curamp
xcm     outp outn vocm zp zn vcz vco en icmfb vdd vss cmfb

.ends rumba_gain
