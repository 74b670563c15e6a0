v {xschem version=3.4.7 file_version=1.2}
T {Input and cascode pairs, 8 a side of 80 um, each pair with its
own mid node. Separate instances divide the 35 ohm model gate
resistance by 8 and draw their mismatch apart.
About 7 mA a side at VPOL.} -60 -190 0 0 0.3 0.3 {}
T {Cascodes, same size as the input pair
to keep the knee low at 75 mA peak} -60 150 0 0 0.3 0.3 {}
T {Cascode gate network. 2.6 kohm from VG2 and 3.5 pF
let the gate follow 13 to 18 % of the drain swing.
Each 3.5 pF is four 23.87 um cap_cmim units, since the
layout generator stops at 30 um a side.} -60 1110 0 0 0.3 0.3 {}
N 0 1270 0 1240 {lab=VG2}
C {lab_pin.sym} 0 1240 1 0 {name=l17 sig_type=std_logic lab=VG2}
N 0 1330 0 1360 {lab=G2P}
C {lab_pin.sym} 0 1360 3 0 {name=l18 sig_type=std_logic lab=G2P}
N 200 1270 200 1240 {lab=VG2}
C {lab_pin.sym} 200 1240 1 0 {name=l19 sig_type=std_logic lab=VG2}
N 200 1330 200 1360 {lab=G2N}
C {lab_pin.sym} 200 1360 3 0 {name=l20 sig_type=std_logic lab=G2N}
N 400 1270 400 1240 {lab=G2P}
C {lab_pin.sym} 400 1240 1 0 {name=l21 sig_type=std_logic lab=G2P}
N 400 1330 400 1360 {lab=VSS}
C {lab_pin.sym} 400 1360 3 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 1300 0 0 {name=C1
model=cap_cmim
w=23.87u
l=23.87u
m=1
spiceprefix=X
}
N 520 1270 520 1240 {lab=G2P}
C {lab_pin.sym} 520 1240 1 0 {name=l23 sig_type=std_logic lab=G2P}
N 520 1330 520 1360 {lab=VSS}
C {lab_pin.sym} 520 1360 3 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 520 1300 0 0 {name=C2
model=cap_cmim
w=23.87u
l=23.87u
m=1
spiceprefix=X
}
N 640 1270 640 1240 {lab=G2P}
C {lab_pin.sym} 640 1240 1 0 {name=l25 sig_type=std_logic lab=G2P}
N 640 1330 640 1360 {lab=VSS}
C {lab_pin.sym} 640 1360 3 0 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 640 1300 0 0 {name=C3
model=cap_cmim
w=23.87u
l=23.87u
m=1
spiceprefix=X
}
N 760 1270 760 1240 {lab=G2P}
C {lab_pin.sym} 760 1240 1 0 {name=l27 sig_type=std_logic lab=G2P}
N 760 1330 760 1360 {lab=VSS}
C {lab_pin.sym} 760 1360 3 0 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 760 1300 0 0 {name=C4
model=cap_cmim
w=23.87u
l=23.87u
m=1
spiceprefix=X
}
N 880 1270 880 1240 {lab=G2N}
C {lab_pin.sym} 880 1240 1 0 {name=l29 sig_type=std_logic lab=G2N}
N 880 1330 880 1360 {lab=VSS}
C {lab_pin.sym} 880 1360 3 0 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 880 1300 0 0 {name=C5
model=cap_cmim
w=23.87u
l=23.87u
m=1
spiceprefix=X
}
N 1000 1270 1000 1240 {lab=G2N}
C {lab_pin.sym} 1000 1240 1 0 {name=l31 sig_type=std_logic lab=G2N}
N 1000 1330 1000 1360 {lab=VSS}
C {lab_pin.sym} 1000 1360 3 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 1300 0 0 {name=C6
model=cap_cmim
w=23.87u
l=23.87u
m=1
spiceprefix=X
}
N 1120 1270 1120 1240 {lab=G2N}
C {lab_pin.sym} 1120 1240 1 0 {name=l33 sig_type=std_logic lab=G2N}
N 1120 1330 1120 1360 {lab=VSS}
C {lab_pin.sym} 1120 1360 3 0 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1120 1300 0 0 {name=C7
model=cap_cmim
w=23.87u
l=23.87u
m=1
spiceprefix=X
}
N 1240 1270 1240 1240 {lab=G2N}
C {lab_pin.sym} 1240 1240 1 0 {name=l35 sig_type=std_logic lab=G2N}
N 1240 1330 1240 1360 {lab=VSS}
C {lab_pin.sym} 1240 1360 3 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1240 1300 0 0 {name=C8
model=cap_cmim
w=23.87u
l=23.87u
m=1
spiceprefix=X
}
C {ipin.sym} -300 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 40 0 0 {name=p2 lab=INN}
C {opin.sym} -300 80 0 0 {name=p3 lab=OUTP}
C {opin.sym} -300 120 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -300 160 0 0 {name=p5 lab=VG2}
C {iopin.sym} -300 200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 1300 0 0 {name=R1
w=1u
l=10u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 200 1300 0 0 {name=R2
w=1u
l=10u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
N 80 -30 80 -60 {lab=OUTP}
C {lab_pin.sym} 80 -60 1 0 {name=lp1 sig_type=std_logic lab=OUTP}
N 80 30 80 60 {lab=XP1}
C {lab_pin.sym} 80 60 3 0 {name=lp2 sig_type=std_logic lab=XP1}
N 40 0 0 0 {lab=G2P}
C {lab_pin.sym} 0 0 0 0 {name=lp3 sig_type=std_logic lab=G2P}
N 80 0 170 0 {lab=VSS}
C {lab_pin.sym} 170 0 0 1 {name=lp4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 0 0 0 {name=MCP1
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 80 310 80 280 {lab=XP1}
C {lab_pin.sym} 80 280 1 0 {name=lp5 sig_type=std_logic lab=XP1}
N 80 370 80 400 {lab=VSS}
C {lab_pin.sym} 80 400 3 0 {name=lp6 sig_type=std_logic lab=VSS}
N 40 340 0 340 {lab=INP}
C {lab_pin.sym} 0 340 0 0 {name=lp7 sig_type=std_logic lab=INP}
N 80 340 170 340 {lab=VSS}
C {lab_pin.sym} 170 340 0 1 {name=lp8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 340 0 0 {name=MIP1
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 340 -30 340 -60 {lab=OUTP}
C {lab_pin.sym} 340 -60 1 0 {name=lp9 sig_type=std_logic lab=OUTP}
N 340 30 340 60 {lab=XP2}
C {lab_pin.sym} 340 60 3 0 {name=lp10 sig_type=std_logic lab=XP2}
N 300 0 260 0 {lab=G2P}
C {lab_pin.sym} 260 0 0 0 {name=lp11 sig_type=std_logic lab=G2P}
N 340 0 430 0 {lab=VSS}
C {lab_pin.sym} 430 0 0 1 {name=lp12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 0 0 0 {name=MCP2
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 340 310 340 280 {lab=XP2}
C {lab_pin.sym} 340 280 1 0 {name=lp13 sig_type=std_logic lab=XP2}
N 340 370 340 400 {lab=VSS}
C {lab_pin.sym} 340 400 3 0 {name=lp14 sig_type=std_logic lab=VSS}
N 300 340 260 340 {lab=INP}
C {lab_pin.sym} 260 340 0 0 {name=lp15 sig_type=std_logic lab=INP}
N 340 340 430 340 {lab=VSS}
C {lab_pin.sym} 430 340 0 1 {name=lp16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 340 0 0 {name=MIP2
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 600 -30 600 -60 {lab=OUTP}
C {lab_pin.sym} 600 -60 1 0 {name=lp17 sig_type=std_logic lab=OUTP}
N 600 30 600 60 {lab=XP3}
C {lab_pin.sym} 600 60 3 0 {name=lp18 sig_type=std_logic lab=XP3}
N 560 0 520 0 {lab=G2P}
C {lab_pin.sym} 520 0 0 0 {name=lp19 sig_type=std_logic lab=G2P}
N 600 0 690 0 {lab=VSS}
C {lab_pin.sym} 690 0 0 1 {name=lp20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 0 0 0 {name=MCP3
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 600 310 600 280 {lab=XP3}
C {lab_pin.sym} 600 280 1 0 {name=lp21 sig_type=std_logic lab=XP3}
N 600 370 600 400 {lab=VSS}
C {lab_pin.sym} 600 400 3 0 {name=lp22 sig_type=std_logic lab=VSS}
N 560 340 520 340 {lab=INP}
C {lab_pin.sym} 520 340 0 0 {name=lp23 sig_type=std_logic lab=INP}
N 600 340 690 340 {lab=VSS}
C {lab_pin.sym} 690 340 0 1 {name=lp24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 340 0 0 {name=MIP3
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 860 -30 860 -60 {lab=OUTP}
C {lab_pin.sym} 860 -60 1 0 {name=lp25 sig_type=std_logic lab=OUTP}
N 860 30 860 60 {lab=XP4}
C {lab_pin.sym} 860 60 3 0 {name=lp26 sig_type=std_logic lab=XP4}
N 820 0 780 0 {lab=G2P}
C {lab_pin.sym} 780 0 0 0 {name=lp27 sig_type=std_logic lab=G2P}
N 860 0 950 0 {lab=VSS}
C {lab_pin.sym} 950 0 0 1 {name=lp28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 0 0 0 {name=MCP4
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 860 310 860 280 {lab=XP4}
C {lab_pin.sym} 860 280 1 0 {name=lp29 sig_type=std_logic lab=XP4}
N 860 370 860 400 {lab=VSS}
C {lab_pin.sym} 860 400 3 0 {name=lp30 sig_type=std_logic lab=VSS}
N 820 340 780 340 {lab=INP}
C {lab_pin.sym} 780 340 0 0 {name=lp31 sig_type=std_logic lab=INP}
N 860 340 950 340 {lab=VSS}
C {lab_pin.sym} 950 340 0 1 {name=lp32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 340 0 0 {name=MIP4
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1120 -30 1120 -60 {lab=OUTP}
C {lab_pin.sym} 1120 -60 1 0 {name=lp33 sig_type=std_logic lab=OUTP}
N 1120 30 1120 60 {lab=XP5}
C {lab_pin.sym} 1120 60 3 0 {name=lp34 sig_type=std_logic lab=XP5}
N 1080 0 1040 0 {lab=G2P}
C {lab_pin.sym} 1040 0 0 0 {name=lp35 sig_type=std_logic lab=G2P}
N 1120 0 1210 0 {lab=VSS}
C {lab_pin.sym} 1210 0 0 1 {name=lp36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 0 0 0 {name=MCP5
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1120 310 1120 280 {lab=XP5}
C {lab_pin.sym} 1120 280 1 0 {name=lp37 sig_type=std_logic lab=XP5}
N 1120 370 1120 400 {lab=VSS}
C {lab_pin.sym} 1120 400 3 0 {name=lp38 sig_type=std_logic lab=VSS}
N 1080 340 1040 340 {lab=INP}
C {lab_pin.sym} 1040 340 0 0 {name=lp39 sig_type=std_logic lab=INP}
N 1120 340 1210 340 {lab=VSS}
C {lab_pin.sym} 1210 340 0 1 {name=lp40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 340 0 0 {name=MIP5
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1380 -30 1380 -60 {lab=OUTP}
C {lab_pin.sym} 1380 -60 1 0 {name=lp41 sig_type=std_logic lab=OUTP}
N 1380 30 1380 60 {lab=XP6}
C {lab_pin.sym} 1380 60 3 0 {name=lp42 sig_type=std_logic lab=XP6}
N 1340 0 1300 0 {lab=G2P}
C {lab_pin.sym} 1300 0 0 0 {name=lp43 sig_type=std_logic lab=G2P}
N 1380 0 1470 0 {lab=VSS}
C {lab_pin.sym} 1470 0 0 1 {name=lp44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 0 0 0 {name=MCP6
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1380 310 1380 280 {lab=XP6}
C {lab_pin.sym} 1380 280 1 0 {name=lp45 sig_type=std_logic lab=XP6}
N 1380 370 1380 400 {lab=VSS}
C {lab_pin.sym} 1380 400 3 0 {name=lp46 sig_type=std_logic lab=VSS}
N 1340 340 1300 340 {lab=INP}
C {lab_pin.sym} 1300 340 0 0 {name=lp47 sig_type=std_logic lab=INP}
N 1380 340 1470 340 {lab=VSS}
C {lab_pin.sym} 1470 340 0 1 {name=lp48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 340 0 0 {name=MIP6
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1640 -30 1640 -60 {lab=OUTP}
C {lab_pin.sym} 1640 -60 1 0 {name=lp49 sig_type=std_logic lab=OUTP}
N 1640 30 1640 60 {lab=XP7}
C {lab_pin.sym} 1640 60 3 0 {name=lp50 sig_type=std_logic lab=XP7}
N 1600 0 1560 0 {lab=G2P}
C {lab_pin.sym} 1560 0 0 0 {name=lp51 sig_type=std_logic lab=G2P}
N 1640 0 1730 0 {lab=VSS}
C {lab_pin.sym} 1730 0 0 1 {name=lp52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 0 0 0 {name=MCP7
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1640 310 1640 280 {lab=XP7}
C {lab_pin.sym} 1640 280 1 0 {name=lp53 sig_type=std_logic lab=XP7}
N 1640 370 1640 400 {lab=VSS}
C {lab_pin.sym} 1640 400 3 0 {name=lp54 sig_type=std_logic lab=VSS}
N 1600 340 1560 340 {lab=INP}
C {lab_pin.sym} 1560 340 0 0 {name=lp55 sig_type=std_logic lab=INP}
N 1640 340 1730 340 {lab=VSS}
C {lab_pin.sym} 1730 340 0 1 {name=lp56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 340 0 0 {name=MIP7
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1900 -30 1900 -60 {lab=OUTP}
C {lab_pin.sym} 1900 -60 1 0 {name=lp57 sig_type=std_logic lab=OUTP}
N 1900 30 1900 60 {lab=XP8}
C {lab_pin.sym} 1900 60 3 0 {name=lp58 sig_type=std_logic lab=XP8}
N 1860 0 1820 0 {lab=G2P}
C {lab_pin.sym} 1820 0 0 0 {name=lp59 sig_type=std_logic lab=G2P}
N 1900 0 1990 0 {lab=VSS}
C {lab_pin.sym} 1990 0 0 1 {name=lp60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 0 0 0 {name=MCP8
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1900 310 1900 280 {lab=XP8}
C {lab_pin.sym} 1900 280 1 0 {name=lp61 sig_type=std_logic lab=XP8}
N 1900 370 1900 400 {lab=VSS}
C {lab_pin.sym} 1900 400 3 0 {name=lp62 sig_type=std_logic lab=VSS}
N 1860 340 1820 340 {lab=INP}
C {lab_pin.sym} 1820 340 0 0 {name=lp63 sig_type=std_logic lab=INP}
N 1900 340 1990 340 {lab=VSS}
C {lab_pin.sym} 1990 340 0 1 {name=lp64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 340 0 0 {name=MIP8
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 80 490 80 460 {lab=OUTN}
C {lab_pin.sym} 80 460 1 0 {name=lp65 sig_type=std_logic lab=OUTN}
N 80 550 80 580 {lab=XN1}
C {lab_pin.sym} 80 580 3 0 {name=lp66 sig_type=std_logic lab=XN1}
N 40 520 0 520 {lab=G2N}
C {lab_pin.sym} 0 520 0 0 {name=lp67 sig_type=std_logic lab=G2N}
N 80 520 170 520 {lab=VSS}
C {lab_pin.sym} 170 520 0 1 {name=lp68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 520 0 0 {name=MCN1
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 80 830 80 800 {lab=XN1}
C {lab_pin.sym} 80 800 1 0 {name=lp69 sig_type=std_logic lab=XN1}
N 80 890 80 920 {lab=VSS}
C {lab_pin.sym} 80 920 3 0 {name=lp70 sig_type=std_logic lab=VSS}
N 40 860 0 860 {lab=INN}
C {lab_pin.sym} 0 860 0 0 {name=lp71 sig_type=std_logic lab=INN}
N 80 860 170 860 {lab=VSS}
C {lab_pin.sym} 170 860 0 1 {name=lp72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 860 0 0 {name=MIN1
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 340 490 340 460 {lab=OUTN}
C {lab_pin.sym} 340 460 1 0 {name=lp73 sig_type=std_logic lab=OUTN}
N 340 550 340 580 {lab=XN2}
C {lab_pin.sym} 340 580 3 0 {name=lp74 sig_type=std_logic lab=XN2}
N 300 520 260 520 {lab=G2N}
C {lab_pin.sym} 260 520 0 0 {name=lp75 sig_type=std_logic lab=G2N}
N 340 520 430 520 {lab=VSS}
C {lab_pin.sym} 430 520 0 1 {name=lp76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 520 0 0 {name=MCN2
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 340 830 340 800 {lab=XN2}
C {lab_pin.sym} 340 800 1 0 {name=lp77 sig_type=std_logic lab=XN2}
N 340 890 340 920 {lab=VSS}
C {lab_pin.sym} 340 920 3 0 {name=lp78 sig_type=std_logic lab=VSS}
N 300 860 260 860 {lab=INN}
C {lab_pin.sym} 260 860 0 0 {name=lp79 sig_type=std_logic lab=INN}
N 340 860 430 860 {lab=VSS}
C {lab_pin.sym} 430 860 0 1 {name=lp80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 860 0 0 {name=MIN2
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 600 490 600 460 {lab=OUTN}
C {lab_pin.sym} 600 460 1 0 {name=lp81 sig_type=std_logic lab=OUTN}
N 600 550 600 580 {lab=XN3}
C {lab_pin.sym} 600 580 3 0 {name=lp82 sig_type=std_logic lab=XN3}
N 560 520 520 520 {lab=G2N}
C {lab_pin.sym} 520 520 0 0 {name=lp83 sig_type=std_logic lab=G2N}
N 600 520 690 520 {lab=VSS}
C {lab_pin.sym} 690 520 0 1 {name=lp84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 520 0 0 {name=MCN3
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 600 830 600 800 {lab=XN3}
C {lab_pin.sym} 600 800 1 0 {name=lp85 sig_type=std_logic lab=XN3}
N 600 890 600 920 {lab=VSS}
C {lab_pin.sym} 600 920 3 0 {name=lp86 sig_type=std_logic lab=VSS}
N 560 860 520 860 {lab=INN}
C {lab_pin.sym} 520 860 0 0 {name=lp87 sig_type=std_logic lab=INN}
N 600 860 690 860 {lab=VSS}
C {lab_pin.sym} 690 860 0 1 {name=lp88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 860 0 0 {name=MIN3
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 860 490 860 460 {lab=OUTN}
C {lab_pin.sym} 860 460 1 0 {name=lp89 sig_type=std_logic lab=OUTN}
N 860 550 860 580 {lab=XN4}
C {lab_pin.sym} 860 580 3 0 {name=lp90 sig_type=std_logic lab=XN4}
N 820 520 780 520 {lab=G2N}
C {lab_pin.sym} 780 520 0 0 {name=lp91 sig_type=std_logic lab=G2N}
N 860 520 950 520 {lab=VSS}
C {lab_pin.sym} 950 520 0 1 {name=lp92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 520 0 0 {name=MCN4
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 860 830 860 800 {lab=XN4}
C {lab_pin.sym} 860 800 1 0 {name=lp93 sig_type=std_logic lab=XN4}
N 860 890 860 920 {lab=VSS}
C {lab_pin.sym} 860 920 3 0 {name=lp94 sig_type=std_logic lab=VSS}
N 820 860 780 860 {lab=INN}
C {lab_pin.sym} 780 860 0 0 {name=lp95 sig_type=std_logic lab=INN}
N 860 860 950 860 {lab=VSS}
C {lab_pin.sym} 950 860 0 1 {name=lp96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 860 0 0 {name=MIN4
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1120 490 1120 460 {lab=OUTN}
C {lab_pin.sym} 1120 460 1 0 {name=lp97 sig_type=std_logic lab=OUTN}
N 1120 550 1120 580 {lab=XN5}
C {lab_pin.sym} 1120 580 3 0 {name=lp98 sig_type=std_logic lab=XN5}
N 1080 520 1040 520 {lab=G2N}
C {lab_pin.sym} 1040 520 0 0 {name=lp99 sig_type=std_logic lab=G2N}
N 1120 520 1210 520 {lab=VSS}
C {lab_pin.sym} 1210 520 0 1 {name=lp100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 520 0 0 {name=MCN5
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1120 830 1120 800 {lab=XN5}
C {lab_pin.sym} 1120 800 1 0 {name=lp101 sig_type=std_logic lab=XN5}
N 1120 890 1120 920 {lab=VSS}
C {lab_pin.sym} 1120 920 3 0 {name=lp102 sig_type=std_logic lab=VSS}
N 1080 860 1040 860 {lab=INN}
C {lab_pin.sym} 1040 860 0 0 {name=lp103 sig_type=std_logic lab=INN}
N 1120 860 1210 860 {lab=VSS}
C {lab_pin.sym} 1210 860 0 1 {name=lp104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 860 0 0 {name=MIN5
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1380 490 1380 460 {lab=OUTN}
C {lab_pin.sym} 1380 460 1 0 {name=lp105 sig_type=std_logic lab=OUTN}
N 1380 550 1380 580 {lab=XN6}
C {lab_pin.sym} 1380 580 3 0 {name=lp106 sig_type=std_logic lab=XN6}
N 1340 520 1300 520 {lab=G2N}
C {lab_pin.sym} 1300 520 0 0 {name=lp107 sig_type=std_logic lab=G2N}
N 1380 520 1470 520 {lab=VSS}
C {lab_pin.sym} 1470 520 0 1 {name=lp108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 520 0 0 {name=MCN6
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1380 830 1380 800 {lab=XN6}
C {lab_pin.sym} 1380 800 1 0 {name=lp109 sig_type=std_logic lab=XN6}
N 1380 890 1380 920 {lab=VSS}
C {lab_pin.sym} 1380 920 3 0 {name=lp110 sig_type=std_logic lab=VSS}
N 1340 860 1300 860 {lab=INN}
C {lab_pin.sym} 1300 860 0 0 {name=lp111 sig_type=std_logic lab=INN}
N 1380 860 1470 860 {lab=VSS}
C {lab_pin.sym} 1470 860 0 1 {name=lp112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1360 860 0 0 {name=MIN6
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1640 490 1640 460 {lab=OUTN}
C {lab_pin.sym} 1640 460 1 0 {name=lp113 sig_type=std_logic lab=OUTN}
N 1640 550 1640 580 {lab=XN7}
C {lab_pin.sym} 1640 580 3 0 {name=lp114 sig_type=std_logic lab=XN7}
N 1600 520 1560 520 {lab=G2N}
C {lab_pin.sym} 1560 520 0 0 {name=lp115 sig_type=std_logic lab=G2N}
N 1640 520 1730 520 {lab=VSS}
C {lab_pin.sym} 1730 520 0 1 {name=lp116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 520 0 0 {name=MCN7
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1640 830 1640 800 {lab=XN7}
C {lab_pin.sym} 1640 800 1 0 {name=lp117 sig_type=std_logic lab=XN7}
N 1640 890 1640 920 {lab=VSS}
C {lab_pin.sym} 1640 920 3 0 {name=lp118 sig_type=std_logic lab=VSS}
N 1600 860 1560 860 {lab=INN}
C {lab_pin.sym} 1560 860 0 0 {name=lp119 sig_type=std_logic lab=INN}
N 1640 860 1730 860 {lab=VSS}
C {lab_pin.sym} 1730 860 0 1 {name=lp120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 860 0 0 {name=MIN7
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1900 490 1900 460 {lab=OUTN}
C {lab_pin.sym} 1900 460 1 0 {name=lp121 sig_type=std_logic lab=OUTN}
N 1900 550 1900 580 {lab=XN8}
C {lab_pin.sym} 1900 580 3 0 {name=lp122 sig_type=std_logic lab=XN8}
N 1860 520 1820 520 {lab=G2N}
C {lab_pin.sym} 1820 520 0 0 {name=lp123 sig_type=std_logic lab=G2N}
N 1900 520 1990 520 {lab=VSS}
C {lab_pin.sym} 1990 520 0 1 {name=lp124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 520 0 0 {name=MCN8
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1900 830 1900 800 {lab=XN8}
C {lab_pin.sym} 1900 800 1 0 {name=lp125 sig_type=std_logic lab=XN8}
N 1900 890 1900 920 {lab=VSS}
C {lab_pin.sym} 1900 920 3 0 {name=lp126 sig_type=std_logic lab=VSS}
N 1860 860 1820 860 {lab=INN}
C {lab_pin.sym} 1820 860 0 0 {name=lp127 sig_type=std_logic lab=INN}
N 1900 860 1990 860 {lab=VSS}
C {lab_pin.sym} 1990 860 0 1 {name=lp128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1880 860 0 0 {name=MIN8
l=0.45u
w=80u
ng=8
m=1
model=sg13_hv_nmos
spiceprefix=X
}
