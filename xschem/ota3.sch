v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Stage-2 OTA: ota2 with every width halved, same lengths and finger counts} -560 -720 0 0 0.35 0.35 {}
C {devices/iopin.sym} -520 -560 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -520 -530 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -520 -490 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -520 -460 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -520 -420 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -520 -390 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -520 -350 0 0 {name=p7 lab=VCMC}
C {devices/ipin.sym} -520 -320 0 0 {name=p8 lab=VBP}
C {devices/ipin.sym} -520 -290 0 0 {name=p9 lab=VBPC}
C {devices/ipin.sym} -520 -260 0 0 {name=p10 lab=VBNC}

C {sky130_fd_pr/pfet_01v8.sym} 200 -560 0 0 {name=MT L=0.5 W=10 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -590 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 180 -560 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 220 -560 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 220 -530 0 1 {name=l4 lab=tail}
T {tail 25 uA (50 uA fast), half of ota2 on VBP: its 2 um fingers give 28 (51) uA at tt} 260 -570 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -400 0 0 {name=M1 L=0.35 W=10 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l8 lab=da}
T {half of ota2: gm halves with the current; low Vt, bulk on VDD as in ota2} -140 -460 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 -400 0 0 {name=M2 L=0.35 W=10 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 -430 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 360 -400 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 360 -370 0 1 {name=l12 lab=db}
T {as M1; bulk on VDD} 400 -410 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -200 0 0 {name=M3 L=0.5 W=5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l13 lab=da}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l14 lab=da}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l16 lab=VSS}
T {diode load, low Vt, half of ota2: same current density, so the same Vgs and the pole near 1 GHz} -140 -260 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 -200 0 0 {name=M4 L=0.5 W=5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 -230 0 1 {name=l17 lab=db}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l18 lab=db}
C {devices/lab_pin.sym} 360 -200 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 360 -170 0 1 {name=l20 lab=VSS}
T {as M3} 400 -210 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 0 0 0 {name=M5 L=0.5 W=5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l21 lab=pa}
C {devices/lab_pin.sym} 80 0 0 0 {name=l22 lab=da}
C {devices/lab_pin.sym} 120 0 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 120 30 0 1 {name=l24 lab=VSS}
T {1:1 copy of M3 into the pMOS diode} -140 -60 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 0 0 0 {name=M6 L=0.5 W=5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 1 {name=l25 lab=pb}
C {devices/lab_pin.sym} 320 0 0 0 {name=l26 lab=db}
C {devices/lab_pin.sym} 360 0 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 360 30 0 1 {name=l28 lab=VSS}
T {1:1 copy of M4} 400 -10 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=M7 L=0.3 W=12.5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 170 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 80 200 0 0 {name=l30 lab=pa}
C {devices/lab_pin.sym} 120 200 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 120 230 0 1 {name=l32 lab=pa}
T {pMOS diode, half of ota2: L 0.3 keeps its pole near 800 MHz} -140 140 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 340 200 0 0 {name=M8 L=0.3 W=12.5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 170 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 320 200 0 0 {name=l34 lab=pb}
C {devices/lab_pin.sym} 360 200 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 360 230 0 1 {name=l36 lab=pb}
T {as M7} 400 190 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=M13 L=0.3 W=20 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l38 lab=pb}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l40 lab=pcp}
T {pull-up of OUTP: 8 fingers on 5, n = 1.6, half width} 760 -410 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=M15 L=0.3 W=20 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l41 lab=pcp}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l42 lab=VBPC}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l44 lab=OUTP}
T {cascode, half of ota2: Vdsat as ota2 at half the current} 760 -210 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M11 L=0.5 W=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l45 lab=OUTP}
C {devices/lab_pin.sym} 680 0 0 0 {name=l46 lab=VBNC}
C {devices/lab_pin.sym} 720 0 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 720 30 0 1 {name=l48 lab=ncp}
T {cascode: carries mirror and slice, half of ota2} 760 -10 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 200 0 0 {name=M9 L=0.5 W=6 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 660 170 0 1 {name=l49 lab=ncp}
C {devices/lab_pin.sym} 620 200 0 0 {name=l50 lab=da}
C {devices/lab_pin.sym} 660 200 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 660 230 0 1 {name=l52 lab=VSS}
T {pull-down of OUTP: 6 fingers on 5, three quarters of n} 520 250 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 200 0 0 {name=M9S L=0.5 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 1 {name=l53 lab=ncp}
C {devices/lab_pin.sym} 820 200 0 0 {name=l54 lab=VCMC}
C {devices/lab_pin.sym} 860 200 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 860 230 0 1 {name=l56 lab=VSS}
T {CMFB slice: the last quarter of n, only the pull-down moves} 760 270 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=M14 L=0.3 W=20 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l58 lab=pa}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l60 lab=pcn}
T {pull-up of OUTN, as M13} 1260 -410 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M16 L=0.3 W=20 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l61 lab=pcn}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l62 lab=VBPC}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l64 lab=OUTN}
T {as M15} 1260 -210 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M12 L=0.5 W=8 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l65 lab=OUTN}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l66 lab=VBNC}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l68 lab=ncn}
T {as M11} 1260 -10 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 200 0 0 {name=M10 L=0.5 W=6 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1160 170 0 1 {name=l69 lab=ncn}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l70 lab=db}
C {devices/lab_pin.sym} 1160 200 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1160 230 0 1 {name=l72 lab=VSS}
T {pull-down of OUTN, as M9} 1060 250 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 200 0 0 {name=M10S L=0.5 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1360 170 0 1 {name=l73 lab=ncn}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l74 lab=VCMC}
C {devices/lab_pin.sym} 1360 200 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1360 230 0 1 {name=l76 lab=VSS}
T {CMFB slice, as M9S} 1400 190 0 0 0.2 0.2 {}
