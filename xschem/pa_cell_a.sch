v {xschem version=3.4.7 file_version=1.2}
T {AC coupling from the shared gates,
1.35 pF against about 0.4 pF of gate} -60 -190 0 0 0.3 0.3 {}
T {SelA bias feed. 3.3 kohm keeps the SelA
time constant near 6 ns and still loads the
gate little at 2.45 GHz.} -60 150 0 0 0.3 0.3 {}
T {Input and cascode pairs, a quarter of cell B,
4 a side of 40 um with their own mid nodes} -60 490 0 0 0.3 0.3 {}
T {Cascode gate network. 0.83 pF, lighter than
cell B's for the smaller cascode, keeps the
gate following at 13 to 18 % of the drain swing.} -60 1790 0 0 0.3 0.3 {}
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
N 0 1950 0 1920 {lab=VG2}
C {lab_pin.sym} 0 1920 1 0 {name=l25 sig_type=std_logic lab=VG2}
N 0 2010 0 2040 {lab=G2P}
C {lab_pin.sym} 0 2040 3 0 {name=l26 sig_type=std_logic lab=G2P}
N 200 1950 200 1920 {lab=VG2}
C {lab_pin.sym} 200 1920 1 0 {name=l27 sig_type=std_logic lab=VG2}
N 200 2010 200 2040 {lab=G2N}
C {lab_pin.sym} 200 2040 3 0 {name=l28 sig_type=std_logic lab=G2N}
N 400 1950 400 1920 {lab=G2P}
C {lab_pin.sym} 400 1920 1 0 {name=l29 sig_type=std_logic lab=G2P}
N 400 2010 400 2040 {lab=VSS}
C {lab_pin.sym} 400 2040 3 0 {name=l30 sig_type=std_logic lab=VSS}
N 600 1950 600 1920 {lab=G2N}
C {lab_pin.sym} 600 1920 1 0 {name=l31 sig_type=std_logic lab=G2N}
N 600 2010 600 2040 {lab=VSS}
C {lab_pin.sym} 600 2040 3 0 {name=l32 sig_type=std_logic lab=VSS}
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
C {sg13g2_pr/rppd.sym} 0 1980 0 0 {name=R1
w=1u
l=10u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 200 1980 0 0 {name=R2
w=1u
l=10u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 400 1980 0 0 {name=C1
model=cap_cmim
w=23.5u
l=23.5u
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 600 1980 0 0 {name=C2
model=cap_cmim
w=23.5u
l=23.5u
m=1
spiceprefix=X
}
N 80 650 80 620 {lab=OUTP}
C {lab_pin.sym} 80 620 1 0 {name=lp1 sig_type=std_logic lab=OUTP}
N 80 710 80 740 {lab=XP1}
C {lab_pin.sym} 80 740 3 0 {name=lp2 sig_type=std_logic lab=XP1}
N 40 680 0 680 {lab=G2P}
C {lab_pin.sym} 0 680 0 0 {name=lp3 sig_type=std_logic lab=G2P}
N 80 680 170 680 {lab=VSS}
C {lab_pin.sym} 170 680 0 1 {name=lp4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 680 0 0 {name=MCP1
l=0.45u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 80 990 80 960 {lab=XP1}
C {lab_pin.sym} 80 960 1 0 {name=lp5 sig_type=std_logic lab=XP1}
N 80 1050 80 1080 {lab=VSS}
C {lab_pin.sym} 80 1080 3 0 {name=lp6 sig_type=std_logic lab=VSS}
N 40 1020 0 1020 {lab=GP}
C {lab_pin.sym} 0 1020 0 0 {name=lp7 sig_type=std_logic lab=GP}
N 80 1020 170 1020 {lab=VSS}
C {lab_pin.sym} 170 1020 0 1 {name=lp8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 1020 0 0 {name=MIP1
l=0.45u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 340 650 340 620 {lab=OUTP}
C {lab_pin.sym} 340 620 1 0 {name=lp9 sig_type=std_logic lab=OUTP}
N 340 710 340 740 {lab=XP2}
C {lab_pin.sym} 340 740 3 0 {name=lp10 sig_type=std_logic lab=XP2}
N 300 680 260 680 {lab=G2P}
C {lab_pin.sym} 260 680 0 0 {name=lp11 sig_type=std_logic lab=G2P}
N 340 680 430 680 {lab=VSS}
C {lab_pin.sym} 430 680 0 1 {name=lp12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 680 0 0 {name=MCP2
l=0.45u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 340 990 340 960 {lab=XP2}
C {lab_pin.sym} 340 960 1 0 {name=lp13 sig_type=std_logic lab=XP2}
N 340 1050 340 1080 {lab=VSS}
C {lab_pin.sym} 340 1080 3 0 {name=lp14 sig_type=std_logic lab=VSS}
N 300 1020 260 1020 {lab=GP}
C {lab_pin.sym} 260 1020 0 0 {name=lp15 sig_type=std_logic lab=GP}
N 340 1020 430 1020 {lab=VSS}
C {lab_pin.sym} 430 1020 0 1 {name=lp16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1020 0 0 {name=MIP2
l=0.45u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 600 650 600 620 {lab=OUTP}
C {lab_pin.sym} 600 620 1 0 {name=lp17 sig_type=std_logic lab=OUTP}
N 600 710 600 740 {lab=XP3}
C {lab_pin.sym} 600 740 3 0 {name=lp18 sig_type=std_logic lab=XP3}
N 560 680 520 680 {lab=G2P}
C {lab_pin.sym} 520 680 0 0 {name=lp19 sig_type=std_logic lab=G2P}
N 600 680 690 680 {lab=VSS}
C {lab_pin.sym} 690 680 0 1 {name=lp20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 680 0 0 {name=MCP3
l=0.45u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 600 990 600 960 {lab=XP3}
C {lab_pin.sym} 600 960 1 0 {name=lp21 sig_type=std_logic lab=XP3}
N 600 1050 600 1080 {lab=VSS}
C {lab_pin.sym} 600 1080 3 0 {name=lp22 sig_type=std_logic lab=VSS}
N 560 1020 520 1020 {lab=GP}
C {lab_pin.sym} 520 1020 0 0 {name=lp23 sig_type=std_logic lab=GP}
N 600 1020 690 1020 {lab=VSS}
C {lab_pin.sym} 690 1020 0 1 {name=lp24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 1020 0 0 {name=MIP3
l=0.45u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 860 650 860 620 {lab=OUTP}
C {lab_pin.sym} 860 620 1 0 {name=lp25 sig_type=std_logic lab=OUTP}
N 860 710 860 740 {lab=XP4}
C {lab_pin.sym} 860 740 3 0 {name=lp26 sig_type=std_logic lab=XP4}
N 820 680 780 680 {lab=G2P}
C {lab_pin.sym} 780 680 0 0 {name=lp27 sig_type=std_logic lab=G2P}
N 860 680 950 680 {lab=VSS}
C {lab_pin.sym} 950 680 0 1 {name=lp28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 680 0 0 {name=MCP4
l=0.45u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 860 990 860 960 {lab=XP4}
C {lab_pin.sym} 860 960 1 0 {name=lp29 sig_type=std_logic lab=XP4}
N 860 1050 860 1080 {lab=VSS}
C {lab_pin.sym} 860 1080 3 0 {name=lp30 sig_type=std_logic lab=VSS}
N 820 1020 780 1020 {lab=GP}
C {lab_pin.sym} 780 1020 0 0 {name=lp31 sig_type=std_logic lab=GP}
N 860 1020 950 1020 {lab=VSS}
C {lab_pin.sym} 950 1020 0 1 {name=lp32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1020 0 0 {name=MIP4
l=0.45u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 80 1170 80 1140 {lab=OUTN}
C {lab_pin.sym} 80 1140 1 0 {name=lp33 sig_type=std_logic lab=OUTN}
N 80 1230 80 1260 {lab=XN1}
C {lab_pin.sym} 80 1260 3 0 {name=lp34 sig_type=std_logic lab=XN1}
N 40 1200 0 1200 {lab=G2N}
C {lab_pin.sym} 0 1200 0 0 {name=lp35 sig_type=std_logic lab=G2N}
N 80 1200 170 1200 {lab=VSS}
C {lab_pin.sym} 170 1200 0 1 {name=lp36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 1200 0 0 {name=MCN1
l=0.45u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 80 1510 80 1480 {lab=XN1}
C {lab_pin.sym} 80 1480 1 0 {name=lp37 sig_type=std_logic lab=XN1}
N 80 1570 80 1600 {lab=VSS}
C {lab_pin.sym} 80 1600 3 0 {name=lp38 sig_type=std_logic lab=VSS}
N 40 1540 0 1540 {lab=GN}
C {lab_pin.sym} 0 1540 0 0 {name=lp39 sig_type=std_logic lab=GN}
N 80 1540 170 1540 {lab=VSS}
C {lab_pin.sym} 170 1540 0 1 {name=lp40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 1540 0 0 {name=MIN1
l=0.45u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 340 1170 340 1140 {lab=OUTN}
C {lab_pin.sym} 340 1140 1 0 {name=lp41 sig_type=std_logic lab=OUTN}
N 340 1230 340 1260 {lab=XN2}
C {lab_pin.sym} 340 1260 3 0 {name=lp42 sig_type=std_logic lab=XN2}
N 300 1200 260 1200 {lab=G2N}
C {lab_pin.sym} 260 1200 0 0 {name=lp43 sig_type=std_logic lab=G2N}
N 340 1200 430 1200 {lab=VSS}
C {lab_pin.sym} 430 1200 0 1 {name=lp44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1200 0 0 {name=MCN2
l=0.45u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 340 1510 340 1480 {lab=XN2}
C {lab_pin.sym} 340 1480 1 0 {name=lp45 sig_type=std_logic lab=XN2}
N 340 1570 340 1600 {lab=VSS}
C {lab_pin.sym} 340 1600 3 0 {name=lp46 sig_type=std_logic lab=VSS}
N 300 1540 260 1540 {lab=GN}
C {lab_pin.sym} 260 1540 0 0 {name=lp47 sig_type=std_logic lab=GN}
N 340 1540 430 1540 {lab=VSS}
C {lab_pin.sym} 430 1540 0 1 {name=lp48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 1540 0 0 {name=MIN2
l=0.45u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 600 1170 600 1140 {lab=OUTN}
C {lab_pin.sym} 600 1140 1 0 {name=lp49 sig_type=std_logic lab=OUTN}
N 600 1230 600 1260 {lab=XN3}
C {lab_pin.sym} 600 1260 3 0 {name=lp50 sig_type=std_logic lab=XN3}
N 560 1200 520 1200 {lab=G2N}
C {lab_pin.sym} 520 1200 0 0 {name=lp51 sig_type=std_logic lab=G2N}
N 600 1200 690 1200 {lab=VSS}
C {lab_pin.sym} 690 1200 0 1 {name=lp52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 1200 0 0 {name=MCN3
l=0.45u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 600 1510 600 1480 {lab=XN3}
C {lab_pin.sym} 600 1480 1 0 {name=lp53 sig_type=std_logic lab=XN3}
N 600 1570 600 1600 {lab=VSS}
C {lab_pin.sym} 600 1600 3 0 {name=lp54 sig_type=std_logic lab=VSS}
N 560 1540 520 1540 {lab=GN}
C {lab_pin.sym} 520 1540 0 0 {name=lp55 sig_type=std_logic lab=GN}
N 600 1540 690 1540 {lab=VSS}
C {lab_pin.sym} 690 1540 0 1 {name=lp56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 1540 0 0 {name=MIN3
l=0.45u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 860 1170 860 1140 {lab=OUTN}
C {lab_pin.sym} 860 1140 1 0 {name=lp57 sig_type=std_logic lab=OUTN}
N 860 1230 860 1260 {lab=XN4}
C {lab_pin.sym} 860 1260 3 0 {name=lp58 sig_type=std_logic lab=XN4}
N 820 1200 780 1200 {lab=G2N}
C {lab_pin.sym} 780 1200 0 0 {name=lp59 sig_type=std_logic lab=G2N}
N 860 1200 950 1200 {lab=VSS}
C {lab_pin.sym} 950 1200 0 1 {name=lp60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1200 0 0 {name=MCN4
l=0.45u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 860 1510 860 1480 {lab=XN4}
C {lab_pin.sym} 860 1480 1 0 {name=lp61 sig_type=std_logic lab=XN4}
N 860 1570 860 1600 {lab=VSS}
C {lab_pin.sym} 860 1600 3 0 {name=lp62 sig_type=std_logic lab=VSS}
N 820 1540 780 1540 {lab=GN}
C {lab_pin.sym} 780 1540 0 0 {name=lp63 sig_type=std_logic lab=GN}
N 860 1540 950 1540 {lab=VSS}
C {lab_pin.sym} 950 1540 0 1 {name=lp64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 1540 0 0 {name=MIN4
l=0.45u
w=40u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
