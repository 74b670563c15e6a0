v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -40 80 -40 {}
L 4 80 -40 80 40 {}
L 4 -80 40 80 40 {}
L 4 -80 -40 -80 40 {}
L 4 -100 -20 -80 -20 {}
T {INP} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {INN} -75 -6 0 0 0.2 0.2 {}
L 4 80 -20 100 -20 {}
T {OUTP} 75 -26 0 1 0.2 0.2 {}
L 4 80 0 100 0 {}
T {OUTN} 75 -6 0 1 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {VG2} -75 14 0 0 0.2 0.2 {}
L 4 0 40 0 60 {}
T {VSS} -10 25 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INP dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=INN dir=in}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTP dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=OUTN dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=VG2 dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {@symname} 10 43 0 0 0.25 0.25 {}
T {@name} 10 -58 0 0 0.25 0.25 {}
