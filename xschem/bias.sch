v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OTA bias from IBIAS; SPEED adds a second, equal reference leg, so every OTA current doubles} -560 -760 0 0 0.3 0.3 {}
C {devices/iopin.sym} -520 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -520 -570 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -520 -530 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -520 -500 0 0 {name=p4 lab=SPEED}
C {devices/opin.sym} -520 -460 0 0 {name=p5 lab=VBP}
C {devices/opin.sym} -520 -430 0 0 {name=p6 lab=VBPC}
C {devices/opin.sym} -520 -400 0 0 {name=p7 lab=VBNC}
C {devices/opin.sym} -520 -370 0 0 {name=p8 lab=VBCM}

C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MP0 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 lab=IBIAS}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l4 lab=IBIAS}
T {input diode: the bench sinks 10 uA; long L for matching} 60 -610 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 -440 0 0 {name=MPA L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l5 lab=VDD}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l6 lab=IBIAS}
C {devices/lab_pin.sym} 20 -440 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l8 lab=nref}
T {reference leg A: 10 uA, 1:1 with MP0} 60 -450 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPB L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l10 lab=IBIAS}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l12 lab=legb}
T {reference leg B: equal to leg A} 60 -310 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MSW L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l13 lab=legb}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l14 lab=speedb}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l16 lab=nref}
T {leg B switch, on in fast mode; drop under 20 mV} 60 -170 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -300 -160 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -190 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -320 -160 0 0 {name=l18 lab=SPEED}
C {devices/lab_pin.sym} -280 -160 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} -280 -130 0 1 {name=l20 lab=speedb}
C {sky130_fd_pr/nfet_01v8.sym} -300 -40 0 0 {name=MIN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -70 0 1 {name=l21 lab=speedb}
C {devices/lab_pin.sym} -320 -40 0 0 {name=l22 lab=SPEED}
C {devices/lab_pin.sym} -280 -40 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} -280 -10 0 1 {name=l24 lab=VSS}
T {SPEED inverter, minimum size: static pin} -500 0 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l25 lab=nref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l26 lab=nref}
C {devices/lab_pin.sym} 20 0 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l28 lab=VSS}
T {reference diode, 10 or 20 uA} 60 -10 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l29 lab=VBP}
C {devices/lab_pin.sym} 380 0 0 0 {name=l30 lab=nref}
C {devices/lab_pin.sym} 420 0 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 420 30 0 1 {name=l32 lab=VSS}
T {tail leg 1:1, 10 or 20 uA} 460 -10 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MPT L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l34 lab=VBP}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l36 lab=VBP}
T {tail diode: one finger of the OTA tail (ota1 10, ota2 5 fingers)} 460 -210 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l37 lab=VBPC}
C {devices/lab_pin.sym} 780 0 0 0 {name=l38 lab=nref}
C {devices/lab_pin.sym} 820 0 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 820 30 0 1 {name=l40 lab=VSS}
T {pMOS cascode leg, 5 or 10 uA} 860 -10 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MP4 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l42 lab=VBPC}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l44 lab=VBPC}
T {narrow diode: output pMOS mirror keeps about 0.2 V of Vsd} 860 -210 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN5 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l45 lab=pbn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l46 lab=nref}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l48 lab=VSS}
T {turn-around leg, 5 or 10 uA} 1260 -10 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MP5 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l50 lab=pbn}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l52 lab=pbn}
T {turn-around diode} 1260 -210 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MP6 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l54 lab=pbn}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l56 lab=VBNC}
T {nMOS cascode leg, 5 or 10 uA} 1260 -410 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 -560 0 0 {name=MN3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -590 0 1 {name=l57 lab=VBNC}
C {devices/lab_pin.sym} 1180 -560 0 0 {name=l58 lab=VBNC}
C {devices/lab_pin.sym} 1220 -560 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l60 lab=VSS}
T {narrow long diode: mirror under the cascode keeps 0.1 V over Vdsat} 1260 -570 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=MP7 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l62 lab=pbn}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l64 lab=VBCM}
T {replica leg, 5 or 10 uA} 1660 -410 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -200 0 0 {name=MN2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l65 lab=VBCM}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l66 lab=VBCM}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l68 lab=VSS}
T {replica of one diode-load finger at its current, low Vt as the OTA mirrors: CMFB level} 1660 -210 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -460 0 0 {name=C1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -490 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 400 -430 0 1 {name=l70 lab=VBP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -460 0 0 {name=C2 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -490 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 800 -430 0 1 {name=l72 lab=VBPC}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -600 0 0 {name=C3 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -630 0 1 {name=l73 lab=VBNC}
C {devices/lab_pin.sym} 1600 -570 0 1 {name=l74 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -200 0 0 {name=C4 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 -230 0 1 {name=l75 lab=VBCM}
C {devices/lab_pin.sym} 1900 -170 0 1 {name=l76 lab=VSS}
T {0.5 pF MIM on each bias line: holds it against switching kicks through gate overlap} 300 -560 0 0 0.2 0.2 {}
