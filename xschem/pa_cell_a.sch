v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {AC coupling from the shared gates,
1.35 pF against about 0.4 pF of gate} -60 -190 0 0 0.3 0.3 {}
T {SelA bias feed. 3.3 kohm keeps the SelA
time constant near 6 ns and still loads the
gate little at 2.45 GHz.} -60 150 0 0 0.3 0.3 {}
T {Input pair and cascodes, a quarter of cell B
in 4 copies for the gate resistance} -60 490 0 0 0.3 0.3 {}
T {Cascode gate network. 0.83 pF, lighter than
cell B's for the smaller cascode, keeps the
gate following at 13 to 18 % of the drain swing.} -60 830 0 0 0.3 0.3 {}
T {Estimated wire loads} -60 1170 0 0 0.3 0.3 {}
N 0 -30 0 -60 {lab=INP}
C {lab_pin.sym} 0 -60 1 0 {name=l1 sig_type=std_logic lab=INP}
N 0 30 0 60 {lab=GP}
C {lab_pin.sym} 0 60 3 0 {name=l2 sig_type=std_logic lab=GP}
N 200 -30 200 -60 {lab=INN}
C {lab_pin.sym} 200 -60 1 0 {name=l3 sig_type=std_logic lab=INN}
N 200 30 200 60 {lab=GN}
C {lab_pin.sym} 200 60 3 0 {name=l4 sig_type=std_logic lab=GN}
N 0 310 0 280 {lab=SELA}
C {lab_pin.sym} 0 280 1 0 {name=l5 sig_type=std_logic lab=SELA}
N 0 370 0 400 {lab=GP}
C {lab_pin.sym} 0 400 3 0 {name=l6 sig_type=std_logic lab=GP}
N 200 310 200 280 {lab=SELA}
C {lab_pin.sym} 200 280 1 0 {name=l7 sig_type=std_logic lab=SELA}
N 200 370 200 400 {lab=GN}
C {lab_pin.sym} 200 400 3 0 {name=l8 sig_type=std_logic lab=GN}
N 80 650 80 620 {lab=XP}
C {lab_pin.sym} 80 620 1 0 {name=l9 sig_type=std_logic lab=XP}
N 80 710 80 740 {lab=VSS}
C {lab_pin.sym} 80 740 3 0 {name=l10 sig_type=std_logic lab=VSS}
N 40 680 0 680 {lab=GP}
C {lab_pin.sym} 0 680 0 0 {name=l11 sig_type=std_logic lab=GP}
N 80 680 170 680 {lab=VSS}
C {lab_pin.sym} 170 680 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 340 650 340 620 {lab=XN}
C {lab_pin.sym} 340 620 1 0 {name=l13 sig_type=std_logic lab=XN}
N 340 710 340 740 {lab=VSS}
C {lab_pin.sym} 340 740 3 0 {name=l14 sig_type=std_logic lab=VSS}
N 300 680 260 680 {lab=GN}
C {lab_pin.sym} 260 680 0 0 {name=l15 sig_type=std_logic lab=GN}
N 340 680 430 680 {lab=VSS}
C {lab_pin.sym} 430 680 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 600 650 600 620 {lab=OUTP}
C {lab_pin.sym} 600 620 1 0 {name=l17 sig_type=std_logic lab=OUTP}
N 600 710 600 740 {lab=XP}
C {lab_pin.sym} 600 740 3 0 {name=l18 sig_type=std_logic lab=XP}
N 560 680 520 680 {lab=G2P}
C {lab_pin.sym} 520 680 0 0 {name=l19 sig_type=std_logic lab=G2P}
N 600 680 690 680 {lab=VSS}
C {lab_pin.sym} 690 680 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 860 650 860 620 {lab=OUTN}
C {lab_pin.sym} 860 620 1 0 {name=l21 sig_type=std_logic lab=OUTN}
N 860 710 860 740 {lab=XN}
C {lab_pin.sym} 860 740 3 0 {name=l22 sig_type=std_logic lab=XN}
N 820 680 780 680 {lab=G2N}
C {lab_pin.sym} 780 680 0 0 {name=l23 sig_type=std_logic lab=G2N}
N 860 680 950 680 {lab=VSS}
C {lab_pin.sym} 950 680 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 0 990 0 960 {lab=VG2}
C {lab_pin.sym} 0 960 1 0 {name=l25 sig_type=std_logic lab=VG2}
N 0 1050 0 1080 {lab=G2P}
C {lab_pin.sym} 0 1080 3 0 {name=l26 sig_type=std_logic lab=G2P}
N 200 990 200 960 {lab=VG2}
C {lab_pin.sym} 200 960 1 0 {name=l27 sig_type=std_logic lab=VG2}
N 200 1050 200 1080 {lab=G2N}
C {lab_pin.sym} 200 1080 3 0 {name=l28 sig_type=std_logic lab=G2N}
N 400 990 400 960 {lab=G2P}
C {lab_pin.sym} 400 960 1 0 {name=l29 sig_type=std_logic lab=G2P}
N 400 1050 400 1080 {lab=VSS}
C {lab_pin.sym} 400 1080 3 0 {name=l30 sig_type=std_logic lab=VSS}
N 600 990 600 960 {lab=G2N}
C {lab_pin.sym} 600 960 1 0 {name=l31 sig_type=std_logic lab=G2N}
N 600 1050 600 1080 {lab=VSS}
C {lab_pin.sym} 600 1080 3 0 {name=l32 sig_type=std_logic lab=VSS}
N 0 1330 0 1300 {lab=GP}
C {lab_pin.sym} 0 1300 1 0 {name=l33 sig_type=std_logic lab=GP}
N 0 1390 0 1420 {lab=VSS}
C {lab_pin.sym} 0 1420 3 0 {name=l34 sig_type=std_logic lab=VSS}
N 200 1330 200 1300 {lab=GN}
C {lab_pin.sym} 200 1300 1 0 {name=l35 sig_type=std_logic lab=GN}
N 200 1390 200 1420 {lab=VSS}
C {lab_pin.sym} 200 1420 3 0 {name=l36 sig_type=std_logic lab=VSS}
N 400 1330 400 1300 {lab=SELA}
C {lab_pin.sym} 400 1300 1 0 {name=l37 sig_type=std_logic lab=SELA}
N 400 1390 400 1420 {lab=VSS}
C {lab_pin.sym} 400 1420 3 0 {name=l38 sig_type=std_logic lab=VSS}
C {ipin.sym} -300 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 40 0 0 {name=p2 lab=INN}
C {opin.sym} -300 80 0 0 {name=p3 lab=OUTP}
C {opin.sym} -300 120 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -300 160 0 0 {name=p5 lab=SELA}
C {ipin.sym} -300 200 0 0 {name=p6 lab=VG2}
C {iopin.sym} -300 240 0 0 {name=p7 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CI1
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CI2
model=cap_cmim
w=30u
l=30u
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 0 340 0 0 {name=RB1
w=0.5u
l=6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 200 340 0 0 {name=RB2
w=0.5u
l=6u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 680 0 0 {name=MI1
l=0.45u
w=40u
ng=4
m=4
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 680 0 0 {name=MI2
l=0.45u
w=40u
ng=4
m=4
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 680 0 0 {name=MC1
l=0.45u
w=40u
ng=4
m=4
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 680 0 0 {name=MC2
l=0.45u
w=40u
ng=4
m=4
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 0 1020 0 0 {name=R1
w=1u
l=10u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 200 1020 0 0 {name=R2
w=1u
l=10u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 400 1020 0 0 {name=C1
model=cap_cmim
w=23.5u
l=23.5u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 600 1020 0 0 {name=C2
model=cap_cmim
w=23.5u
l=23.5u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 0 1360 0 0 {name=CW1
model=cparasitic
C=20f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 200 1360 0 0 {name=CW2
model=cparasitic
C=20f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 400 1360 0 0 {name=CW3
model=cparasitic
C=20f
spiceprefix=X
}
