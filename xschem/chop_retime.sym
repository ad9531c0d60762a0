v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 10 -80 10 {}
L 4 80 -10 100 -10 {}
L 4 80 10 100 10 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VDD dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=VSS dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=P2A dir=in}
B 5 -102.5 7.5 -97.5 12.5 {name=CHB dir=in}
B 5 97.5 -12.5 102.5 -7.5 {name=CHI dir=out}
B 5 97.5 7.5 102.5 12.5 {name=CHIB dir=out}
T {VDD} -75 -47 0 0 0.2 0.2 {}
T {VSS} -75 33 0 0 0.2 0.2 {}
T {P2A} -75 -17 0 0 0.2 0.2 {}
T {CHB} -75 3 0 0 0.2 0.2 {}
T {CHI} 75 -17 0 1 0.2 0.2 {}
T {CHIB} 75 3 0 1 0.2 0.2 {}
T {@symname} -60 -55 0 0 0.2 0.2 {}
T {@name} -60 40 0 0 0.2 0.2 {}
