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
T {@symname} -30 -10 0 0 0.25 0.25 {}
T {@name} 60 -140 0 0 0.2 0.2 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
B 5 -102.5 -102.5 -97.5 -97.5 {name=P1 dir=in}
B 5 -102.5 -82.5 -97.5 -77.5 {name=P1B dir=in}
B 5 -102.5 -62.5 -97.5 -57.5 {name=P2 dir=in}
B 5 -102.5 -42.5 -97.5 -37.5 {name=P2B dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=OUTP dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=OUTN dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=VCM dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=VBCM dir=in}
B 5 97.5 57.5 102.5 62.5 {name=VCMC dir=out}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -100 -100 -80 -100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -80 100 -80 {}
L 4 80 -40 100 -40 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 80 60 100 60 {}
T {P1} -75 -107 0 0 0.15 0.15 {}
T {P1B} -75 -87 0 0 0.15 0.15 {}
T {P2} -75 -67 0 0 0.15 0.15 {}
T {P2B} -75 -47 0 0 0.15 0.15 {}
T {OUTP} 75 -87 0 1 0.15 0.15 {}
T {OUTN} 75 -47 0 1 0.15 0.15 {}
T {VCM} -75 33 0 0 0.15 0.15 {}
T {VBCM} -75 53 0 0 0.15 0.15 {}
T {VCMC} 75 53 0 1 0.15 0.15 {}
