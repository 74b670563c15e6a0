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
L 4 80 -50 80 70 {}
L 4 -80 70 80 70 {}
L 4 -80 -50 -80 70 {}
L 4 0 -70 0 -50 {}
T {VDD} -10 -47 0 0 0.2 0.2 {}
L 4 0 70 0 90 {}
T {VSS} -10 55 0 0 0.2 0.2 {}
L 4 80 -30 100 -30 {}
T {VPOL} 75 -36 0 1 0.2 0.2 {}
L 4 80 -10 100 -10 {}
T {V1} 75 -16 0 1 0.2 0.2 {}
L 4 80 10 100 10 {}
T {V2} 75 4 0 1 0.2 0.2 {}
L 4 80 30 100 30 {}
T {VB0} 75 24 0 1 0.2 0.2 {}
L 4 80 50 100 50 {}
T {VG2} 75 44 0 1 0.2 0.2 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=VPOL dir=out}
B 5 97.5 -12.5 102.5 -7.5 {name=V1 dir=out}
B 5 97.5 7.5 102.5 12.5 {name=V2 dir=out}
B 5 97.5 27.5 102.5 32.5 {name=VB0 dir=out}
B 5 97.5 47.5 102.5 52.5 {name=VG2 dir=out}
T {@symname} 10 73 0 0 0.25 0.25 {}
T {@name} 10 -68 0 0 0.25 0.25 {}
