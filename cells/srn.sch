v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
 srn.sch   switched rppd input network and feedback resistor
------------------------------------------------------------} 0 -560 0 0 0.35 0.35 {}
C {ipin.sym} 0 -400 0 0 {name=p1 lab=a}
C {iopin.sym} 0 -360 0 0 {name=p2 lab=s}
C {ipin.sym} 0 -320 0 0 {name=p3 lab=o}
C {ipin.sym} 0 -280 0 0 {name=p4 lab=g0}
C {ipin.sym} 0 -240 0 0 {name=p5 lab=g1}
C {ipin.sym} 0 -200 0 0 {name=p6 lab=g2}
C {ipin.sym} 0 -160 0 0 {name=p7 lab=g3}
C {ipin.sym} 0 -120 0 0 {name=p8 lab=g4}
C {ipin.sym} 0 -80 0 0 {name=p9 lab=g5}
C {ipin.sym} 0 -40 0 0 {name=p10 lab=g6}
C {ipin.sym} 0 0 0 0 {name=p11 lab=g7}
C {ipin.sym} 0 40 0 0 {name=p12 lab=g8}
C {ipin.sym} 0 60 0 0 {name=p15 lab=en}
C {iopin.sym} 0 80 0 0 {name=p13 lab=vdd}
C {iopin.sym} 0 120 0 0 {name=p14 lab=vss}
T {feedback and base arms} 300 -200 0 0 0.3 0.3 {}
T {rppd unit 2u x 1.945u, 286 ohm at tt, for 0.08 dB 3-sigma gain mismatch} 300 -150 0 0 0.2 0.2 {}
T {switched segments, g(k-1) adds segment k} 1340 -200 0 0 0.3 0.3 {}
T {switches} 300 160 0 0 0.3 0.3 {}
T {The kit drain goes to s. With an even finger count it is the inner diffusion,
the smaller one, which keeps junction capacitance off the summing node.} 300 190 0 0 0.2 0.2 {}
T {gate drivers} 300 480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RF[1:13] w=2e-6 l=1.945e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l1 lab=o,rf[1:12]}
C {lab_pin.sym} 400 30 0 1 {name=l2 lab=rf[1:12],midf}
T {13 units, 4 kohm with MF} 420 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MF l=0.45u w=80u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l3 lab=midf}
C {lab_pin.sym} 380 300 0 0 {name=l4 lab=gatef}
C {lab_pin.sym} 420 330 0 1 {name=l5 lab=s}
C {lab_pin.sym} 420 300 0 1 {name=l6 lab=vdd}
T {Volterra minimum width at 3.6 V and the S level of ff_hot} 440 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 920 0 0 0 {name=R0[1:13] w=2e-6 l=1.945e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 920 -30 0 1 {name=l7 lab=a,r0[1:12]}
C {lab_pin.sym} 920 30 0 1 {name=l8 lab=r0[1:12],mid0}
T {13 units, 0 dB with RF} 940 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 300 0 0 {name=M0 l=0.45u w=80u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 940 270 0 1 {name=l9 lab=mid0}
C {lab_pin.sym} 900 300 0 0 {name=l10 lab=gatef}
C {lab_pin.sym} 940 330 0 1 {name=l11 lab=s}
C {lab_pin.sym} 940 300 0 1 {name=l12 lab=vdd}
T {as MF} 960 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=R1[1:50] w=2e-6 l=1.945e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -30 0 1 {name=l13 lab=a,r1[1:49]}
C {lab_pin.sym} 1440 30 0 1 {name=l14 lab=r1[1:49],mid1}
T {50 units, 2 dB step} 1460 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 300 0 0 {name=M1 l=0.45u w=20.8u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 270 0 1 {name=l15 lab=mid1}
C {lab_pin.sym} 1420 300 0 0 {name=l16 lab=gate1}
C {lab_pin.sym} 1460 330 0 1 {name=l17 lab=s}
C {lab_pin.sym} 1460 300 0 1 {name=l18 lab=vdd}
T {MF x 13/50, same f} 1480 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1440 600 0 0 {name=MP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 570 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 1420 600 0 0 {name=l20 lab=g0}
C {lab_pin.sym} 1460 630 0 1 {name=l21 lab=gate1}
C {lab_pin.sym} 1460 600 0 1 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 720 0 0 {name=MN1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 690 0 1 {name=l23 lab=gate1}
C {lab_pin.sym} 1420 720 0 0 {name=l24 lab=g0}
C {lab_pin.sym} 1460 750 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 1460 720 0 1 {name=l26 lab=vss}
T {small, code is static} 1480 560 0 0 0.2 0.2 {}
T {small, code is static} 1480 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1960 0 0 0 {name=R2[1:40] w=2e-6 l=1.945e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1960 -30 0 1 {name=l27 lab=a,r2[1:39]}
C {lab_pin.sym} 1960 30 0 1 {name=l28 lab=r2[1:39],mid2}
T {40 units, 2 dB step} 1980 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 300 0 0 {name=M2 l=0.45u w=26u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 270 0 1 {name=l29 lab=mid2}
C {lab_pin.sym} 1940 300 0 0 {name=l30 lab=gate2}
C {lab_pin.sym} 1980 330 0 1 {name=l31 lab=s}
C {lab_pin.sym} 1980 300 0 1 {name=l32 lab=vdd}
T {MF x 13/40, same f} 2000 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1960 600 0 0 {name=MP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 570 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1940 600 0 0 {name=l34 lab=g1}
C {lab_pin.sym} 1980 630 0 1 {name=l35 lab=gate2}
C {lab_pin.sym} 1980 600 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1960 720 0 0 {name=MN2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 690 0 1 {name=l37 lab=gate2}
C {lab_pin.sym} 1940 720 0 0 {name=l38 lab=g1}
C {lab_pin.sym} 1980 750 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1980 720 0 1 {name=l40 lab=vss}
T {small, code is static} 2000 560 0 0 0.2 0.2 {}
T {small, code is static} 2000 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2480 0 0 0 {name=R3[1:32] w=2e-6 l=1.945e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2480 -30 0 1 {name=l41 lab=a,r3[1:31]}
C {lab_pin.sym} 2480 30 0 1 {name=l42 lab=r3[1:31],mid3}
T {32 units, 2 dB step} 2500 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 300 0 0 {name=M3 l=0.45u w=32.5u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 270 0 1 {name=l43 lab=mid3}
C {lab_pin.sym} 2460 300 0 0 {name=l44 lab=gate3}
C {lab_pin.sym} 2500 330 0 1 {name=l45 lab=s}
C {lab_pin.sym} 2500 300 0 1 {name=l46 lab=vdd}
T {MF x 13/32, same f} 2520 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 600 0 0 {name=MP3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2500 570 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 2460 600 0 0 {name=l48 lab=g2}
C {lab_pin.sym} 2500 630 0 1 {name=l49 lab=gate3}
C {lab_pin.sym} 2500 600 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 720 0 0 {name=MN3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2500 690 0 1 {name=l51 lab=gate3}
C {lab_pin.sym} 2460 720 0 0 {name=l52 lab=g2}
C {lab_pin.sym} 2500 750 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 2500 720 0 1 {name=l54 lab=vss}
T {small, code is static} 2520 560 0 0 0.2 0.2 {}
T {small, code is static} 2520 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 0 0 0 {name=R4[1:25] w=2e-6 l=1.945e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 -30 0 1 {name=l55 lab=a,r4[1:24]}
C {lab_pin.sym} 3000 30 0 1 {name=l56 lab=r4[1:24],mid4}
T {25 units, 2 dB step} 3020 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 300 0 0 {name=M4 l=0.45u w=41.6u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 270 0 1 {name=l57 lab=mid4}
C {lab_pin.sym} 2980 300 0 0 {name=l58 lab=gate4}
C {lab_pin.sym} 3020 330 0 1 {name=l59 lab=s}
C {lab_pin.sym} 3020 300 0 1 {name=l60 lab=vdd}
T {MF x 13/25, same f} 3040 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 600 0 0 {name=MP4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 570 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2980 600 0 0 {name=l62 lab=g3}
C {lab_pin.sym} 3020 630 0 1 {name=l63 lab=gate4}
C {lab_pin.sym} 3020 600 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 720 0 0 {name=MN4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 690 0 1 {name=l65 lab=gate4}
C {lab_pin.sym} 2980 720 0 0 {name=l66 lab=g3}
C {lab_pin.sym} 3020 750 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 3020 720 0 1 {name=l68 lab=vss}
T {small, code is static} 3040 560 0 0 0.2 0.2 {}
T {small, code is static} 3040 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3520 0 0 0 {name=R5[1:20] w=2e-6 l=1.945e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3520 -30 0 1 {name=l69 lab=a,r5[1:19]}
C {lab_pin.sym} 3520 30 0 1 {name=l70 lab=r5[1:19],mid5}
T {20 units, 2 dB step} 3540 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3520 300 0 0 {name=M5 l=0.45u w=52u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3540 270 0 1 {name=l71 lab=mid5}
C {lab_pin.sym} 3500 300 0 0 {name=l72 lab=gate5}
C {lab_pin.sym} 3540 330 0 1 {name=l73 lab=s}
C {lab_pin.sym} 3540 300 0 1 {name=l74 lab=vdd}
T {MF x 13/20, same f} 3560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3520 600 0 0 {name=MP5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3540 570 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 3500 600 0 0 {name=l76 lab=g4}
C {lab_pin.sym} 3540 630 0 1 {name=l77 lab=gate5}
C {lab_pin.sym} 3540 600 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3520 720 0 0 {name=MN5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3540 690 0 1 {name=l79 lab=gate5}
C {lab_pin.sym} 3500 720 0 0 {name=l80 lab=g4}
C {lab_pin.sym} 3540 750 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 3540 720 0 1 {name=l82 lab=vss}
T {small, code is static} 3560 560 0 0 0.2 0.2 {}
T {small, code is static} 3560 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4040 0 0 0 {name=R6[1:16] w=2e-6 l=1.945e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4040 -30 0 1 {name=l83 lab=a,r6[1:15]}
C {lab_pin.sym} 4040 30 0 1 {name=l84 lab=r6[1:15],mid6}
T {16 units, 2 dB step} 4060 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4040 300 0 0 {name=M6 l=0.45u w=65u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4060 270 0 1 {name=l85 lab=mid6}
C {lab_pin.sym} 4020 300 0 0 {name=l86 lab=gate6}
C {lab_pin.sym} 4060 330 0 1 {name=l87 lab=s}
C {lab_pin.sym} 4060 300 0 1 {name=l88 lab=vdd}
T {MF x 13/16, same f} 4080 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4040 600 0 0 {name=MP6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4060 570 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 4020 600 0 0 {name=l90 lab=g5}
C {lab_pin.sym} 4060 630 0 1 {name=l91 lab=gate6}
C {lab_pin.sym} 4060 600 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4040 720 0 0 {name=MN6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4060 690 0 1 {name=l93 lab=gate6}
C {lab_pin.sym} 4020 720 0 0 {name=l94 lab=g5}
C {lab_pin.sym} 4060 750 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 4060 720 0 1 {name=l96 lab=vss}
T {small, code is static} 4080 560 0 0 0.2 0.2 {}
T {small, code is static} 4080 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4560 0 0 0 {name=R7A[1:25] w=2e-6 l=1.945e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4560 -30 0 1 {name=l97 lab=a,r7a[1:24]}
C {lab_pin.sym} 4560 30 0 1 {name=l98 lab=r7a[1:24],mid7}
C {sg13g2_pr/rppd.sym} 4760 0 0 0 {name=R7B[1:25] w=2e-6 l=1.945e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4760 -30 0 1 {name=l99 lab=a,r7b[1:24]}
C {lab_pin.sym} 4760 30 0 1 {name=l100 lab=r7b[1:24],mid7}
T {two strings of 25 for 12.5 units} 4580 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4560 300 0 0 {name=M7 l=0.45u w=83.2u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4580 270 0 1 {name=l101 lab=mid7}
C {lab_pin.sym} 4540 300 0 0 {name=l102 lab=gate7}
C {lab_pin.sym} 4580 330 0 1 {name=l103 lab=s}
C {lab_pin.sym} 4580 300 0 1 {name=l104 lab=vdd}
T {MF x 13/12.5, same f} 4600 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4560 600 0 0 {name=MP7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4580 570 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 4540 600 0 0 {name=l106 lab=g6}
C {lab_pin.sym} 4580 630 0 1 {name=l107 lab=gate7}
C {lab_pin.sym} 4580 600 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4560 720 0 0 {name=MN7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4580 690 0 1 {name=l109 lab=gate7}
C {lab_pin.sym} 4540 720 0 0 {name=l110 lab=g6}
C {lab_pin.sym} 4580 750 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 4580 720 0 1 {name=l112 lab=vss}
T {small, code is static} 4600 560 0 0 0.2 0.2 {}
T {small, code is static} 4600 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5080 0 0 0 {name=R8[1:10] w=2e-6 l=1.945e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5080 -30 0 1 {name=l113 lab=a,r8[1:9]}
C {lab_pin.sym} 5080 30 0 1 {name=l114 lab=r8[1:9],mid8}
T {10 units, 2 dB step} 5100 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5080 300 0 0 {name=M8 l=0.45u w=104u ng=26 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5100 270 0 1 {name=l115 lab=mid8}
C {lab_pin.sym} 5060 300 0 0 {name=l116 lab=gate8}
C {lab_pin.sym} 5100 330 0 1 {name=l117 lab=s}
C {lab_pin.sym} 5100 300 0 1 {name=l118 lab=vdd}
T {MF x 13/10, same f} 5120 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5080 600 0 0 {name=MP8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5100 570 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 5060 600 0 0 {name=l120 lab=g7}
C {lab_pin.sym} 5100 630 0 1 {name=l121 lab=gate8}
C {lab_pin.sym} 5100 600 0 1 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5080 720 0 0 {name=MN8 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5100 690 0 1 {name=l123 lab=gate8}
C {lab_pin.sym} 5060 720 0 0 {name=l124 lab=g7}
C {lab_pin.sym} 5100 750 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 5100 720 0 1 {name=l126 lab=vss}
T {small, code is static} 5120 560 0 0 0.2 0.2 {}
T {small, code is static} 5120 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5600 0 0 0 {name=R9[1:8] w=2e-6 l=1.945e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5600 -30 0 1 {name=l127 lab=a,r9[1:7]}
C {lab_pin.sym} 5600 30 0 1 {name=l128 lab=r9[1:7],mid9}
T {8 units, 2 dB step} 5620 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 300 0 0 {name=M9 l=0.45u w=130u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 270 0 1 {name=l129 lab=mid9}
C {lab_pin.sym} 5580 300 0 0 {name=l130 lab=gate9}
C {lab_pin.sym} 5620 330 0 1 {name=l131 lab=s}
C {lab_pin.sym} 5620 300 0 1 {name=l132 lab=vdd}
T {MF x 13/8, same f} 5640 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 600 0 0 {name=MP9 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 570 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 5580 600 0 0 {name=l134 lab=g8}
C {lab_pin.sym} 5620 630 0 1 {name=l135 lab=gate9}
C {lab_pin.sym} 5620 600 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 720 0 0 {name=MN9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 690 0 1 {name=l137 lab=gate9}
C {lab_pin.sym} 5580 720 0 0 {name=l138 lab=g8}
C {lab_pin.sym} 5620 750 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 5620 720 0 1 {name=l140 lab=vss}
T {small, code is static} 5640 560 0 0 0.2 0.2 {}
T {small, code is static} 5640 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=MPF l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 380 600 0 0 {name=l142 lab=en}
C {lab_pin.sym} 420 630 0 1 {name=l143 lab=gatef}
C {lab_pin.sym} 420 600 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 720 0 0 {name=MNF l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 690 0 1 {name=l145 lab=gatef}
C {lab_pin.sym} 380 720 0 0 {name=l146 lab=en}
C {lab_pin.sym} 420 750 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 420 720 0 1 {name=l148 lab=vss}
T {MF and M0 open in power-down, so a held output or input sees no path to S} 440 540 0 0 0.2 0.2 {}
T {1u pulls 0.36 pF of switch gates down in about 10 ns at wake-up} 440 660 0 0 0.2 0.2 {}
