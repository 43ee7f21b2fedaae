v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
 curamp.sch   current amplifier, two stages
------------------------------------------------------------} 0 -260 0 0 0.35 0.35 {}
C {iopin.sym} 0 -160 0 0 {name=p1 lab=sp}
C {iopin.sym} 0 -120 0 0 {name=p2 lab=sn}
C {opin.sym} 0 -80 0 0 {name=p3 lab=outp}
C {opin.sym} 0 -40 0 0 {name=p4 lab=outn}
C {ipin.sym} 0 0 0 0 {name=p5 lab=vcmi}
C {opin.sym} 0 40 0 0 {name=p6 lab=zp}
C {opin.sym} 0 80 0 0 {name=p7 lab=zn}
C {ipin.sym} 0 120 0 0 {name=p8 lab=vcz}
C {ipin.sym} 0 160 0 0 {name=p9 lab=vco}
C {ipin.sym} 0 200 0 0 {name=p10 lab=en}
C {iopin.sym} 0 240 0 0 {name=p11 lab=ib}
C {iopin.sym} 0 280 0 0 {name=p12 lab=vdd}
C {iopin.sym} 0 320 0 0 {name=p13 lab=vss}
T {bias and enable} 240 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 80 0 0 {name=MENP l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 110 0 1 {name=l1 lab=enb}
C {lab_pin.sym} 340 80 0 0 {name=l2 lab=en}
C {lab_pin.sym} 380 50 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 380 80 0 1 {name=l4 lab=vdd}
T {enable inverter} 430 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 80 0 0 {name=MENN l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 50 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 940 80 0 0 {name=l6 lab=en}
C {lab_pin.sym} 980 110 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 980 80 0 1 {name=l8 lab=vss}
T {enable inverter} 1030 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 80 0 0 {name=MB0 l=1u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 50 0 1 {name=l9 lab=ib}
C {lab_pin.sym} 1540 80 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 1580 110 0 1 {name=l11 lab=sb0}
C {lab_pin.sym} 1580 80 0 1 {name=l12 lab=vss}
T {50 uA in, unit of the X sinks and their RX.
MB1 shares RB0, which carries 100 uA.} 1630 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 80 0 0 {name=MB1 l=1u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 50 0 1 {name=l13 lab=vbp}
C {lab_pin.sym} 2140 80 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 2180 110 0 1 {name=l15 lab=sb0}
C {lab_pin.sym} 2180 80 0 1 {name=l16 lab=vss}
T {50 uA into MB2} 2230 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 300 0 0 {name=MB2 l=1u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 330 0 1 {name=l17 lab=vbp}
C {lab_pin.sym} 340 300 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 380 270 0 1 {name=l19 lab=sb2}
C {lab_pin.sym} 380 300 0 1 {name=l20 lab=vdd}
T {unit of the S sources and their RS.
MB3 and MB5 share RB2, which carries 100 uA.} 430 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 300 0 0 {name=MB3 l=1u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 330 0 1 {name=l21 lab=vbt}
C {lab_pin.sym} 940 300 0 0 {name=l22 lab=vbp}
C {lab_pin.sym} 980 270 0 1 {name=l23 lab=sb2}
C {lab_pin.sym} 980 300 0 1 {name=l24 lab=vdd}
T {25 uA into MB4} 1030 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 300 0 0 {name=MB4 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 270 0 1 {name=l25 lab=vbt}
C {lab_pin.sym} 1540 300 0 0 {name=l26 lab=vbt}
C {lab_pin.sym} 1580 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1580 300 0 1 {name=l28 lab=vss}
T {unit of the tails, 0.35 V overdrive} 1630 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 300 0 0 {name=MB5 l=1u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 330 0 1 {name=l29 lab=vcn}
C {lab_pin.sym} 2140 300 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 2180 270 0 1 {name=l31 lab=sb2}
C {lab_pin.sym} 2180 300 0 1 {name=l32 lab=vdd}
T {25 uA into MB6} 2230 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 520 0 0 {name=MB6 l=6u w=2.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 490 0 1 {name=l33 lab=vcn}
C {lab_pin.sym} 340 520 0 0 {name=l34 lab=vcn}
C {lab_pin.sym} 380 550 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 380 520 0 1 {name=l36 lab=vss}
T {vcn about 1.8 V, 0.65 V across M4,
wide enough for the Z cascode at ff_hot and 3.0 V} 430 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 520 0 0 {name=MB7 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 1 {name=l37 lab=vcp}
C {lab_pin.sym} 940 520 0 0 {name=l38 lab=vbt}
C {lab_pin.sym} 980 550 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 980 520 0 1 {name=l40 lab=vss}
T {25 uA out of MB8, a copy of MB4 on vbt.
On the ib line its Vdsat reached 0.9 V at ss with bcs resistors.} 1030 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 520 0 0 {name=MB8 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 550 0 1 {name=l41 lab=vcp}
C {lab_pin.sym} 1540 520 0 0 {name=l42 lab=vcp}
C {lab_pin.sym} 1580 490 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1580 520 0 1 {name=l44 lab=vdd}
T {vcp about vdd - 2 V} 1630 470 0 0 0.2 0.2 {}
T {power-down} 240 780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 880 0 0 {name=MPD1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 850 0 1 {name=l45 lab=ib}
C {lab_pin.sym} 340 880 0 0 {name=l46 lab=enb}
C {lab_pin.sym} 380 910 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 380 880 0 1 {name=l48 lab=vss}
T {ib to vss} 430 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 880 0 0 {name=MPD2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 850 0 1 {name=l49 lab=vbt}
C {lab_pin.sym} 940 880 0 0 {name=l50 lab=enb}
C {lab_pin.sym} 980 910 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 980 880 0 1 {name=l52 lab=vss}
T {vbt to vss} 1030 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 880 0 0 {name=MPD3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 850 0 1 {name=l53 lab=vcn}
C {lab_pin.sym} 1540 880 0 0 {name=l54 lab=enb}
C {lab_pin.sym} 1580 910 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1580 880 0 1 {name=l56 lab=vss}
T {vcn to vss} 1630 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 880 0 0 {name=MPD4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 910 0 1 {name=l57 lab=vbp}
C {lab_pin.sym} 2140 880 0 0 {name=l58 lab=en}
C {lab_pin.sym} 2180 850 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2180 880 0 1 {name=l60 lab=vdd}
T {vbp to vdd} 2230 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1100 0 0 {name=MPD5 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1130 0 1 {name=l61 lab=vcp}
C {lab_pin.sym} 340 1100 0 0 {name=l62 lab=en}
C {lab_pin.sym} 380 1070 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 380 1100 0 1 {name=l64 lab=vdd}
T {vcp to vdd} 430 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1100 0 0 {name=MPD6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1070 0 1 {name=l65 lab=xgp}
C {lab_pin.sym} 940 1100 0 0 {name=l66 lab=enb}
C {lab_pin.sym} 980 1130 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 980 1100 0 1 {name=l68 lab=vss}
T {M3P and M4P off} 1030 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1100 0 0 {name=MPD7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1070 0 1 {name=l69 lab=xgn}
C {lab_pin.sym} 1540 1100 0 0 {name=l70 lab=enb}
C {lab_pin.sym} 1580 1130 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1580 1100 0 1 {name=l72 lab=vss}
T {M3N and M4N off} 1630 1050 0 0 0.2 0.2 {}
T {input stage and Z branch, side p} 240 1360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1460 0 0 {name=MSP l=1u w=108u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1490 0 1 {name=l73 lab=sp}
C {lab_pin.sym} 340 1460 0 0 {name=l74 lab=vbp}
C {lab_pin.sym} 380 1430 0 1 {name=l75 lab=ssp}
C {lab_pin.sym} 380 1460 0 1 {name=l76 lab=vdd}
T {1 mA S source, 0.8 V overdrive and 0.4 V on RS for noise.
8 % wider than 20 MB2, for its lower Vds.} 430 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1460 0 0 {name=M1P l=0.6u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1490 0 1 {name=l77 lab=xdp}
C {lab_pin.sym} 940 1460 0 0 {name=l78 lab=vcmi}
C {lab_pin.sym} 980 1430 0 1 {name=l79 lab=sp}
C {lab_pin.sym} 980 1460 0 1 {name=l80 lab=sp}
T {replica of the buffer follower at 0.6 mA} 1030 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1460 0 0 {name=MXP l=1u w=36u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1430 0 1 {name=l81 lab=xdp}
C {lab_pin.sym} 1540 1460 0 0 {name=l82 lab=ib}
C {lab_pin.sym} 1580 1490 0 1 {name=l83 lab=sxp}
C {lab_pin.sym} 1580 1460 0 1 {name=l84 lab=vss}
T {0.6 mA X sink, 0.6 V overdrive and 0.35 V on RX.
RX sets the noise and flicker, so the device can be short.} 1630 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2160 1460 0 0 {name=RGP w=2e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 1430 0 1 {name=l85 lab=xdp}
C {lab_pin.sym} 2160 1490 0 1 {name=l86 lab=xgp}
T {165 ohm gate resistor. The input-stage loop gain is measured across it.} 2230 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 1680 0 0 {name=RZP w=2e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 1650 0 1 {name=l87 lab=xdp}
C {lab_pin.sym} 360 1710 0 1 {name=l88 lab=ctp}
T {lead zero at X, 1.6 kohm} 430 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1680 0 0 {name=CXP model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1650 0 1 {name=l89 lab=ctp}
C {lab_pin.sym} 960 1710 0 1 {name=l90 lab=vss}
T {0.5 pF, input below 100 ohm to 100 MHz} 1030 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1680 0 0 {name=M3P l=1u w=24u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1650 0 1 {name=l91 lab=sp}
C {lab_pin.sym} 1540 1680 0 0 {name=l92 lab=xgp}
C {lab_pin.sym} 1580 1710 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 1580 1680 0 1 {name=l94 lab=vss}
T {local feedback, 0.35 mA, 0.5 V overdrive} 1630 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 1680 0 0 {name=M4P l=1u w=24u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1650 0 1 {name=l95 lab=mcp}
C {lab_pin.sym} 2140 1680 0 0 {name=l96 lab=xgp}
C {lab_pin.sym} 2180 1710 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 2180 1680 0 1 {name=l98 lab=vss}
T {mirror of M3, k = 1} 2230 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1900 0 0 {name=MCNP l=1.5u w=90u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1870 0 1 {name=l99 lab=zp}
C {lab_pin.sym} 340 1900 0 0 {name=l100 lab=vcn}
C {lab_pin.sym} 380 1930 0 1 {name=l101 lab=mcp}
C {lab_pin.sym} 380 1900 0 1 {name=l102 lab=vss}
T {cascode for Z resistance and a flat k} 430 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1900 0 0 {name=MZP l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1930 0 1 {name=l103 lab=zsp}
C {lab_pin.sym} 940 1900 0 0 {name=l104 lab=vcz}
C {lab_pin.sym} 980 1870 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 980 1900 0 1 {name=l106 lab=vdd}
T {0.35 mA Z source, 0.7 V overdrive, all of it on vcz} 1030 1850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1900 0 0 {name=MCPP l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1930 0 1 {name=l107 lab=zp}
C {lab_pin.sym} 1540 1900 0 0 {name=l108 lab=vcp}
C {lab_pin.sym} 1580 1870 0 1 {name=l109 lab=zsp}
C {lab_pin.sym} 1580 1900 0 1 {name=l110 lab=vdd}
T {cascode for Z resistance} 1630 1850 0 0 0.2 0.2 {}
T {input stage and Z branch, side n} 240 2160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 2260 0 0 {name=MSN l=1u w=108u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2290 0 1 {name=l111 lab=sn}
C {lab_pin.sym} 340 2260 0 0 {name=l112 lab=vbp}
C {lab_pin.sym} 380 2230 0 1 {name=l113 lab=ssn}
C {lab_pin.sym} 380 2260 0 1 {name=l114 lab=vdd}
T {1 mA S source, 0.8 V overdrive and 0.4 V on RS for noise.
8 % wider than 20 MB2, for its lower Vds.} 430 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 2260 0 0 {name=M1N l=0.6u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2290 0 1 {name=l115 lab=xdn}
C {lab_pin.sym} 940 2260 0 0 {name=l116 lab=vcmi}
C {lab_pin.sym} 980 2230 0 1 {name=l117 lab=sn}
C {lab_pin.sym} 980 2260 0 1 {name=l118 lab=sn}
T {replica of the buffer follower at 0.6 mA} 1030 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 2260 0 0 {name=MXN l=1u w=36u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2230 0 1 {name=l119 lab=xdn}
C {lab_pin.sym} 1540 2260 0 0 {name=l120 lab=ib}
C {lab_pin.sym} 1580 2290 0 1 {name=l121 lab=sxn}
C {lab_pin.sym} 1580 2260 0 1 {name=l122 lab=vss}
T {0.6 mA X sink, 0.6 V overdrive and 0.35 V on RX.
RX sets the noise and flicker, so the device can be short.} 1630 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2160 2260 0 0 {name=RGN w=2e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 2230 0 1 {name=l123 lab=xdn}
C {lab_pin.sym} 2160 2290 0 1 {name=l124 lab=xgn}
T {165 ohm gate resistor. The input-stage loop gain is measured across it.} 2230 2210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 2480 0 0 {name=RZN w=2e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 2450 0 1 {name=l125 lab=xdn}
C {lab_pin.sym} 360 2510 0 1 {name=l126 lab=ctn}
T {lead zero at X, 1.6 kohm} 430 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 2480 0 0 {name=CXN model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 2450 0 1 {name=l127 lab=ctn}
C {lab_pin.sym} 960 2510 0 1 {name=l128 lab=vss}
T {0.5 pF, input below 100 ohm to 100 MHz} 1030 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 2480 0 0 {name=M3N l=1u w=24u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2450 0 1 {name=l129 lab=sn}
C {lab_pin.sym} 1540 2480 0 0 {name=l130 lab=xgn}
C {lab_pin.sym} 1580 2510 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1580 2480 0 1 {name=l132 lab=vss}
T {local feedback, 0.35 mA, 0.5 V overdrive} 1630 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 2480 0 0 {name=M4N l=1u w=24u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 2450 0 1 {name=l133 lab=mcn}
C {lab_pin.sym} 2140 2480 0 0 {name=l134 lab=xgn}
C {lab_pin.sym} 2180 2510 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2180 2480 0 1 {name=l136 lab=vss}
T {mirror of M3, k = 1} 2230 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 2700 0 0 {name=MCNN l=1.5u w=90u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 2670 0 1 {name=l137 lab=zn}
C {lab_pin.sym} 340 2700 0 0 {name=l138 lab=vcn}
C {lab_pin.sym} 380 2730 0 1 {name=l139 lab=mcn}
C {lab_pin.sym} 380 2700 0 1 {name=l140 lab=vss}
T {cascode for Z resistance and a flat k} 430 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 2700 0 0 {name=MZN l=1u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2730 0 1 {name=l141 lab=zsn}
C {lab_pin.sym} 940 2700 0 0 {name=l142 lab=vcz}
C {lab_pin.sym} 980 2670 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 980 2700 0 1 {name=l144 lab=vdd}
T {0.35 mA Z source, 0.7 V overdrive, all of it on vcz} 1030 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 2700 0 0 {name=MCPN l=0.5u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2730 0 1 {name=l145 lab=zn}
C {lab_pin.sym} 1540 2700 0 0 {name=l146 lab=vcp}
C {lab_pin.sym} 1580 2670 0 1 {name=l147 lab=zsn}
C {lab_pin.sym} 1580 2700 0 1 {name=l148 lab=vdd}
T {cascode for Z resistance} 1630 2650 0 0 0.2 0.2 {}
T {second stage} 240 2960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 3060 0 0 {name=M2P l=0.5u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 3030 0 1 {name=l149 lab=outp}
C {lab_pin.sym} 340 3060 0 0 {name=l150 lab=zp}
C {lab_pin.sym} 380 3090 0 1 {name=l151 lab=tp}
C {lab_pin.sym} 380 3060 0 1 {name=l152 lab=vss}
T {pair, 0.2 V overdrive} 430 3010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 3060 0 0 {name=M2N l=0.5u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3030 0 1 {name=l153 lab=outn}
C {lab_pin.sym} 940 3060 0 0 {name=l154 lab=zn}
C {lab_pin.sym} 980 3090 0 1 {name=l155 lab=tn}
C {lab_pin.sym} 980 3060 0 1 {name=l156 lab=vss}
T {pair, 0.2 V overdrive} 1030 3010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 3060 0 0 {name=MTP l=1u w=128u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3030 0 1 {name=l157 lab=tp}
C {lab_pin.sym} 1540 3060 0 0 {name=l158 lab=vbt}
C {lab_pin.sym} 1580 3090 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1580 3060 0 1 {name=l160 lab=vss}
T {0.8 mA tail} 1630 3010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 3060 0 0 {name=MTN l=1u w=128u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 3030 0 1 {name=l161 lab=tn}
C {lab_pin.sym} 2140 3060 0 0 {name=l162 lab=vbt}
C {lab_pin.sym} 2180 3090 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 2180 3060 0 1 {name=l164 lab=vss}
T {0.8 mA tail} 2230 3010 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 3280 0 0 {name=RDEG w=2e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 3250 0 1 {name=l165 lab=tp}
C {lab_pin.sym} 360 3310 0 1 {name=l166 lab=tn}
T {165 ohm degeneration, raises the output pole} 430 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 3280 0 0 {name=MLP l=1u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 3310 0 1 {name=l167 lab=outp}
C {lab_pin.sym} 940 3280 0 0 {name=l168 lab=vco}
C {lab_pin.sym} 980 3250 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 980 3280 0 1 {name=l170 lab=vdd}
T {0.8 mA load, off with vco at vdd} 1030 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 3280 0 0 {name=MLN l=1u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 3310 0 1 {name=l171 lab=outn}
C {lab_pin.sym} 1540 3280 0 0 {name=l172 lab=vco}
C {lab_pin.sym} 1580 3250 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 1580 3280 0 1 {name=l174 lab=vdd}
T {0.8 mA load, off with vco at vdd} 1630 3230 0 0 0.2 0.2 {}
T {compensation} 240 3540 0 0 0.3 0.3 {}
T {The common-mode Miller capacitors sit in this cell rather than in cmfb,
so a testbench break in vco or vcz leaves no path around its loop.} 2760 3600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 3640 0 0 {name=CCP model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 3610 0 1 {name=l175 lab=outp}
C {lab_pin.sym} 360 3670 0 1 {name=l176 lab=ccp}
T {Miller, 0.49 pF, loop crossover near 55 MHz} 430 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 3640 0 0 {name=RNP w=2e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 3610 0 1 {name=l177 lab=ccp}
C {lab_pin.sym} 960 3670 0 1 {name=l178 lab=zp}
T {1.86 kohm nulling, damps the pair above crossover.
Set between the 2 pF peak at ff_hot and the 1 pF droop at ss_hot.} 1030 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 3640 0 0 {name=CCN model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 3610 0 1 {name=l179 lab=outn}
C {lab_pin.sym} 1560 3670 0 1 {name=l180 lab=ccn}
T {Miller, 0.49 pF, loop crossover near 55 MHz} 1630 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2160 3640 0 0 {name=RNN w=2e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 3610 0 1 {name=l181 lab=ccn}
C {lab_pin.sym} 2160 3670 0 1 {name=l182 lab=zn}
T {1.86 kohm nulling, damps the pair above crossover.
Set between the 2 pF peak at ff_hot and the 1 pF droop at ss_hot.} 2230 3590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 3860 0 0 {name=CMOP model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 360 3830 0 1 {name=l183 lab=outp}
C {lab_pin.sym} 360 3890 0 1 {name=l184 lab=vco}
T {output CM loop Miller} 430 3810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 3860 0 0 {name=CMON model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 960 3830 0 1 {name=l185 lab=outn}
C {lab_pin.sym} 960 3890 0 1 {name=l186 lab=vco}
T {output CM loop Miller} 1030 3810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 3860 0 0 {name=CMZP model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 3830 0 1 {name=l187 lab=zp}
C {lab_pin.sym} 1560 3890 0 1 {name=l188 lab=vcz}
T {Z CM loop Miller, 0.25 pF. Its margin falls with a smaller RNP.} 1630 3810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2160 3860 0 0 {name=CMZN model=cap_cmim w=13e-6 l=13e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2160 3830 0 1 {name=l189 lab=zn}
C {lab_pin.sym} 2160 3890 0 1 {name=l190 lab=vcz}
T {Z CM loop Miller, 0.25 pF. Its margin falls with a smaller RNP.} 2230 3810 0 0 0.2 0.2 {}
T {degeneration} 240 4100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 360 4200 0 0 {name=RSP w=2e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 4170 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 360 4230 0 1 {name=l192 lab=ssp}
T {400 ohm, S source degeneration} 430 4150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 4200 0 0 {name=RSN w=2e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 4170 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 960 4230 0 1 {name=l194 lab=ssn}
T {400 ohm, S source degeneration} 1030 4150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 4200 0 0 {name=RB2 w=0.5e-6 l=7.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 4170 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 1560 4230 0 1 {name=l196 lab=sb2}
T {4 kohm, ten RS for MB2, MB3 and MB5} 1630 4150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2160 4200 0 0 {name=RXP w=1.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2160 4170 0 1 {name=l197 lab=sxp}
C {lab_pin.sym} 2160 4230 0 1 {name=l198 lab=vss}
T {600 ohm, X sink degeneration} 2230 4150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 360 4420 0 0 {name=RXN w=1.5e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 4390 0 1 {name=l199 lab=sxn}
C {lab_pin.sym} 360 4450 0 1 {name=l200 lab=vss}
T {600 ohm, X sink degeneration} 430 4370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 4420 0 0 {name=RB0 w=0.5e-6 l=6.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 4390 0 1 {name=l201 lab=sb0}
C {lab_pin.sym} 960 4450 0 1 {name=l202 lab=vss}
T {3.6 kohm, six RX for MB0 and MB1} 1030 4370 0 0 0.2 0.2 {}
