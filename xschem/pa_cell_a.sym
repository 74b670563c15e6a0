v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 -100 -30 -80 -30 {}
T {INP} -75 -36 0 0 0.2 0.2 {}
L 4 -100 -10 -80 -10 {}
T {INN} -75 -16 0 0 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {OUTP} 75 -36 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {OUTN} 75 -16 0 1 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {SELA} -75 4 0 0 0.2 0.2 {}
L 4 -100 30 -80 30 {}
T {VG2} -75 24 0 0 0.2 0.2 {}
L 4 0 50 0 70 {}
T {VSS} -10 35 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=INP dir=in}
B 5 -102.5 -12.5 -97.5 -7.5 {name=INN dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=OUTP dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=OUTN dir=out}
B 5 -102.5 7.5 -97.5 12.5 {name=SELA dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=VG2 dir=in}
B 5 -2.5 67.5 2.5 72.5 {name=VSS dir=inout}
T {@symname} 10 53 0 0 0.25 0.25 {}
T {@name} 10 -68 0 0 0.25 0.25 {}
