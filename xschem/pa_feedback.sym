v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -30 80 -30 {}
L 4 80 -30 80 30 {}
L 4 -80 30 80 30 {}
L 4 -80 -30 -80 30 {}
L 4 -100 -10 -80 -10 {}
T {INP} -75 -16 0 0 0.2 0.2 {}
L 4 -100 10 -80 10 {}
T {INN} -75 4 0 0 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {OUTP} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
T {OUTN} 75 4 0 1 0.2 0.2 {}
L 4 0 30 0 50 {}
T {VSS} -10 15 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=INP dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=INN dir=inout}
B 5 97.5 -12.5 102.5 -7.5 {name=OUTP dir=inout}
B 5 97.5 7.5 102.5 12.5 {name=OUTN dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {@symname} 10 33 0 0 0.25 0.25 {}
T {@name} 10 -48 0 0 0.25 0.25 {}
