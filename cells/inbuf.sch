v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
inbuf.sch   PMOS super-source-follower pair, input CM sense
----------------------------------------------------------------} -40 -420 0 0 0.3 0.3 {}
C {ipin.sym} 0 -250 0 0 {name=p1 lab=inp}
C {ipin.sym} 0 -220 0 0 {name=p2 lab=inn}
C {opin.sym} 0 -190 0 0 {name=p3 lab=ap}
C {opin.sym} 0 -160 0 0 {name=p4 lab=an}
C {opin.sym} 0 -130 0 0 {name=p5 lab=vcmi}
C {ipin.sym} 0 -100 0 0 {name=p6 lab=en}
C {ipin.sym} 0 -70 0 0 {name=p7 lab=ib}
C {iopin.sym} 0 -40 0 0 {name=p8 lab=vdd}
C {iopin.sym} 0 -10 0 0 {name=p9 lab=vss}
T {----------------------------------------
Bias mirrors
----------------------------------------} 240 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -250 0 0 {name=MIB l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -280 0 1 {name=l1 lab=ref_tail}
C {lab_pin.sym} 320 -220 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 280 -250 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 320 -250 0 1 {name=l4 lab=vss}
T {bias diode, 50 uA;
sinks are 96:8, at a low
density so that their Vdsat
leaves room for the cascode} 240 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -250 0 0 {name=MIBC l=0.5u w=8.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -280 0 1 {name=l5 lab=ib}
C {lab_pin.sym} 580 -220 0 1 {name=l6 lab=ref_tail}
C {lab_pin.sym} 540 -250 0 0 {name=l7 lab=vbc}
C {lab_pin.sym} 580 -250 0 1 {name=l8 lab=vss}
T {cascode copy at the
cascodes' density, holds
the diode Vds at the sinks'} 500 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -250 0 0 {name=MNB l=1u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -280 0 1 {name=l9 lab=vbp}
C {lab_pin.sym} 840 -220 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 800 -250 0 0 {name=l11 lab=ib}
C {lab_pin.sym} 840 -250 0 1 {name=l12 lab=vss}
T {50 uA into the PMOS diode.
No cascode here: with vbc
at zero the bias must
still start} 760 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -30 0 0 {name=MPB l=0.5u w=7.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 0 0 1 {name=l17 lab=vbp}
C {lab_pin.sym} 320 -60 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 280 -30 0 0 {name=l19 lab=vbp}
C {lab_pin.sym} 320 -30 0 1 {name=l20 lab=vdd}
T {PMOS diode, 1:25.6 to the
sources, for 1.6 mA each} 240 15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 560 -30 0 0 {name=MPC l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 1 {name=l21 lab=vbc}
C {lab_pin.sym} 580 -60 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 540 -30 0 0 {name=l23 lab=vbp}
C {lab_pin.sym} 580 -30 0 1 {name=l24 lab=vdd}
T {28 uA for vbc. Long, so
that vbc rises less at 3.6 V} 500 15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 -30 0 0 {name=MBC l=2u w=3.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 840 -60 0 1 {name=l25 lab=vbc}
C {lab_pin.sym} 840 0 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 800 -30 0 0 {name=l27 lab=vbc}
C {lab_pin.sym} 840 -30 0 1 {name=l28 lab=vss}
T {vbc sets the sinks' Vds
at 0.19 V (ss_cold) to 0.27 V
(ff_hot). Long and wide, so
that vbc rises less with the
bias current and the cascodes
keep 50 mV at ff_hot} 760 15 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 -30 0 0 {name=CVBP model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 -60 0 1 {name=l29 lab=vbp}
C {lab_pin.sym} 1080 0 0 1 {name=l30 lab=vdd}
T {4 pF, holds vbp
against ap and an} 1020 15 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -30 0 0 {name=CVBC model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 -60 0 1 {name=l31 lab=vbc}
C {lab_pin.sym} 1300 0 0 1 {name=l32 lab=vss}
T {4 pF, holds vbc
against the cascodes} 1240 15 0 0 0.2 0.2 {}
T {----------------------------------------
Power-down
----------------------------------------} 1540 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -250 0 0 {name=MENP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -220 0 1 {name=l33 lab=en_b}
C {lab_pin.sym} 1620 -280 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1580 -250 0 0 {name=l35 lab=en}
C {lab_pin.sym} 1620 -250 0 1 {name=l36 lab=vdd}
T {enable inverter} 1540 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -30 0 0 {name=MENN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -60 0 1 {name=l37 lab=en_b}
C {lab_pin.sym} 1620 0 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1580 -30 0 0 {name=l39 lab=en}
C {lab_pin.sym} 1620 -30 0 1 {name=l40 lab=vss}
T {enable inverter} 1540 15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 -250 0 0 {name=MOFFP l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 -220 0 1 {name=l41 lab=vbp}
C {lab_pin.sym} 1880 -280 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1840 -250 0 0 {name=l43 lab=en}
C {lab_pin.sym} 1880 -250 0 1 {name=l44 lab=vdd}
T {sources off} 1800 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1860 -30 0 0 {name=MOFFB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 -60 0 1 {name=l45 lab=ib}
C {lab_pin.sym} 1880 0 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1840 -30 0 0 {name=l47 lab=en_b}
C {lab_pin.sym} 1880 -30 0 1 {name=l48 lab=vss}
T {sinks off} 1800 15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 -30 0 0 {name=MOFFC l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 -60 0 1 {name=l49 lab=vbc}
C {lab_pin.sym} 2140 0 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 2100 -30 0 0 {name=l51 lab=en_b}
C {lab_pin.sym} 2140 -30 0 1 {name=l52 lab=vss}
T {cascodes off} 2060 15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2120 -250 0 0 {name=MOFFSP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2140 -280 0 1 {name=l53 lab=shunt_p}
C {lab_pin.sym} 2140 -220 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 2100 -250 0 0 {name=l55 lab=en_b}
C {lab_pin.sym} 2140 -250 0 1 {name=l56 lab=vss}
T {shunt off} 2060 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 -250 0 0 {name=MOFFSN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 -280 0 1 {name=l57 lab=shunt_n}
C {lab_pin.sym} 2400 -220 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 2360 -250 0 0 {name=l59 lab=en_b}
C {lab_pin.sym} 2400 -250 0 1 {name=l60 lab=vss}
T {shunt off} 2320 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 -30 0 0 {name=MOFFTP l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2400 -60 0 1 {name=l61 lab=trim_p}
C {lab_pin.sym} 2400 0 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 2360 -30 0 0 {name=l63 lab=en_b}
C {lab_pin.sym} 2400 -30 0 1 {name=l64 lab=vss}
T {trim mirror off} 2320 15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 -30 0 0 {name=MOFFTN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 -60 0 1 {name=l65 lab=trim_n}
C {lab_pin.sym} 2660 0 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 2620 -30 0 0 {name=l67 lab=en_b}
C {lab_pin.sym} 2660 -30 0 1 {name=l68 lab=vss}
T {trim mirror off} 2580 15 0 0 0.2 0.2 {}
T {----------------------------------------
Input common mode
----------------------------------------} 2840 -360 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2900 -250 0 0 {name=RCMP w=0.5e-6 l=57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 -280 0 1 {name=l69 lab=inp}
C {lab_pin.sym} 2900 -220 0 1 {name=l70 lab=sense_p}
T {29 kohm, at least
20 kohm} 2840 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3160 -250 0 0 {name=MSWP l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 -280 0 1 {name=l71 lab=sense_p}
C {lab_pin.sym} 3180 -220 0 1 {name=l72 lab=vcmi}
C {lab_pin.sym} 3140 -250 0 0 {name=l73 lab=en}
C {lab_pin.sym} 3180 -250 0 1 {name=l74 lab=vss}
T {cut in power-down} 3100 -205 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2900 -30 0 0 {name=RCMN w=0.5e-6 l=57e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2900 -60 0 1 {name=l75 lab=inn}
C {lab_pin.sym} 2900 0 0 1 {name=l76 lab=sense_n}
T {29 kohm, at least
20 kohm} 2840 15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3160 -30 0 0 {name=MSWN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 -60 0 1 {name=l77 lab=sense_n}
C {lab_pin.sym} 3180 0 0 1 {name=l78 lab=vcmi}
C {lab_pin.sym} 3140 -30 0 0 {name=l79 lab=en}
C {lab_pin.sym} 3180 -30 0 1 {name=l80 lab=vss}
T {cut in power-down} 3100 15 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -30 0 0 {name=MHLD l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -60 0 1 {name=l300 lab=vdd}
C {lab_pin.sym} 3420 0 0 1 {name=l301 lab=vcmi}
C {lab_pin.sym} 3380 -30 0 0 {name=l302 lab=en}
C {lab_pin.sym} 3420 -30 0 1 {name=l303 lab=vdd}
T {vcmi to vdd in power-down, so M1 of curamp stays off under a held output} 3340 15 0 0 0.2 0.2 {}
T {----------------------------------------
Follower, inp to ap
----------------------------------------} 240 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 350 0 0 {name=MPP l=0.5u w=192u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 380 0 1 {name=l81 lab=ap}
C {lab_pin.sym} 320 320 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 280 350 0 0 {name=l83 lab=vbp}
C {lab_pin.sym} 320 350 0 1 {name=l84 lab=vdd}
T {1.6 mA source,
Vsd,sat 0.35 V} 240 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 350 0 0 {name=MFP l=0.6u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 380 0 1 {name=l85 lab=drain_p}
C {lab_pin.sym} 620 320 0 1 {name=l86 lab=ap}
C {lab_pin.sym} 580 350 0 0 {name=l87 lab=inp}
C {lab_pin.sym} 620 350 0 1 {name=l88 lab=ap}
T {follower, fixed at
0.6 mA, replicated
by M1 in curamp. 0.6 um
for a low gds at the
0.4 V input trough} 540 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 350 0 0 {name=MCP l=0.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 320 0 1 {name=l89 lab=drain_p}
C {lab_pin.sym} 920 380 0 1 {name=l90 lab=sink_p}
C {lab_pin.sym} 880 350 0 0 {name=l91 lab=vbc}
C {lab_pin.sym} 920 350 0 1 {name=l92 lab=vss}
T {cascode, raises the
follower-drain resistance.
Narrow for a low follower-
drain capacitance, which
sets Zout at 100 MHz} 840 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 590 0 0 {name=MKP l=1u w=960u ng=96 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 560 0 1 {name=l93 lab=sink_p}
C {lab_pin.sym} 920 620 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 880 590 0 0 {name=l95 lab=ib}
C {lab_pin.sym} 920 590 0 1 {name=l96 lab=vss}
T {0.59 mA sink} 840 635 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 350 0 0 {name=RGP w=0.5e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 320 0 1 {name=l97 lab=drain_p}
C {lab_pin.sym} 1200 380 0 1 {name=l98 lab=shunt_p}
T {6.3 kohm level shift,
loop-gain probe point.
Its 26 uA drop of 160 mV
keeps the follower drain
below the shunt gate, so
the follower keeps 0.3 V
of margin at 0.4 V input.} 1140 395 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 680 0 0 {name=CLP model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 650 0 1 {name=l99 lab=drain_p}
C {lab_pin.sym} 1200 710 0 1 {name=l100 lab=shunt_p}
T {1.5 pF bypass of RG} 1140 725 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 290 0 0 {name=MLP l=0.5u w=2.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 320 0 1 {name=l101 lab=shunt_p}
C {lab_pin.sym} 1370 260 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 1330 290 0 0 {name=l103 lab=vbp}
C {lab_pin.sym} 1370 290 0 1 {name=l104 lab=vdd}
T {26 uA through RG} 1290 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 350 0 0 {name=MSP l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 320 0 1 {name=l105 lab=ap}
C {lab_pin.sym} 1520 380 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1480 350 0 0 {name=l107 lab=shunt_p}
C {lab_pin.sym} 1520 350 0 1 {name=l108 lab=vss}
T {shunt, 1.0 mA,
narrow for a low
gate capacitance} 1440 395 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 350 0 0 {name=RCP w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 320 0 1 {name=l109 lab=ap}
C {lab_pin.sym} 1800 380 0 1 {name=l110 lab=trim_p}
T {41 kohm gain trim.
The mirror adds vap/41k
to the follower current
to cancel its gds. Set
to centre the 0 dB and
18 dB load errors.} 1740 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 350 0 0 {name=MDP l=1u w=60u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 320 0 1 {name=l111 lab=trim_p}
C {lab_pin.sym} 2120 380 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 2080 350 0 0 {name=l113 lab=trim_p}
C {lab_pin.sym} 2120 350 0 1 {name=l114 lab=vss}
T {trim mirror in} 2040 395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 590 0 0 {name=MOP l=1u w=60u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 560 0 1 {name=l115 lab=sink_p}
C {lab_pin.sym} 2120 620 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 2080 590 0 0 {name=l117 lab=trim_p}
C {lab_pin.sym} 2120 590 0 1 {name=l118 lab=vss}
T {trim mirror out} 2040 635 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 350 0 0 {name=RSP w=2e-6 l=1.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 320 0 1 {name=l119 lab=ap}
C {lab_pin.sym} 2400 380 0 1 {name=l120 lab=snubber_p}
T {200 ohm snubber} 2340 395 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 590 0 0 {name=CSP model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 560 0 1 {name=l121 lab=snubber_p}
C {lab_pin.sym} 2400 620 0 1 {name=l122 lab=vss}
T {4 pF, damps the
loop near 1 GHz} 2340 635 0 0 0.2 0.2 {}
T {----------------------------------------
Follower, inn to an
----------------------------------------} 240 860 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 970 0 0 {name=MPN l=0.5u w=192u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1000 0 1 {name=l123 lab=an}
C {lab_pin.sym} 320 940 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 280 970 0 0 {name=l125 lab=vbp}
C {lab_pin.sym} 320 970 0 1 {name=l126 lab=vdd}
T {1.6 mA source,
Vsd,sat 0.35 V} 240 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 970 0 0 {name=MFN l=0.6u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1000 0 1 {name=l127 lab=drain_n}
C {lab_pin.sym} 620 940 0 1 {name=l128 lab=an}
C {lab_pin.sym} 580 970 0 0 {name=l129 lab=inn}
C {lab_pin.sym} 620 970 0 1 {name=l130 lab=an}
T {follower, fixed at
0.6 mA, replicated
by M1 in curamp. 0.6 um
for a low gds at the
0.4 V input trough} 540 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 970 0 0 {name=MCN l=0.5u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 940 0 1 {name=l131 lab=drain_n}
C {lab_pin.sym} 920 1000 0 1 {name=l132 lab=sink_n}
C {lab_pin.sym} 880 970 0 0 {name=l133 lab=vbc}
C {lab_pin.sym} 920 970 0 1 {name=l134 lab=vss}
T {cascode, raises the
follower-drain resistance.
Narrow for a low follower-
drain capacitance, which
sets Zout at 100 MHz} 840 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1210 0 0 {name=MKN l=1u w=960u ng=96 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1180 0 1 {name=l135 lab=sink_n}
C {lab_pin.sym} 920 1240 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 880 1210 0 0 {name=l137 lab=ib}
C {lab_pin.sym} 920 1210 0 1 {name=l138 lab=vss}
T {0.59 mA sink} 840 1255 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 970 0 0 {name=RGN w=0.5e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 940 0 1 {name=l139 lab=drain_n}
C {lab_pin.sym} 1200 1000 0 1 {name=l140 lab=shunt_n}
T {6.3 kohm level shift,
loop-gain probe point.
Its 26 uA drop of 160 mV
keeps the follower drain
below the shunt gate, so
the follower keeps 0.3 V
of margin at 0.4 V input.} 1140 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1300 0 0 {name=CLN model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1270 0 1 {name=l141 lab=drain_n}
C {lab_pin.sym} 1200 1330 0 1 {name=l142 lab=shunt_n}
T {1.5 pF bypass of RG} 1140 1345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 910 0 0 {name=MLN l=0.5u w=2.9u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1370 940 0 1 {name=l143 lab=shunt_n}
C {lab_pin.sym} 1370 880 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} 1330 910 0 0 {name=l145 lab=vbp}
C {lab_pin.sym} 1370 910 0 1 {name=l146 lab=vdd}
T {26 uA through RG} 1290 955 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 970 0 0 {name=MSN l=0.45u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 940 0 1 {name=l147 lab=an}
C {lab_pin.sym} 1520 1000 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 1480 970 0 0 {name=l149 lab=shunt_n}
C {lab_pin.sym} 1520 970 0 1 {name=l150 lab=vss}
T {shunt, 1.0 mA,
narrow for a low
gate capacitance} 1440 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 970 0 0 {name=RCN w=0.5e-6 l=80e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 940 0 1 {name=l151 lab=an}
C {lab_pin.sym} 1800 1000 0 1 {name=l152 lab=trim_n}
T {41 kohm gain trim.
The mirror adds vap/41k
to the follower current
to cancel its gds. Set
to centre the 0 dB and
18 dB load errors.} 1740 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 970 0 0 {name=MDN l=1u w=60u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 940 0 1 {name=l153 lab=trim_n}
C {lab_pin.sym} 2120 1000 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 2080 970 0 0 {name=l155 lab=trim_n}
C {lab_pin.sym} 2120 970 0 1 {name=l156 lab=vss}
T {trim mirror in} 2040 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 1210 0 0 {name=MON l=1u w=60u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1180 0 1 {name=l157 lab=sink_n}
C {lab_pin.sym} 2120 1240 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 2080 1210 0 0 {name=l159 lab=trim_n}
C {lab_pin.sym} 2120 1210 0 1 {name=l160 lab=vss}
T {trim mirror out} 2040 1255 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 970 0 0 {name=RSN w=2e-6 l=1.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 940 0 1 {name=l161 lab=an}
C {lab_pin.sym} 2400 1000 0 1 {name=l162 lab=snubber_n}
T {200 ohm snubber} 2340 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 1210 0 0 {name=CSN model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 1180 0 1 {name=l163 lab=snubber_n}
C {lab_pin.sym} 2400 1240 0 1 {name=l164 lab=vss}
T {4 pF, damps the
loop near 1 GHz} 2340 1255 0 0 0.2 0.2 {}
