v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 60 -140 0 0 0.2 0.2 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -102.5 -82.5 -97.5 -77.5 {name=INP dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INN dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=OUTP dir=out}
B 5 97.5 -42.5 102.5 -37.5 {name=OUTN dir=out}
B 5 -102.5 37.5 -97.5 42.5 {name=VCMC dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=VBP dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=VBPC dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=VBNC dir=in}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
T {VDD} 5 -115 0 0 0.15 0.15 {}
T {VSS} 5 100 0 0 0.15 0.15 {}
T {INP} -75 -87 0 0 0.15 0.15 {}
T {INN} -75 -47 0 0 0.15 0.15 {}
T {OUTP} 75 -87 0 1 0.15 0.15 {}
T {OUTN} 75 -47 0 1 0.15 0.15 {}
T {VCMC} -75 33 0 0 0.15 0.15 {}
T {VBP} -75 53 0 0 0.15 0.15 {}
T {VBPC} -75 73 0 0 0.15 0.15 {}
T {VBNC} -75 93 0 0 0.15 0.15 {}
