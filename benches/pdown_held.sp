* pdown_held.sp   Rumba-Gain power-down current with every pin held
* ------------------------------------------------------------------------------
* The ADC holds both outputs at vdd/2 through 1 kohm and the line holds both
* inputs at 0.9 V. Every arm is switched on, so each path to S is present.

.include fixture.inc
.include code.inc
.param code=9

vinp    sinp 0 0.9
vinn    sinn 0 0.9
ven     en   0 pwl(0 {vdd} 200n {vdd} 202n 0)

* output holds
vholdp  holdp 0 {vdd / 2}
vholdn  holdn 0 {vdd / 2}
rholdp  holdp outp 1k
rholdn  holdn outn 1k

.tran 2n 10.6u
.meas tran i_vdd   avg i(vdd)    from=10.4u to=10.6u
.meas tran i_outp  avg i(vholdp) from=10.4u to=10.6u
.meas tran i_outn  avg i(vholdn) from=10.4u to=10.6u
.meas tran i_inp   avg i(vinp)   from=10.4u to=10.6u
.meas tran i_inn   avg i(vinn)   from=10.4u to=10.6u
.meas tran i_vocm  avg i(vref)   from=10.4u to=10.6u
.meas tran i_held_ua param='(abs(i_vdd) + abs(i_outp) + abs(i_outn) + abs(i_inp) + abs(i_inn) + abs(i_vocm)) * 1e6'

.end
