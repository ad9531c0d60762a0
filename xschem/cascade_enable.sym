v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -170 120 -170 {}
L 4 -120 190 120 190 {}
L 4 -120 -170 -120 190 {}
L 4 120 -170 120 190 {}
L 4 -140 -150 -120 -150 {}
L 4 -140 -130 -120 -130 {}
L 4 -140 -110 -120 -110 {}
L 4 -140 -90 -120 -90 {}
L 4 -140 -70 -120 -70 {}
L 4 -140 -50 -120 -50 {}
L 4 -140 -30 -120 -30 {}
L 4 -140 -10 -120 -10 {}
L 4 -140 10 -120 10 {}
L 4 -140 30 -120 30 {}
L 4 -140 50 -120 50 {}
L 4 -140 70 -120 70 {}
L 4 -140 90 -120 90 {}
L 4 -140 110 -120 110 {}
L 4 -140 130 -120 130 {}
L 4 -140 150 -120 150 {}
L 4 120 -150 140 -150 {}
L 4 120 -130 140 -130 {}
L 4 120 -110 140 -110 {}
L 4 120 -90 140 -90 {}
L 4 120 -70 140 -70 {}
L 4 120 -50 140 -50 {}
L 4 120 -30 140 -30 {}
L 4 120 -10 140 -10 {}
L 4 120 10 140 10 {}
L 4 120 30 140 30 {}
L 4 120 50 140 50 {}
L 4 120 70 140 70 {}
L 4 120 90 140 90 {}
L 4 120 110 140 110 {}
L 4 120 130 140 130 {}
L 4 -140 170 -120 170 {}
L 4 120 150 140 150 {}
L 4 120 170 140 170 {}
B 5 -142.5 -152.5 -137.5 -147.5 {name=VDD dir=inout}
B 5 -142.5 -132.5 -137.5 -127.5 {name=VSS dir=inout}
B 5 -142.5 -112.5 -137.5 -107.5 {name=CASCADE dir=in}
B 5 -142.5 -92.5 -137.5 -87.5 {name=P1 dir=in}
B 5 -142.5 -72.5 -137.5 -67.5 {name=P1B dir=in}
B 5 -142.5 -52.5 -137.5 -47.5 {name=P2 dir=in}
B 5 -142.5 -32.5 -137.5 -27.5 {name=P2B dir=in}
B 5 -142.5 -12.5 -137.5 -7.5 {name=P1A dir=in}
B 5 -142.5 7.5 -137.5 12.5 {name=P1AB dir=in}
B 5 -142.5 27.5 -137.5 32.5 {name=P2A dir=in}
B 5 -142.5 47.5 -137.5 52.5 {name=P2AB dir=in}
B 5 -142.5 67.5 -137.5 72.5 {name=VBP dir=inout}
B 5 -142.5 87.5 -137.5 92.5 {name=VBPC dir=inout}
B 5 -142.5 107.5 -137.5 112.5 {name=VBNC dir=inout}
B 5 -142.5 127.5 -137.5 132.5 {name=VBCM dir=inout}
B 5 -142.5 147.5 -137.5 152.5 {name=DIN dir=in}
B 5 137.5 -152.5 142.5 -147.5 {name=Q1 dir=out}
B 5 137.5 -132.5 142.5 -127.5 {name=Q1B dir=out}
B 5 137.5 -112.5 142.5 -107.5 {name=Q2 dir=out}
B 5 137.5 -92.5 142.5 -87.5 {name=Q2B dir=out}
B 5 137.5 -72.5 142.5 -67.5 {name=Q1A dir=out}
B 5 137.5 -52.5 142.5 -47.5 {name=Q1AB dir=out}
B 5 137.5 -32.5 142.5 -27.5 {name=Q2A dir=out}
B 5 137.5 -12.5 142.5 -7.5 {name=Q2AB dir=out}
B 5 137.5 7.5 142.5 12.5 {name=VBP3 dir=inout}
B 5 137.5 27.5 142.5 32.5 {name=VBPC3 dir=inout}
B 5 137.5 47.5 142.5 52.5 {name=VBNC3 dir=inout}
B 5 137.5 67.5 142.5 72.5 {name=VBCM3 dir=inout}
B 5 137.5 87.5 142.5 92.5 {name=EN dir=out}
B 5 137.5 107.5 142.5 112.5 {name=ENB dir=out}
B 5 137.5 127.5 142.5 132.5 {name=DOUT2 dir=out}
B 5 -142.5 167.5 -137.5 172.5 {name=D1 dir=in}
B 5 137.5 147.5 142.5 152.5 {name=D1G dir=out}
B 5 137.5 167.5 142.5 172.5 {name=D1GB dir=out}
T {VDD} -115 -157 0 0 0.2 0.2 {}
T {VSS} -115 -137 0 0 0.2 0.2 {}
T {CASCADE} -115 -117 0 0 0.2 0.2 {}
T {P1} -115 -97 0 0 0.2 0.2 {}
T {P1B} -115 -77 0 0 0.2 0.2 {}
T {P2} -115 -57 0 0 0.2 0.2 {}
T {P2B} -115 -37 0 0 0.2 0.2 {}
T {P1A} -115 -17 0 0 0.2 0.2 {}
T {P1AB} -115 3 0 0 0.2 0.2 {}
T {P2A} -115 23 0 0 0.2 0.2 {}
T {P2AB} -115 43 0 0 0.2 0.2 {}
T {VBP} -115 63 0 0 0.2 0.2 {}
T {VBPC} -115 83 0 0 0.2 0.2 {}
T {VBNC} -115 103 0 0 0.2 0.2 {}
T {VBCM} -115 123 0 0 0.2 0.2 {}
T {DIN} -115 143 0 0 0.2 0.2 {}
T {Q1} 115 -157 0 1 0.2 0.2 {}
T {Q1B} 115 -137 0 1 0.2 0.2 {}
T {Q2} 115 -117 0 1 0.2 0.2 {}
T {Q2B} 115 -97 0 1 0.2 0.2 {}
T {Q1A} 115 -77 0 1 0.2 0.2 {}
T {Q1AB} 115 -57 0 1 0.2 0.2 {}
T {Q2A} 115 -37 0 1 0.2 0.2 {}
T {Q2AB} 115 -17 0 1 0.2 0.2 {}
T {VBP3} 115 3 0 1 0.2 0.2 {}
T {VBPC3} 115 23 0 1 0.2 0.2 {}
T {VBNC3} 115 43 0 1 0.2 0.2 {}
T {VBCM3} 115 63 0 1 0.2 0.2 {}
T {EN} 115 83 0 1 0.2 0.2 {}
T {ENB} 115 103 0 1 0.2 0.2 {}
T {DOUT2} 115 123 0 1 0.2 0.2 {}
T {D1} -115 163 0 0 0.2 0.2 {}
T {D1G} 115 143 0 1 0.2 0.2 {}
T {D1GB} 115 163 0 1 0.2 0.2 {}
T {@symname} -60 -210 0 0 0.3 0.3 {}
T {@name} -60 200 0 0 0.3 0.3 {}
