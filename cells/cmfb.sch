v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
 cmfb.sch   output and Z common-mode loops
------------------------------------------------------------} 0 -260 0 0 0.35 0.35 {}
C {ipin.sym} 0 -160 0 0 {name=p1 lab=outp}
C {ipin.sym} 0 -120 0 0 {name=p2 lab=outn}
C {ipin.sym} 0 -80 0 0 {name=p3 lab=vocm}
C {ipin.sym} 0 -40 0 0 {name=p4 lab=zp}
C {ipin.sym} 0 0 0 0 {name=p5 lab=zn}
C {opin.sym} 0 40 0 0 {name=p6 lab=vcz}
C {opin.sym} 0 80 0 0 {name=p7 lab=vco}
C {ipin.sym} 0 120 0 0 {name=p8 lab=en}
C {iopin.sym} 0 160 0 0 {name=p9 lab=ib}
C {iopin.sym} 0 200 0 0 {name=p10 lab=vdd}
C {iopin.sym} 0 240 0 0 {name=p11 lab=vss}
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
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 80 0 0 {name=MB0 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 50 0 1 {name=l9 lab=ib}
C {lab_pin.sym} 1540 80 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 1580 110 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1580 80 0 1 {name=l12 lab=vss}
T {50 uA in, unit of the tails.
Wide for a low Vdsat in the tails
at ss, 85 C and 3.0 V} 1630 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 80 0 0 {name=MB1 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 50 0 1 {name=l13 lab=vbp}
C {lab_pin.sym} 2140 80 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 2180 110 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 2180 80 0 1 {name=l16 lab=vss}
T {50 uA into MB2} 2230 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 300 0 0 {name=MB2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 330 0 1 {name=l17 lab=vbp}
C {lab_pin.sym} 340 300 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 380 270 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 380 300 0 1 {name=l20 lab=vdd}
T {unit of MRB} 430 250 0 0 0.2 0.2 {}
T {power-down} 240 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 660 0 0 {name=MPD1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 630 0 1 {name=l21 lab=ib}
C {lab_pin.sym} 340 660 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 380 690 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 380 660 0 1 {name=l24 lab=vss}
T {ib to vss} 430 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 660 0 0 {name=MPD2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 690 0 1 {name=l25 lab=vbp}
C {lab_pin.sym} 940 660 0 0 {name=l26 lab=en}
C {lab_pin.sym} 980 630 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 980 660 0 1 {name=l28 lab=vdd}
T {vbp to vdd} 1030 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 660 0 0 {name=MPD3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 690 0 1 {name=l29 lab=vco}
C {lab_pin.sym} 1540 660 0 0 {name=l30 lab=en}
C {lab_pin.sym} 1580 630 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1580 660 0 1 {name=l32 lab=vdd}
T {output loads off} 1630 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 660 0 0 {name=MPD4 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 690 0 1 {name=l33 lab=vcz}
C {lab_pin.sym} 2140 660 0 0 {name=l34 lab=en}
C {lab_pin.sym} 2180 630 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 2180 660 0 1 {name=l36 lab=vdd}
T {Z sources off} 2230 610 0 0 0.2 0.2 {}
T {output common mode} 240 920 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 360 1020 0 0 {name=RSP w=1e-6 l=110e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 360 990 0 1 {name=l37 lab=outp}
C {lab_pin.sym} 360 1050 0 1 {name=l38 lab=cm}
T {29 kohm sense} 430 970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 1020 0 0 {name=RSN w=1e-6 l=110e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 990 0 1 {name=l39 lab=outn}
C {lab_pin.sym} 960 1050 0 1 {name=l40 lab=cm}
T {29 kohm sense} 1030 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1020 0 0 {name=MOA l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 990 0 1 {name=l41 lab=oa}
C {lab_pin.sym} 1540 1020 0 0 {name=l42 lab=cm}
C {lab_pin.sym} 1580 1050 0 1 {name=l43 lab=to}
C {lab_pin.sym} 1580 1020 0 1 {name=l44 lab=vss}
T {pair, 12 uA each, 2 fingers for ABBA} 1630 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 1020 0 0 {name=MOB l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 990 0 1 {name=l45 lab=vco}
C {lab_pin.sym} 2140 1020 0 0 {name=l46 lab=vocm}
C {lab_pin.sym} 2180 1050 0 1 {name=l47 lab=to}
C {lab_pin.sym} 2180 1020 0 1 {name=l48 lab=vss}
T {pair, 12 uA each} 2230 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1240 0 0 {name=MOT l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1210 0 1 {name=l49 lab=to}
C {lab_pin.sym} 340 1240 0 0 {name=l50 lab=ib}
C {lab_pin.sym} 380 1270 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 380 1240 0 1 {name=l52 lab=vss}
T {25 uA tail, loop crossover near 18 MHz} 430 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 1240 0 0 {name=MOC l=1u w=3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1270 0 1 {name=l53 lab=oa}
C {lab_pin.sym} 940 1240 0 0 {name=l54 lab=oa}
C {lab_pin.sym} 980 1210 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 980 1240 0 1 {name=l56 lab=vdd}
T {mirror load, 2 fingers for ABBA} 1030 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1240 0 0 {name=MOD l=1u w=3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1270 0 1 {name=l57 lab=vco}
C {lab_pin.sym} 1540 1240 0 0 {name=l58 lab=oa}
C {lab_pin.sym} 1580 1210 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1580 1240 0 1 {name=l60 lab=vdd}
T {mirror load, pulls vco to vdd on a high output} 1630 1190 0 0 0.2 0.2 {}
T {Z common mode} 240 1500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 1600 0 0 {name=MRB l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1630 0 1 {name=l61 lab=vrz}
C {lab_pin.sym} 340 1600 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 380 1570 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 380 1600 0 1 {name=l64 lab=vdd}
T {50 uA reference} 430 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1600 0 0 {name=MRD l=0.5u w=12.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1570 0 1 {name=l65 lab=vrz}
C {lab_pin.sym} 940 1600 0 0 {name=l66 lab=vrz}
C {lab_pin.sym} 980 1630 0 1 {name=l67 lab=nrz}
C {lab_pin.sym} 980 1600 0 1 {name=l68 lab=vss}
T {replica of M2 at its current density} 1030 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 1600 0 0 {name=RREF w=1e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1560 1570 0 1 {name=l69 lab=nrz}
C {lab_pin.sym} 1560 1630 0 1 {name=l70 lab=vss}
T {7.9 kohm, second-stage tails held near 0.4 V} 1630 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 1600 0 0 {name=MZA1 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 1570 0 1 {name=l71 lab=za}
C {lab_pin.sym} 2140 1600 0 0 {name=l72 lab=zp}
C {lab_pin.sym} 2180 1630 0 1 {name=l73 lab=tz}
C {lab_pin.sym} 2180 1600 0 1 {name=l74 lab=vss}
T {Z side, 3 uA each} 2230 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 1820 0 0 {name=MZA2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1790 0 1 {name=l75 lab=za}
C {lab_pin.sym} 340 1820 0 0 {name=l76 lab=zn}
C {lab_pin.sym} 380 1850 0 1 {name=l77 lab=tz}
C {lab_pin.sym} 380 1820 0 1 {name=l78 lab=vss}
T {Z side, 3 uA each} 430 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 960 1820 0 0 {name=MZB l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1790 0 1 {name=l79 lab=vcz}
C {lab_pin.sym} 940 1820 0 0 {name=l80 lab=vrz}
C {lab_pin.sym} 980 1850 0 1 {name=l81 lab=tz}
C {lab_pin.sym} 980 1820 0 1 {name=l82 lab=vss}
T {reference side, twice MZA1, pulls vcz down on a low Z} 1030 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1820 0 0 {name=MZT l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1790 0 1 {name=l83 lab=tz}
C {lab_pin.sym} 1540 1820 0 0 {name=l84 lab=ib}
C {lab_pin.sym} 1580 1850 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1580 1820 0 1 {name=l86 lab=vss}
T {12 uA tail, loop crossover near 33 MHz} 1630 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2160 1820 0 0 {name=MZC l=1u w=3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 1850 0 1 {name=l87 lab=za}
C {lab_pin.sym} 2140 1820 0 0 {name=l88 lab=za}
C {lab_pin.sym} 2180 1790 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 2180 1820 0 1 {name=l90 lab=vdd}
T {mirror load} 2230 1770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 360 2040 0 0 {name=MZD l=1u w=3u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2070 0 1 {name=l91 lab=vcz}
C {lab_pin.sym} 340 2040 0 0 {name=l92 lab=za}
C {lab_pin.sym} 380 2010 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 380 2040 0 1 {name=l94 lab=vdd}
T {mirror load} 430 1990 0 0 0.2 0.2 {}
