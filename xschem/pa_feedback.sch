v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {5.2 kohm shunt feedback. The 5.4 pF capacitor
keeps it resistive down to 100 MHz, where
the differential K is lowest.} -60 -190 0 0 0.3 0.3 {}
N 0 -30 0 -60 {lab=OUTP}
C {lab_pin.sym} 0 -60 1 0 {name=l1 sig_type=std_logic lab=OUTP}
N 0 30 0 60 {lab=FP}
C {lab_pin.sym} 0 60 3 0 {name=l2 sig_type=std_logic lab=FP}
N 200 -30 200 -60 {lab=FP}
C {lab_pin.sym} 200 -60 1 0 {name=l3 sig_type=std_logic lab=FP}
N 200 30 200 60 {lab=INP}
C {lab_pin.sym} 200 60 3 0 {name=l4 sig_type=std_logic lab=INP}
N 400 -30 400 -60 {lab=OUTN}
C {lab_pin.sym} 400 -60 1 0 {name=l5 sig_type=std_logic lab=OUTN}
N 400 30 400 60 {lab=FN}
C {lab_pin.sym} 400 60 3 0 {name=l6 sig_type=std_logic lab=FN}
N 600 -30 600 -60 {lab=FN}
C {lab_pin.sym} 600 -60 1 0 {name=l7 sig_type=std_logic lab=FN}
N 600 30 600 60 {lab=INN}
C {lab_pin.sym} 600 60 3 0 {name=l8 sig_type=std_logic lab=INN}
C {iopin.sym} -300 0 0 0 {name=p1 lab=INP}
C {iopin.sym} -300 40 0 0 {name=p2 lab=INN}
C {iopin.sym} -300 80 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -300 120 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -300 160 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1
w=2u
l=40u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2
w=2u
l=40u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C2
model=cap_cmim
w=60u
l=60u
m=1
spiceprefix=X
}
T {1.6 kohm across the drains. It loads the differential
mode enough to hold K at least 1.05 from 100 MHz up,
also with fast devices and worst-case passives at -40 C.} -60 150 0 0 0.3 0.3 {}
N 0 310 0 280 {lab=OUTP}
C {lab_pin.sym} 0 280 1 0 {name=l9 sig_type=std_logic lab=OUTP}
N 0 370 0 400 {lab=OUTN}
C {lab_pin.sym} 0 400 3 0 {name=l10 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/rppd.sym} 0 340 0 0 {name=RD
w=2u
l=12u
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
