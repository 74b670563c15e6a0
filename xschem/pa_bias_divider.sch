v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {VPOL, replica of the cell B input device at 1/40
of its width. The rppd sets about 0.17 mA, enough
current that cell B does not expand in class AB
at fast process and 85 C. The
5.4 pF bypass is large because the balun centre tap
carries the gates' common-mode second harmonic.} -60 -190 0 0 0.3 0.3 {}
T {V2, cell A's full-on gate bias, set by M2L at high
density and taken out through follower M2F, so the
tap holds within 2 % while the adaptive path draws up
to 0.4 mA from it. M2R replicates M2F at 1/16 of its
current and M2S sinks 16 times the reference, so the
follower's gate-source drop cancels. About 50 uA
reference and 0.8 mA follower at 3.0 V.} -60 150 0 0 0.3 0.3 {}
T {V1, 20 uA into 200 um puts the
detector gate just under threshold} -60 490 0 0 0.3 0.3 {}
T {VB0, 0.8 mA into 4000 um keeps cell A in class C
at rest. The tap sits deep in weak inversion at about
four times the 0.2 mA that SelA's return and M3 push
into it during a burst, so it rises by under 3 %.} -60 830 0 0 0.3 0.3 {}
N 0 -30 0 -60 {lab=VDD}
C {lab_pin.sym} 0 -60 1 0 {name=l1 sig_type=std_logic lab=VDD}
N 0 30 0 60 {lab=VPOL}
C {lab_pin.sym} 0 60 3 0 {name=l2 sig_type=std_logic lab=VPOL}
N 280 -30 280 -60 {lab=VPOL}
C {lab_pin.sym} 280 -60 1 0 {name=l3 sig_type=std_logic lab=VPOL}
N 280 30 280 60 {lab=VSS}
C {lab_pin.sym} 280 60 3 0 {name=l4 sig_type=std_logic lab=VSS}
N 240 0 200 0 {lab=VPOL}
C {lab_pin.sym} 200 0 0 0 {name=l5 sig_type=std_logic lab=VPOL}
N 280 0 370 0 {lab=VSS}
C {lab_pin.sym} 370 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 460 -30 460 -60 {lab=VPOL}
C {lab_pin.sym} 460 -60 1 0 {name=l7 sig_type=std_logic lab=VPOL}
N 460 30 460 60 {lab=VSS}
C {lab_pin.sym} 460 60 3 0 {name=l8 sig_type=std_logic lab=VSS}
N 0 310 0 280 {lab=VDD}
C {lab_pin.sym} 0 280 1 0 {name=l9 sig_type=std_logic lab=VDD}
N 0 370 0 400 {lab=V2R}
C {lab_pin.sym} 0 400 3 0 {name=l10 sig_type=std_logic lab=V2R}
N 280 310 280 280 {lab=V2L}
C {lab_pin.sym} 280 280 1 0 {name=l11 sig_type=std_logic lab=V2L}
N 280 370 280 400 {lab=VSS}
C {lab_pin.sym} 280 400 3 0 {name=l12 sig_type=std_logic lab=VSS}
N 240 340 200 340 {lab=V2L}
C {lab_pin.sym} 200 340 0 0 {name=l13 sig_type=std_logic lab=V2L}
N 280 340 370 340 {lab=VSS}
C {lab_pin.sym} 370 340 0 1 {name=l14 sig_type=std_logic lab=VSS}
N 460 310 460 280 {lab=V2}
C {lab_pin.sym} 460 280 1 0 {name=l15 sig_type=std_logic lab=V2}
N 460 370 460 400 {lab=VSS}
C {lab_pin.sym} 460 400 3 0 {name=l16 sig_type=std_logic lab=VSS}
N 0 650 0 620 {lab=VDD}
C {lab_pin.sym} 0 620 1 0 {name=l17 sig_type=std_logic lab=VDD}
N 0 710 0 740 {lab=V1}
C {lab_pin.sym} 0 740 3 0 {name=l18 sig_type=std_logic lab=V1}
N 280 650 280 620 {lab=V1}
C {lab_pin.sym} 280 620 1 0 {name=l19 sig_type=std_logic lab=V1}
N 280 710 280 740 {lab=VSS}
C {lab_pin.sym} 280 740 3 0 {name=l20 sig_type=std_logic lab=VSS}
N 240 680 200 680 {lab=V1}
C {lab_pin.sym} 200 680 0 0 {name=l21 sig_type=std_logic lab=V1}
N 280 680 370 680 {lab=VSS}
C {lab_pin.sym} 370 680 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 460 650 460 620 {lab=V1}
C {lab_pin.sym} 460 620 1 0 {name=l23 sig_type=std_logic lab=V1}
N 460 710 460 740 {lab=VSS}
C {lab_pin.sym} 460 740 3 0 {name=l24 sig_type=std_logic lab=VSS}
N 0 990 0 960 {lab=VDD}
C {lab_pin.sym} 0 960 1 0 {name=l25 sig_type=std_logic lab=VDD}
N 0 1050 0 1080 {lab=VB0}
C {lab_pin.sym} 0 1080 3 0 {name=l26 sig_type=std_logic lab=VB0}
N 280 990 280 960 {lab=VB0}
C {lab_pin.sym} 280 960 1 0 {name=l27 sig_type=std_logic lab=VB0}
N 280 1050 280 1080 {lab=VSS}
C {lab_pin.sym} 280 1080 3 0 {name=l28 sig_type=std_logic lab=VSS}
N 240 1020 200 1020 {lab=VB0}
C {lab_pin.sym} 200 1020 0 0 {name=l29 sig_type=std_logic lab=VB0}
N 280 1020 370 1020 {lab=VSS}
C {lab_pin.sym} 370 1020 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 460 990 460 960 {lab=VB0}
C {lab_pin.sym} 460 960 1 0 {name=l31 sig_type=std_logic lab=VB0}
N 460 1050 460 1080 {lab=VSS}
C {lab_pin.sym} 460 1080 3 0 {name=l32 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 40 0 0 {name=p2 lab=VSS}
C {opin.sym} -300 80 0 0 {name=p3 lab=VPOL}
C {opin.sym} -300 120 0 0 {name=p4 lab=V1}
C {opin.sym} -300 160 0 0 {name=p5 lab=V2}
C {opin.sym} -300 200 0 0 {name=p6 lab=VB0}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RP
w=1u
l=60u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=MP
l=0.45u
w=16u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 460 0 0 0 {name=CP
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 0 340 0 0 {name=R2
w=0.5u
l=45u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 340 0 0 {name=M2L
l=0.45u
w=1.2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 460 340 0 0 {name=C2
model=cap_cmim
w=50u
l=50u
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 0 680 0 0 {name=R1
w=0.5u
l=230u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 680 0 0 {name=M1
l=0.45u
w=200u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 460 680 0 0 {name=C1
model=cap_cmim
w=20u
l=20u
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 0 1020 0 0 {name=RB
w=0.5u
l=5.8u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1020 0 0 {name=MB
l=0.45u
w=4000u
ng=400
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 460 1020 0 0 {name=CB
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
T {VG2, the cascode gate bias. Four weak-inversion diodes
under 21 kohm sit below VDD where the threshold is low
(fast or hot) and let VG2 rise to VDD where it is high,
so the mid node, and the input device's gate-drain
voltage, no longer rise as the threshold falls.} -60 1170 0 0 0.3 0.3 {}
N 0 1330 0 1300 {lab=VDD}
C {lab_pin.sym} 0 1300 1 0 {name=l101 sig_type=std_logic lab=VDD}
N 0 1390 0 1420 {lab=VG2}
C {lab_pin.sym} 0 1420 3 0 {name=l102 sig_type=std_logic lab=VG2}
C {sg13g2_pr/rppd.sym} 0 1360 0 0 {name=RG
w=1u
l=80u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 280 1330 280 1300 {lab=VG2}
C {lab_pin.sym} 280 1300 1 0 {name=l103 sig_type=std_logic lab=VG2}
N 280 1390 280 1420 {lab=G2A}
C {lab_pin.sym} 280 1420 3 0 {name=l104 sig_type=std_logic lab=G2A}
N 240 1360 200 1360 {lab=VG2}
C {lab_pin.sym} 200 1360 0 0 {name=l105 sig_type=std_logic lab=VG2}
N 280 1360 370 1360 {lab=VSS}
C {lab_pin.sym} 370 1360 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1360 0 0 {name=MG1
l=0.45u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 540 1330 540 1300 {lab=G2A}
C {lab_pin.sym} 540 1300 1 0 {name=l107 sig_type=std_logic lab=G2A}
N 540 1390 540 1420 {lab=G2B}
C {lab_pin.sym} 540 1420 3 0 {name=l108 sig_type=std_logic lab=G2B}
N 500 1360 460 1360 {lab=G2A}
C {lab_pin.sym} 460 1360 0 0 {name=l109 sig_type=std_logic lab=G2A}
N 540 1360 630 1360 {lab=VSS}
C {lab_pin.sym} 630 1360 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1360 0 0 {name=MG2
l=0.45u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 800 1330 800 1300 {lab=G2B}
C {lab_pin.sym} 800 1300 1 0 {name=l111 sig_type=std_logic lab=G2B}
N 800 1390 800 1420 {lab=G2C}
C {lab_pin.sym} 800 1420 3 0 {name=l112 sig_type=std_logic lab=G2C}
N 760 1360 720 1360 {lab=G2B}
C {lab_pin.sym} 720 1360 0 0 {name=l113 sig_type=std_logic lab=G2B}
N 800 1360 890 1360 {lab=VSS}
C {lab_pin.sym} 890 1360 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1360 0 0 {name=MG3
l=0.45u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1060 1330 1060 1300 {lab=G2C}
C {lab_pin.sym} 1060 1300 1 0 {name=l115 sig_type=std_logic lab=G2C}
N 1060 1390 1060 1420 {lab=VSS}
C {lab_pin.sym} 1060 1420 3 0 {name=l116 sig_type=std_logic lab=VSS}
N 1020 1360 980 1360 {lab=G2C}
C {lab_pin.sym} 980 1360 0 0 {name=l117 sig_type=std_logic lab=G2C}
N 1060 1360 1150 1360 {lab=VSS}
C {lab_pin.sym} 1150 1360 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1360 0 0 {name=MG4
l=0.45u
w=20u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1340 1330 1340 1300 {lab=VG2}
C {lab_pin.sym} 1340 1300 1 0 {name=l119 sig_type=std_logic lab=VG2}
N 1340 1390 1340 1420 {lab=VSS}
C {lab_pin.sym} 1340 1420 3 0 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1340 1360 0 0 {name=CG
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {opin.sym} -300 240 0 0 {name=p7 lab=VG2}
N 740 310 740 280 {lab=V2R}
C {lab_pin.sym} 740 280 1 0 {name=l200 sig_type=std_logic lab=V2R}
N 740 370 740 400 {lab=V2L}
C {lab_pin.sym} 740 400 3 0 {name=l201 sig_type=std_logic lab=V2L}
N 700 340 660 340 {lab=V2R}
C {lab_pin.sym} 660 340 0 0 {name=l202 sig_type=std_logic lab=V2R}
N 740 340 830 340 {lab=VSS}
C {lab_pin.sym} 830 340 0 1 {name=l203 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 340 0 0 {name=M2R
l=0.45u
w=50u
ng=5
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1000 310 1000 280 {lab=VDD}
C {lab_pin.sym} 1000 280 1 0 {name=l204 sig_type=std_logic lab=VDD}
N 1000 370 1000 400 {lab=V2}
C {lab_pin.sym} 1000 400 3 0 {name=l205 sig_type=std_logic lab=V2}
N 960 340 920 340 {lab=V2R}
C {lab_pin.sym} 920 340 0 0 {name=l206 sig_type=std_logic lab=V2R}
N 1000 340 1090 340 {lab=VSS}
C {lab_pin.sym} 1090 340 0 1 {name=l207 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 980 340 0 0 {name=M2F
l=0.45u
w=800u
ng=80
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1260 310 1260 280 {lab=V2}
C {lab_pin.sym} 1260 280 1 0 {name=l208 sig_type=std_logic lab=V2}
N 1260 370 1260 400 {lab=VSS}
C {lab_pin.sym} 1260 400 3 0 {name=l209 sig_type=std_logic lab=VSS}
N 1220 340 1180 340 {lab=V2L}
C {lab_pin.sym} 1180 340 0 0 {name=l210 sig_type=std_logic lab=V2L}
N 1260 340 1350 340 {lab=VSS}
C {lab_pin.sym} 1350 340 0 1 {name=l211 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 340 0 0 {name=M2S
l=0.45u
w=19.2u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1500 310 1500 280 {lab=V2R}
C {lab_pin.sym} 1500 280 1 0 {name=l212 sig_type=std_logic lab=V2R}
N 1500 370 1500 400 {lab=VSS}
C {lab_pin.sym} 1500 400 3 0 {name=l213 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1500 340 0 0 {name=C2R
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X
}
