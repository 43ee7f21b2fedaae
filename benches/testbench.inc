* ------------------------------------------------------------------------------
* testbench.inc   Supplies, sources and loads around rumba_gain
* ------------------------------------------------------------------------------
* The deck drives sinp and sinn (input sources), en and g0..g8, and brings the
* macro, as transistors or as the model.

* ramp=1 brings the supply up from zero in 1 us
.param ramp=0
vdd     vdd  0 pwl(0 {vdd * (1 - ramp)} 1u {vdd})

* vocm from the ADC reference, 1 kohm source impedance, off the macro's supply
vref    vref 0    {vdd / 2}
rvocm   vref vocm 1k

* 50 ohm source per side
rsp     sinp inp  50
rsn     sinn inn  50

xdut    inp inn outp outn vocm en g0 g1 g2 g3 g4 g5 g6 g7 g8 vdd 0 rumba_gain

* ADC sampling capacitance
cloadp  outp 0 2p
cloadn  outn 0 2p
