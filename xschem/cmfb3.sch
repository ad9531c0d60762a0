v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Stage-2 CMFB: cmfb with its capacitors and switch widths halved} -560 -760 0 0 0.3 0.3 {}
T {VCMC drives only the split-off pull-down slices of ota3} -560 -720 0 0 0.22 0.22 {}
C {devices/iopin.sym} -520 -640 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -520 -610 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -520 -570 0 0 {name=p3 lab=P1}
C {devices/ipin.sym} -520 -540 0 0 {name=p4 lab=P1B}
C {devices/ipin.sym} -520 -510 0 0 {name=p5 lab=P2}
C {devices/ipin.sym} -520 -480 0 0 {name=p6 lab=P2B}
C {devices/iopin.sym} -520 -440 0 0 {name=p7 lab=OUTP}
C {devices/iopin.sym} -520 -410 0 0 {name=p8 lab=OUTN}
C {devices/ipin.sym} -520 -370 0 0 {name=p9 lab=VCM}
C {devices/ipin.sym} -520 -340 0 0 {name=p10 lab=VBCM}
C {devices/opin.sym} -520 -300 0 0 {name=p11 lab=VCMC}

C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -600 0 0 {name=CSP model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -630 0 1 {name=l1 lab=OUTP}
C {devices/lab_pin.sym} 0 -570 0 1 {name=l2 lab=VCMC}
T {sense 0.2 pF: half of cmfb's, with the kit's 0.15 um edge term} 40 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -600 0 0 {name=CSN model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -630 0 1 {name=l3 lab=OUTN}
C {devices/lab_pin.sym} 300 -570 0 1 {name=l4 lab=VCMC}
T {as CSP} 340 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -600 0 0 {name=CRP model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -630 0 1 {name=l5 lab=rpa}
C {devices/lab_pin.sym} 600 -570 0 1 {name=l6 lab=rpb}
T {refresh 51 fF: a quarter of the sense cap, 20 % per cycle} 640 -610 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -600 0 0 {name=CRN model=cap_mim_m3_1 W=4.9 L=4.9 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -630 0 1 {name=l7 lab=rna}
C {devices/lab_pin.sym} 900 -570 0 1 {name=l8 lab=rnb}
T {as CRP} 940 -610 0 0 0.2 0.2 {}

T {Low-Vt switches, 0.5 / 1 um: every level here sits near mid-rail, where standard-Vt gates are off at ss_cold.
Half of cmfb's for caps half the size: about 20 kohm, so 51 fF still settles in a few ns.} -560 -240 0 0 0.22 0.22 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -400 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l9 lab=rpa}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l10 lab=P1}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l12 lab=VCM}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -400 0 0 {name=MP1 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -430 0 1 {name=l13 lab=rpa}
C {devices/lab_pin.sym} 140 -400 0 0 {name=l14 lab=P1B}
C {devices/lab_pin.sym} 180 -400 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 180 -370 0 1 {name=l16 lab=VCM}
T {P1: refresh plate to VCM} 220 -410 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -280 0 0 {name=MN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -310 0 1 {name=l17 lab=rpb}
C {devices/lab_pin.sym} -20 -280 0 0 {name=l18 lab=P1}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l20 lab=VBCM}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -280 0 0 {name=MP2 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -310 0 1 {name=l21 lab=rpb}
C {devices/lab_pin.sym} 140 -280 0 0 {name=l22 lab=P1B}
C {devices/lab_pin.sym} 180 -280 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 180 -250 0 1 {name=l24 lab=VBCM}
T {P1: refresh plate to VBCM} 220 -290 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -160 0 0 {name=MN3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 1 {name=l25 lab=rpa}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l26 lab=P2}
C {devices/lab_pin.sym} 20 -160 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l28 lab=OUTP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -160 0 0 {name=MP3 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -190 0 1 {name=l29 lab=rpa}
C {devices/lab_pin.sym} 140 -160 0 0 {name=l30 lab=P2B}
C {devices/lab_pin.sym} 180 -160 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 180 -130 0 1 {name=l32 lab=OUTP}
T {P2: refresh plate to OUTP} 220 -170 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -40 0 0 {name=MN4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l33 lab=rpb}
C {devices/lab_pin.sym} -20 -40 0 0 {name=l34 lab=P2}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 20 -10 0 1 {name=l36 lab=VCMC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -40 0 0 {name=MP4 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -70 0 1 {name=l37 lab=rpb}
C {devices/lab_pin.sym} 140 -40 0 0 {name=l38 lab=P2B}
C {devices/lab_pin.sym} 180 -40 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 180 -10 0 1 {name=l40 lab=VCMC}
T {P2: refresh plate to VCMC} 220 -50 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -400 0 0 {name=MN5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l41 lab=rna}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l42 lab=P1}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l44 lab=VCM}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -400 0 0 {name=MP5 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -430 0 1 {name=l45 lab=rna}
C {devices/lab_pin.sym} 740 -400 0 0 {name=l46 lab=P1B}
C {devices/lab_pin.sym} 780 -400 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 780 -370 0 1 {name=l48 lab=VCM}
T {as MN1, MP1} 820 -410 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -280 0 0 {name=MN6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -310 0 1 {name=l49 lab=rnb}
C {devices/lab_pin.sym} 580 -280 0 0 {name=l50 lab=P1}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l52 lab=VBCM}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -280 0 0 {name=MP6 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -310 0 1 {name=l53 lab=rnb}
C {devices/lab_pin.sym} 740 -280 0 0 {name=l54 lab=P1B}
C {devices/lab_pin.sym} 780 -280 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 780 -250 0 1 {name=l56 lab=VBCM}
T {as MN2, MP2} 820 -290 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -160 0 0 {name=MN7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -190 0 1 {name=l57 lab=rna}
C {devices/lab_pin.sym} 580 -160 0 0 {name=l58 lab=P2}
C {devices/lab_pin.sym} 620 -160 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l60 lab=OUTN}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -160 0 0 {name=MP7 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -190 0 1 {name=l61 lab=rna}
C {devices/lab_pin.sym} 740 -160 0 0 {name=l62 lab=P2B}
C {devices/lab_pin.sym} 780 -160 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 780 -130 0 1 {name=l64 lab=OUTN}
T {as MN3, MP3} 820 -170 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -40 0 0 {name=MN8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l65 lab=rnb}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l66 lab=P2}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l68 lab=VCMC}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -40 0 0 {name=MP8 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -70 0 1 {name=l69 lab=rnb}
C {devices/lab_pin.sym} 740 -40 0 0 {name=l70 lab=P2B}
C {devices/lab_pin.sym} 780 -40 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 780 -10 0 1 {name=l72 lab=VCMC}
T {as MN4, MP4} 820 -50 0 0 0.2 0.2 {}
