v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input pair, 640 um a side in 8 copies (m=8)
so the 35 ohm model gate resistance is divided by 8.
About 7 mA a side at VPOL.} -60 -190 0 0 0.3 0.3 {}
T {Cascodes, same size as the input pair
to keep the knee low at 75 mA peak} -60 150 0 0 0.3 0.3 {}
T {Cascode gate network. 2.6 kohm from VG2 and 3.5 pF
let the gate follow 13 to 18 % of the drain swing.} -60 490 0 0 0.3 0.3 {}
T {Estimated wire loads} -60 830 0 0 0.3 0.3 {}
N 80 -30 80 -60 {lab=XP}
C {lab_pin.sym} 80 -60 1 0 {name=l1 sig_type=std_logic lab=XP}
N 80 30 80 60 {lab=VSS}
C {lab_pin.sym} 80 60 3 0 {name=l2 sig_type=std_logic lab=VSS}
N 40 0 0 0 {lab=INP}
C {lab_pin.sym} 0 0 0 0 {name=l3 sig_type=std_logic lab=INP}
N 80 0 170 0 {lab=VSS}
C {lab_pin.sym} 170 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 340 -30 340 -60 {lab=XN}
C {lab_pin.sym} 340 -60 1 0 {name=l5 sig_type=std_logic lab=XN}
N 340 30 340 60 {lab=VSS}
C {lab_pin.sym} 340 60 3 0 {name=l6 sig_type=std_logic lab=VSS}
N 300 0 260 0 {lab=INN}
C {lab_pin.sym} 260 0 0 0 {name=l7 sig_type=std_logic lab=INN}
N 340 0 430 0 {lab=VSS}
C {lab_pin.sym} 430 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 80 310 80 280 {lab=OUTP}
C {lab_pin.sym} 80 280 1 0 {name=l9 sig_type=std_logic lab=OUTP}
N 80 370 80 400 {lab=XP}
C {lab_pin.sym} 80 400 3 0 {name=l10 sig_type=std_logic lab=XP}
N 40 340 0 340 {lab=G2P}
C {lab_pin.sym} 0 340 0 0 {name=l11 sig_type=std_logic lab=G2P}
N 80 340 170 340 {lab=VSS}
C {lab_pin.sym} 170 340 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 340 310 340 280 {lab=OUTN}
C {lab_pin.sym} 340 280 1 0 {name=l13 sig_type=std_logic lab=OUTN}
N 340 370 340 400 {lab=XN}
C {lab_pin.sym} 340 400 3 0 {name=l14 sig_type=std_logic lab=XN}
N 300 340 260 340 {lab=G2N}
C {lab_pin.sym} 260 340 0 0 {name=l15 sig_type=std_logic lab=G2N}
N 340 340 430 340 {lab=VSS}
C {lab_pin.sym} 430 340 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 0 650 0 620 {lab=VG2}
C {lab_pin.sym} 0 620 1 0 {name=l17 sig_type=std_logic lab=VG2}
N 0 710 0 740 {lab=G2P}
C {lab_pin.sym} 0 740 3 0 {name=l18 sig_type=std_logic lab=G2P}
N 200 650 200 620 {lab=VG2}
C {lab_pin.sym} 200 620 1 0 {name=l19 sig_type=std_logic lab=VG2}
N 200 710 200 740 {lab=G2N}
C {lab_pin.sym} 200 740 3 0 {name=l20 sig_type=std_logic lab=G2N}
N 400 650 400 620 {lab=G2P}
C {lab_pin.sym} 400 620 1 0 {name=l21 sig_type=std_logic lab=G2P}
N 400 710 400 740 {lab=VSS}
C {lab_pin.sym} 400 740 3 0 {name=l22 sig_type=std_logic lab=VSS}
N 600 650 600 620 {lab=G2N}
C {lab_pin.sym} 600 620 1 0 {name=l23 sig_type=std_logic lab=G2N}
N 600 710 600 740 {lab=VSS}
C {lab_pin.sym} 600 740 3 0 {name=l24 sig_type=std_logic lab=VSS}
N 0 990 0 960 {lab=OUTP}
C {lab_pin.sym} 0 960 1 0 {name=l25 sig_type=std_logic lab=OUTP}
N 0 1050 0 1080 {lab=VSS}
C {lab_pin.sym} 0 1080 3 0 {name=l26 sig_type=std_logic lab=VSS}
N 200 990 200 960 {lab=OUTN}
C {lab_pin.sym} 200 960 1 0 {name=l27 sig_type=std_logic lab=OUTN}
N 200 1050 200 1080 {lab=VSS}
C {lab_pin.sym} 200 1080 3 0 {name=l28 sig_type=std_logic lab=VSS}
N 400 990 400 960 {lab=INP}
C {lab_pin.sym} 400 960 1 0 {name=l29 sig_type=std_logic lab=INP}
N 400 1050 400 1080 {lab=VSS}
C {lab_pin.sym} 400 1080 3 0 {name=l30 sig_type=std_logic lab=VSS}
N 600 990 600 960 {lab=INN}
C {lab_pin.sym} 600 960 1 0 {name=l31 sig_type=std_logic lab=INN}
N 600 1050 600 1080 {lab=VSS}
C {lab_pin.sym} 600 1080 3 0 {name=l32 sig_type=std_logic lab=VSS}
C {ipin.sym} -300 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 40 0 0 {name=p2 lab=INN}
C {opin.sym} -300 80 0 0 {name=p3 lab=OUTP}
C {opin.sym} -300 120 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -300 160 0 0 {name=p5 lab=VG2}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 0 0 0 {name=MI1
l=0.45u
w=80u
ng=8
m=8
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=MI2
l=0.45u
w=80u
ng=8
m=8
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 340 0 0 {name=MC1
l=0.45u
w=80u
ng=8
m=8
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 340 0 0 {name=MC2
l=0.45u
w=80u
ng=8
m=8
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 0 680 0 0 {name=R1
w=1u
l=10u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 200 680 0 0 {name=R2
w=1u
l=10u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 400 680 0 0 {name=C1
model=cap_cmim
w=48u
l=48u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 600 680 0 0 {name=C2
model=cap_cmim
w=48u
l=48u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 0 1020 0 0 {name=CW1
model=cparasitic
C=40f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 200 1020 0 0 {name=CW2
model=cparasitic
C=40f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 400 1020 0 0 {name=CW3
model=cparasitic
C=30f
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 600 1020 0 0 {name=CW4
model=cparasitic
C=30f
spiceprefix=X
}
