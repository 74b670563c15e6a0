v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 -100 -40 -80 -40 {}
T {INP} -75 -46 0 0 0.2 0.2 {}
L 4 -100 -20 -80 -20 {}
T {INN} -75 -26 0 0 0.2 0.2 {}
L 4 -100 0 -80 0 {}
T {V1} -75 -6 0 0 0.2 0.2 {}
L 4 -100 20 -80 20 {}
T {V2} -75 14 0 0 0.2 0.2 {}
L 4 -100 40 -80 40 {}
T {VB0} -75 34 0 0 0.2 0.2 {}
L 4 80 -40 100 -40 {}
T {SELA} 75 -46 0 1 0.2 0.2 {}
L 4 0 60 0 80 {}
T {VSS} -10 45 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INP dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INN dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=V1 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=V2 dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=VB0 dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=SELA dir=out}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {@symname} 10 63 0 0 0.25 0.25 {}
T {@name} 10 -78 0 0 0.25 0.25 {}
