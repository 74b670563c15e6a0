v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Detector coupling, about 25 fF against about 30 fF
of M1 gate. Cell A turns on near IP1dB less 3 dB,
above the 6 dB back-off level and late enough
that the gain expands by about 1 dB at ff_hot} -60 -190 0 0 0.3 0.3 {}
T {Detector M1, a few uA a side at rest
mirrored from the V1 tap. Each side is two
5 um halves, drawn as a common-centroid
row A B B A.} -60 150 0 0 0.3 0.3 {}
T {Pull-up to V2 and envelope filter, 5.3 kohm
against M2's gate (about 2 pF) and a small MIM,
about 12 ns. G2 idles at V2, which holds M2 off.
A pull-up to VDD put 4 V across M1's gate and
drain at a packet start.} -60 490 0 0 0.3 0.3 {}
T {M2 in its own well at V2. The follower tap holds
V2 near 1.1 V, so M2 has about a volt of drive at
full swing and 500 um holds SelA at 0.93 of its
span against the return at every corner.} -60 830 0 0 0.3 0.3 {}
T {SelA return to VB0, about 3.6 kohm. With cell A's
gate network it sets the decay tail, 44 ns at ss_hot.
Lower values push more current into the VB0 tap
during a burst and lift it past 3 %.} -60 1170 0 0 0.3 0.3 {}
T {Discharge device M3, source on SELA, gate on VSS,
drain and n-well on VB0 (bulk tied to drain in metal).
The channel opens near the top of the span and clips
SelA's kick when the drive stops. 2 um peaks near
40 uA at ss_hot. Wider devices drained a quarter of a
milliamp into VB0 once V2 was raised.} -60 1510 0 0 0.3 0.3 {}
N 0 -30 0 -60 {lab=INP}
C {lab_pin.sym} 0 -60 1 0 {name=l1 sig_type=std_logic lab=INP}
N 0 30 0 60 {lab=DP}
C {lab_pin.sym} 0 60 3 0 {name=l2 sig_type=std_logic lab=DP}
N 200 -30 200 -60 {lab=INN}
C {lab_pin.sym} 200 -60 1 0 {name=l3 sig_type=std_logic lab=INN}
N 200 30 200 60 {lab=DN}
C {lab_pin.sym} 200 60 3 0 {name=l4 sig_type=std_logic lab=DN}
N 400 -30 400 -60 {lab=V1}
C {lab_pin.sym} 400 -60 1 0 {name=l5 sig_type=std_logic lab=V1}
N 400 30 400 60 {lab=DP}
C {lab_pin.sym} 400 60 3 0 {name=l6 sig_type=std_logic lab=DP}
N 600 -30 600 -60 {lab=V1}
C {lab_pin.sym} 600 -60 1 0 {name=l7 sig_type=std_logic lab=V1}
N 600 30 600 60 {lab=DN}
C {lab_pin.sym} 600 60 3 0 {name=l8 sig_type=std_logic lab=DN}
N 80 310 80 280 {lab=G2}
C {lab_pin.sym} 80 280 1 0 {name=l9 sig_type=std_logic lab=G2}
N 80 370 80 400 {lab=VSS}
C {lab_pin.sym} 80 400 3 0 {name=l10 sig_type=std_logic lab=VSS}
N 40 340 0 340 {lab=DP}
C {lab_pin.sym} 0 340 0 0 {name=l11 sig_type=std_logic lab=DP}
N 80 340 170 340 {lab=VSS}
C {lab_pin.sym} 170 340 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 340 310 340 280 {lab=G2}
C {lab_pin.sym} 340 280 1 0 {name=l13 sig_type=std_logic lab=G2}
N 340 370 340 400 {lab=VSS}
C {lab_pin.sym} 340 400 3 0 {name=l14 sig_type=std_logic lab=VSS}
N 300 340 260 340 {lab=DN}
C {lab_pin.sym} 260 340 0 0 {name=l15 sig_type=std_logic lab=DN}
N 340 340 430 340 {lab=VSS}
C {lab_pin.sym} 430 340 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 600 310 600 280 {lab=G2}
C {lab_pin.sym} 600 280 1 0 {name=l40 sig_type=std_logic lab=G2}
N 600 370 600 400 {lab=VSS}
C {lab_pin.sym} 600 400 3 0 {name=l41 sig_type=std_logic lab=VSS}
N 560 340 520 340 {lab=DP}
C {lab_pin.sym} 520 340 0 0 {name=l42 sig_type=std_logic lab=DP}
N 600 340 690 340 {lab=VSS}
C {lab_pin.sym} 690 340 0 1 {name=l43 sig_type=std_logic lab=VSS}
N 860 310 860 280 {lab=G2}
C {lab_pin.sym} 860 280 1 0 {name=l44 sig_type=std_logic lab=G2}
N 860 370 860 400 {lab=VSS}
C {lab_pin.sym} 860 400 3 0 {name=l45 sig_type=std_logic lab=VSS}
N 820 340 780 340 {lab=DN}
C {lab_pin.sym} 780 340 0 0 {name=l46 sig_type=std_logic lab=DN}
N 860 340 950 340 {lab=VSS}
C {lab_pin.sym} 950 340 0 1 {name=l47 sig_type=std_logic lab=VSS}
N 0 650 0 620 {lab=V2}
C {lab_pin.sym} 0 620 1 0 {name=l17 sig_type=std_logic lab=V2}
N 0 710 0 740 {lab=G2}
C {lab_pin.sym} 0 740 3 0 {name=l18 sig_type=std_logic lab=G2}
N 200 650 200 620 {lab=G2}
C {lab_pin.sym} 200 620 1 0 {name=l19 sig_type=std_logic lab=G2}
N 200 710 200 740 {lab=VSS}
C {lab_pin.sym} 200 740 3 0 {name=l20 sig_type=std_logic lab=VSS}
N 80 990 80 960 {lab=V2}
C {lab_pin.sym} 80 960 1 0 {name=l21 sig_type=std_logic lab=V2}
N 80 1050 80 1080 {lab=SELA}
C {lab_pin.sym} 80 1080 3 0 {name=l22 sig_type=std_logic lab=SELA}
N 40 1020 0 1020 {lab=G2}
C {lab_pin.sym} 0 1020 0 0 {name=l23 sig_type=std_logic lab=G2}
N 80 1020 170 1020 {lab=V2}
C {lab_pin.sym} 170 1020 0 1 {name=l24 sig_type=std_logic lab=V2}
N 0 1330 0 1300 {lab=SELA}
C {lab_pin.sym} 0 1300 1 0 {name=l25 sig_type=std_logic lab=SELA}
N 0 1390 0 1420 {lab=VB0}
C {lab_pin.sym} 0 1420 3 0 {name=l26 sig_type=std_logic lab=VB0}
N 80 1670 80 1640 {lab=SELA}
C {lab_pin.sym} 80 1640 1 0 {name=l27 sig_type=std_logic lab=SELA}
N 80 1730 80 1760 {lab=VB0}
C {lab_pin.sym} 80 1760 3 0 {name=l28 sig_type=std_logic lab=VB0}
N 40 1700 0 1700 {lab=VSS}
C {lab_pin.sym} 0 1700 0 0 {name=l29 sig_type=std_logic lab=VSS}
N 80 1700 170 1700 {lab=VB0}
C {lab_pin.sym} 170 1700 0 1 {name=l30 sig_type=std_logic lab=VB0}
C {ipin.sym} -300 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 40 0 0 {name=p2 lab=INN}
C {ipin.sym} -300 80 0 0 {name=p3 lab=V1}
C {ipin.sym} -300 120 0 0 {name=p4 lab=V2}
C {ipin.sym} -300 160 0 0 {name=p5 lab=VB0}
C {opin.sym} -300 200 0 0 {name=p6 lab=SELA}
C {iopin.sym} -300 280 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CD1
model=cap_cmim
w=4u
l=4u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CD2
model=cap_cmim
w=4u
l=4u
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RD1
w=0.5u
l=20u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RD2
w=0.5u
l=20u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 340 0 0 {name=M1A1
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 340 0 0 {name=M1B1
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 340 0 0 {name=M1A2
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 340 0 0 {name=M1B2
l=0.45u
w=5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 0 680 0 0 {name=RPU
w=0.5u
l=10u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 200 680 0 0 {name=CENV
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 1020 0 0 {name=M2
l=0.45u
w=500u
ng=50
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 0 1360 0 0 {name=RRET
w=1u
l=12.9u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 1700 0 0 {name=M3
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
