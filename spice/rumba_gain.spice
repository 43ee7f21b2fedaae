* ------------------------------------------------------------------------------
* rumba_gain.spice   Rumba-Gain PGA macro, top level
* ------------------------------------------------------------------------------

.include amp.spice

* ==============================================================================
* Core with the common-mode loop nets brought out at both ends
* ==============================================================================
* rumba_gain joins them. The loop testbench opens them.

.subckt rumba_gain_core inp inn outp outn vocm en g0 g1 g2 g3 g4 g5 g6 g7 g8 vdd vss
+ vco_amp vco_cmfb vcz_amp vcz_cmfb

* bias lines
xbias   en ibuf iamp icmfb vdd vss bias

* input buffers
xbuf    inp inn ap an vcmi en ibuf vdd vss inbuf

* gain networks, Rf crossed
xsrnp   ap sp outn g0 g1 g2 g3 g4 g5 g6 g7 g8 en vdd vss srn
xsrnn   an sn outp g0 g1 g2 g3 g4 g5 g6 g7 g8 en vdd vss srn

* current amplifier and CMFB
xamp    sp sn outp outn vcmi vocm en iamp icmfb vdd vss
+       vco_amp vco_cmfb vcz_amp vcz_cmfb amp_core

* estimated wire loads
xwap    ap    vss cparasitic C=40f
xwan    an    vss cparasitic C=40f
xwcmi   vcmi  vss cparasitic C=30f
xwibuf  ibuf  vss cparasitic C=20f
xwiamp  iamp  vss cparasitic C=20f
xwicmfb icmfb vss cparasitic C=20f

.ends rumba_gain_core

* ==============================================================================
* Macro
* ==============================================================================

.subckt rumba_gain inp inn outp outn vocm en g0 g1 g2 g3 g4 g5 g6 g7 g8 vdd vss
xcore   inp inn outp outn vocm en g0 g1 g2 g3 g4 g5 g6 g7 g8 vdd vss
+       vco vco vcz vcz rumba_gain_core
.ends rumba_gain
