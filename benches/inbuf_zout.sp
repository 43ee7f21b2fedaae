* inbuf_zout: output impedance of inbuf alone at 1 and 100 MHz
* ==============================================================================
* inbuf_zout.sp   inbuf output impedance with the 18 dB load
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies, bias and inputs
* ------------------------------------------------------------------------------
* The bias line carries the 49 uA that the bias cell gives at tt.
vdd  vdd  0  {vdd}
ven  en   0  {vdd}
iib  vdd  ib dc 49u

vcm  cm   0    0.9
rsp  cm   inp  50
rsn  cm   inn  50

x1 inp inn ap an vcmi en ib vdd 0 inbuf

* ------------------------------------------------------------------------------
* Gain network loads at the 18 dB code
* ------------------------------------------------------------------------------
* R0 and the nine arms per side, each arm switched to the virtual ground, which
* sits at the output's own DC level behind a large capacitor.
vlp ap lp 0
r0p lp vgp 4k
cgp vgp 0 1u
r1p lp a1p 15448
c1p a1p 0 0.100p
rs1p a1p vgp 1m
r2p lp a2p 12271
c2p a2p 0 0.110p
rs2p a2p vgp 1m
r3p lp a3p 9747
c3p a3p 0 0.122p
rs3p a3p vgp 1m
r4p lp a4p 7743
c4p a4p 0 0.137p
rs4p a4p vgp 1m
r5p lp a5p 6150
c5p a5p 0 0.157p
rs5p a5p vgp 1m
r6p lp a6p 4885
c6p a6p 0 0.181p
rs6p a6p vgp 1m
r7p lp a7p 3880
c7p a7p 0 0.212p
rs7p a7p vgp 1m
r8p lp a8p 3082
c8p a8p 0 0.251p
rs8p a8p vgp 1m
r9p lp a9p 2448
c9p a9p 0 0.300p
rs9p a9p vgp 1m

r0n an vgn 4k
cgn vgn 0 1u
r1n an a1n 15448
c1n a1n 0 0.100p
rs1n a1n vgn 1m
r2n an a2n 12271
c2n a2n 0 0.110p
rs2n a2n vgn 1m
r3n an a3n 9747
c3n a3n 0 0.122p
rs3n a3n vgn 1m
r4n an a4n 7743
c4n a4n 0 0.137p
rs4n a4n vgn 1m
r5n an a5n 6150
c5n a5n 0 0.157p
rs5n a5n vgn 1m
r6n an a6n 4885
c6n a6n 0 0.181p
rs6n a6n vgn 1m
r7n an a7n 3880
c7n a7n 0 0.212p
rs7n a7n vgn 1m
r8n an a8n 3082
c8n a8n 0 0.251p
rs8n a8n vgn 1m
r9n an a9n 2448
c9n a9n 0 0.300p
rs9n a9n vgn 1m

* ------------------------------------------------------------------------------
* Test current into ap
* ------------------------------------------------------------------------------
* The load current is taken out of the ratio, so zout is the buffer's own.
izp 0 ap dc 0 ac 1

.control
save v(ap) i(vlp)
op
ac dec 10 100k 1g
let zout = mag(v(ap)/(1 - i(vlp)))
meas ac zout_1m_ohm find zout at=1meg
meas ac zout_100m_ohm find zout at=100meg
.endc

.end
