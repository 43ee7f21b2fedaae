* amp_hd3: open-loop HD3 of the current amplifier at 5 MHz
* ==============================================================================
* amp_hd3.sp   open-loop distortion testbench of the current amplifier
* ==============================================================================

.include spice/amp.spice

* ------------------------------------------------------------------------------
* Supplies, bias and references
* ------------------------------------------------------------------------------
vdd     vdd     0       {vdd}
ven     en      0       {vdd}
vcmi    vcmi    0       0.9
vocmt   vocmt   0       {vdd/2}
rvocm   vocmt   vocm    1k
iamp    vdd     ibamp   50u
icmfb   vdd     ibcmfb  50u

* Buffer stand-ins sit at the S level of a bench replica of M1 at 0.6 mA
irep    0       rep     0.6m
xrep    0       vcmi    rep     rep     sg13_hv_pmos w=240u l=0.6u ng=24
ebufp   ap      0       rep     0       1
ebufn   an      0       rep     0       1

* ------------------------------------------------------------------------------
* Input arms, Rf and loads
* ------------------------------------------------------------------------------
rinp    ap      sp      4k
rinn    an      sn      4k
cswp    sp      0       1p
cswn    sn      0       1p
cloadp  outp    0       2p
cloadn  outn    0       2p

* Each Rf ends on 1 uF and reaches its S node through 1 H. The DC point is that
* of the closed loop, while at 5 MHz the loop is open and Rf loads the output.
rfp     outn    fbp     4k
rfn     outp    fbn     4k
cfbp    fbp     0       1u
cfbn    fbn     0       1u
lfbp    fbp     sp      1
lfbn    fbn     sn      1

* ------------------------------------------------------------------------------
* Differential sine currents through 100 kohm
* ------------------------------------------------------------------------------
* The first half period runs at half amplitude, so the Miller integrator
* starts the sine without a charge offset.
vdp1    dp      dp1     dc 0 ac 0.5 sin(0 0.5 5meg)
vdp2    dp1     rep     dc 0 ac 0.5 sin(0 0.5 5meg 100n 0 180)
vdn1    rep     dn1     dc 0 ac 0.5 sin(0 0.5 5meg)
vdn2    dn1     dn      dc 0 ac 0.5 sin(0 0.5 5meg 100n 0 180)
rdp     dp      sp      100k
rdn     dn      sn      100k

xamp sp sn outp outn vcmi vocm en ibamp ibcmfb vdd 0 amp

* Coherent record: 8 periods at a fixed 0.5 ns step after 7 periods of settling.
* itl4=200 lets the first steps converge at ss_cold.
.options reltol=1e-5 abstol=1e-14 vntol=1e-9 chgtol=1e-16 method=gear maxord=2 itl4=200

.control
save v(outp) v(outn)

* drive for 1 V peak differential output
ac lin 1 5meg 5meg
let half = 0.5/mag(v(outp) - v(outn))
alter @vdp1[sin] = [ 0 $&half 5meg ]
alter @vdn1[sin] = [ 0 $&half 5meg ]
alter @vdp2[sin] = [ 0 $&half 5meg 100n 0 180 ]
alter @vdn2[sin] = [ 0 $&half 5meg 100n 0 180 ]

set wr_singlescale
set wr_vecnames
tran 0.5n 3u 0 0.5n
linearize v(outp) v(outn)
wrdata hd3.txt v(outp) v(outn)
.endc

.end
