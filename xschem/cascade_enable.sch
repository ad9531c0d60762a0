v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cascade_enable: CASCADE gates stage 2's phases, bias lines and DOUT2} -700 -800 0 0 0.4 0.4 {}
C {devices/iopin.sym} -700 -700 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -700 -670 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -700 -640 0 0 {name=p3 lab=CASCADE}
C {devices/ipin.sym} -700 -610 0 0 {name=p4 lab=P1}
C {devices/ipin.sym} -700 -580 0 0 {name=p5 lab=P1B}
C {devices/ipin.sym} -700 -550 0 0 {name=p6 lab=P2}
C {devices/ipin.sym} -700 -520 0 0 {name=p7 lab=P2B}
C {devices/ipin.sym} -700 -490 0 0 {name=p8 lab=P1A}
C {devices/ipin.sym} -700 -460 0 0 {name=p9 lab=P1AB}
C {devices/ipin.sym} -700 -430 0 0 {name=p10 lab=P2A}
C {devices/ipin.sym} -700 -400 0 0 {name=p11 lab=P2AB}
C {devices/iopin.sym} -700 -370 0 0 {name=p12 lab=VBP}
C {devices/iopin.sym} -700 -340 0 0 {name=p13 lab=VBPC}
C {devices/iopin.sym} -700 -310 0 0 {name=p14 lab=VBNC}
C {devices/iopin.sym} -700 -280 0 0 {name=p15 lab=VBCM}
C {devices/ipin.sym} -700 -250 0 0 {name=p16 lab=DIN}
C {devices/opin.sym} -700 -220 0 0 {name=p17 lab=Q1}
C {devices/opin.sym} -700 -190 0 0 {name=p18 lab=Q1B}
C {devices/opin.sym} -700 -160 0 0 {name=p19 lab=Q2}
C {devices/opin.sym} -700 -130 0 0 {name=p20 lab=Q2B}
C {devices/opin.sym} -700 -100 0 0 {name=p21 lab=Q1A}
C {devices/opin.sym} -700 -70 0 0 {name=p22 lab=Q1AB}
C {devices/opin.sym} -700 -40 0 0 {name=p23 lab=Q2A}
C {devices/opin.sym} -700 -10 0 0 {name=p24 lab=Q2AB}
C {devices/iopin.sym} -700 20 0 0 {name=p25 lab=VBP3}
C {devices/iopin.sym} -700 50 0 0 {name=p26 lab=VBPC3}
C {devices/iopin.sym} -700 80 0 0 {name=p27 lab=VBNC3}
C {devices/iopin.sym} -700 110 0 0 {name=p28 lab=VBCM3}
C {devices/opin.sym} -700 140 0 0 {name=p29 lab=EN}
C {devices/opin.sym} -700 170 0 0 {name=p30 lab=ENB}
C {devices/opin.sym} -700 200 0 0 {name=p31 lab=DOUT2}
T {Enable: CASCADE -> ENB -> EN, both static} 0 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=MP_cb W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -600 0 0 {name=L_MP_cb_g lab=CASCADE}
C {devices/lab_pin.sym} 20 -630 0 1 {name=L_MP_cb_s lab=VDD}
C {devices/lab_pin.sym} 20 -600 0 1 {name=L_MP_cb_b lab=VDD}
C {devices/lab_pin.sym} 20 -570 0 1 {name=L_MP_cb_d lab=ENB}
T {W 0.84: p/n 2, ENB to 80 fF, static} -60 -690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MN_cb W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 -400 0 0 {name=L_MN_cb_g lab=CASCADE}
C {devices/lab_pin.sym} 20 -430 0 1 {name=L_MN_cb_d lab=ENB}
C {devices/lab_pin.sym} 20 -400 0 1 {name=L_MN_cb_b lab=VSS}
C {devices/lab_pin.sym} 20 -370 0 1 {name=L_MN_cb_s lab=VSS}
T {W 0.42: minimum} -60 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=MP_en W=1.68 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -600 0 0 {name=L_MP_en_g lab=ENB}
C {devices/lab_pin.sym} 420 -630 0 1 {name=L_MP_en_s lab=VDD}
C {devices/lab_pin.sym} 420 -600 0 1 {name=L_MP_en_b lab=VDD}
C {devices/lab_pin.sym} 420 -570 0 1 {name=L_MP_en_d lab=EN}
T {W 1.68: EN to 50 fF, static} 340 -690 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=MN_en W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -400 0 0 {name=L_MN_en_g lab=ENB}
C {devices/lab_pin.sym} 420 -430 0 1 {name=L_MN_en_d lab=EN}
C {devices/lab_pin.sym} 420 -400 0 1 {name=L_MN_en_b lab=VSS}
C {devices/lab_pin.sym} 420 -370 0 1 {name=L_MN_en_s lab=VSS}
T {W 0.84: p/n 2} 340 -350 0 0 0.15 0.15 {}
T {Q1 = P1 and EN: NAND, P1 next to the output; driver} 0 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP_a1 W=3.7 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=L_MP_a1_g lab=P1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=L_MP_a1_s lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=L_MP_a1_b lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=L_MP_a1_d lab=g_q1}
T {W 3.7: x3.2 Q2B's, rise as the NOR's} -60 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP_f1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=L_MP_f1_g lab=EN}
C {devices/lab_pin.sym} 420 -30 0 1 {name=L_MP_f1_s lab=VDD}
C {devices/lab_pin.sym} 420 0 0 1 {name=L_MP_f1_b lab=VDD}
C {devices/lab_pin.sym} 420 30 0 1 {name=L_MP_f1_d lab=g_q1}
T {W 0.42: static hold, minimum} 340 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN_a1 W=2.25 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=L_MN_a1_g lab=P1}
C {devices/lab_pin.sym} 20 170 0 1 {name=L_MN_a1_d lab=g_q1}
C {devices/lab_pin.sym} 20 200 0 1 {name=L_MN_a1_b lab=VSS}
C {devices/lab_pin.sym} 20 230 0 1 {name=L_MN_a1_s lab=m_q1}
T {W 2.25: stacked, fall as the NOR's} -60 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN_e1 W=2.25 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 200 0 0 {name=L_MN_e1_g lab=EN}
C {devices/lab_pin.sym} 420 170 0 1 {name=L_MN_e1_d lab=m_q1}
C {devices/lab_pin.sym} 420 200 0 1 {name=L_MN_e1_b lab=VSS}
C {devices/lab_pin.sym} 420 230 0 1 {name=L_MN_e1_s lab=VSS}
T {W 2.25: as MN_a1} 340 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP_q1 W=6.8 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=L_MP_q1_g lab=g_q1}
C {devices/lab_pin.sym} 820 -30 0 1 {name=L_MP_q1_s lab=VDD}
C {devices/lab_pin.sym} 820 0 0 1 {name=L_MP_q1_b lab=VDD}
C {devices/lab_pin.sym} 820 30 0 1 {name=L_MP_q1_d lab=Q1}
T {W 6.8: 81 fF, p/n 2.5 evens edges} 740 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MN_q1 W=2.7 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 200 0 0 {name=L_MN_q1_g lab=g_q1}
C {devices/lab_pin.sym} 820 170 0 1 {name=L_MN_q1_d lab=Q1}
C {devices/lab_pin.sym} 820 200 0 1 {name=L_MN_q1_b lab=VSS}
C {devices/lab_pin.sym} 820 230 0 1 {name=L_MN_q1_s lab=VSS}
T {W 2.7: 81 fF, edges under 0.2 ns tt} 740 250 0 0 0.15 0.15 {}
T {Q1B = P1B or ENB: NOR, P1B next to the output; driver} 0 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP_e1b W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 600 0 0 {name=L_MP_e1b_g lab=ENB}
C {devices/lab_pin.sym} 20 570 0 1 {name=L_MP_e1b_s lab=VDD}
C {devices/lab_pin.sym} 20 600 0 1 {name=L_MP_e1b_b lab=VDD}
C {devices/lab_pin.sym} 20 630 0 1 {name=L_MP_e1b_d lab=m_q1b}
T {W 2: as MP_a1b} -60 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MP_a1b W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 600 0 0 {name=L_MP_a1b_g lab=P1B}
C {devices/lab_pin.sym} 420 570 0 1 {name=L_MP_a1b_s lab=m_q1b}
C {devices/lab_pin.sym} 420 600 0 1 {name=L_MP_a1b_b lab=VDD}
C {devices/lab_pin.sym} 420 630 0 1 {name=L_MP_a1b_d lab=g_q1b}
T {W 2: stacked, rise as the NAND's} 340 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN_a1b W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 800 0 0 {name=L_MN_a1b_g lab=P1B}
C {devices/lab_pin.sym} 20 770 0 1 {name=L_MN_a1b_d lab=g_q1b}
C {devices/lab_pin.sym} 20 800 0 1 {name=L_MN_a1b_b lab=VSS}
C {devices/lab_pin.sym} 20 830 0 1 {name=L_MN_a1b_s lab=VSS}
T {W 0.5: fall as the NAND's} -60 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MN_f1b W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 800 0 0 {name=L_MN_f1b_g lab=ENB}
C {devices/lab_pin.sym} 420 770 0 1 {name=L_MN_f1b_d lab=g_q1b}
C {devices/lab_pin.sym} 420 800 0 1 {name=L_MN_f1b_b lab=VSS}
C {devices/lab_pin.sym} 420 830 0 1 {name=L_MN_f1b_s lab=VSS}
T {W 0.42: static hold, minimum} 340 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MP_q1b W=2.1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 600 0 0 {name=L_MP_q1b_g lab=g_q1b}
C {devices/lab_pin.sym} 820 570 0 1 {name=L_MP_q1b_s lab=VDD}
C {devices/lab_pin.sym} 820 600 0 1 {name=L_MP_q1b_b lab=VDD}
C {devices/lab_pin.sym} 820 630 0 1 {name=L_MP_q1b_d lab=Q1B}
T {W 2.1: 23 fF, p/n 2.5 evens edges} 740 510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MN_q1b W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 800 0 0 {name=L_MN_q1b_g lab=g_q1b}
C {devices/lab_pin.sym} 820 770 0 1 {name=L_MN_q1b_d lab=Q1B}
C {devices/lab_pin.sym} 820 800 0 1 {name=L_MN_q1b_b lab=VSS}
C {devices/lab_pin.sym} 820 830 0 1 {name=L_MN_q1b_s lab=VSS}
T {W 0.84: 23 fF, edges under 0.2 ns tt} 740 850 0 0 0.15 0.15 {}
T {Q2 = P2 or ENB: NOR, P2 next to the output; driver} 0 1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MP_e2 W=11.7 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1200 0 0 {name=L_MP_e2_g lab=ENB}
C {devices/lab_pin.sym} 20 1170 0 1 {name=L_MP_e2_s lab=VDD}
C {devices/lab_pin.sym} 20 1200 0 1 {name=L_MP_e2_b lab=VDD}
C {devices/lab_pin.sym} 20 1230 0 1 {name=L_MP_e2_d lab=m_q2}
T {W 11.7: as MP_a2} -60 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MP_a2 W=11.7 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1200 0 0 {name=L_MP_a2_g lab=P2}
C {devices/lab_pin.sym} 420 1170 0 1 {name=L_MP_a2_s lab=m_q2}
C {devices/lab_pin.sym} 420 1200 0 1 {name=L_MP_a2_b lab=VDD}
C {devices/lab_pin.sym} 420 1230 0 1 {name=L_MP_a2_d lab=g_q2}
T {W 11.7: x5.8 Q1B's, stacked, rise as the NAND's} 340 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MN_a2 W=2.9 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1400 0 0 {name=L_MN_a2_g lab=P2}
C {devices/lab_pin.sym} 20 1370 0 1 {name=L_MN_a2_d lab=g_q2}
C {devices/lab_pin.sym} 20 1400 0 1 {name=L_MN_a2_b lab=VSS}
C {devices/lab_pin.sym} 20 1430 0 1 {name=L_MN_a2_s lab=VSS}
T {W 2.9: x5.8 Q1B's, fall as the NAND's} -60 1450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=MN_f2 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1400 0 0 {name=L_MN_f2_g lab=ENB}
C {devices/lab_pin.sym} 420 1370 0 1 {name=L_MN_f2_d lab=g_q2}
C {devices/lab_pin.sym} 420 1400 0 1 {name=L_MN_f2_b lab=VSS}
C {devices/lab_pin.sym} 420 1430 0 1 {name=L_MN_f2_s lab=VSS}
T {W 0.42: static hold, minimum} 340 1450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MP_q2 W=12.3 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1200 0 0 {name=L_MP_q2_g lab=g_q2}
C {devices/lab_pin.sym} 820 1170 0 1 {name=L_MP_q2_s lab=VDD}
C {devices/lab_pin.sym} 820 1200 0 1 {name=L_MP_q2_b lab=VDD}
C {devices/lab_pin.sym} 820 1230 0 1 {name=L_MP_q2_d lab=Q2}
T {W 12.3: 146 fF, p/n 2.5 evens edges} 740 1110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=MN_q2 W=4.9 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1400 0 0 {name=L_MN_q2_g lab=g_q2}
C {devices/lab_pin.sym} 820 1370 0 1 {name=L_MN_q2_d lab=Q2}
C {devices/lab_pin.sym} 820 1400 0 1 {name=L_MN_q2_b lab=VSS}
C {devices/lab_pin.sym} 820 1430 0 1 {name=L_MN_q2_s lab=VSS}
T {W 4.9: 146 fF, edges under 0.2 ns tt} 740 1450 0 0 0.15 0.15 {}
T {Q2B = P2B and EN: NAND, P2B next to the output; driver} 0 1660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MP_a2b W=1.15 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 1800 0 0 {name=L_MP_a2b_g lab=P2B}
C {devices/lab_pin.sym} 20 1770 0 1 {name=L_MP_a2b_s lab=VDD}
C {devices/lab_pin.sym} 20 1800 0 1 {name=L_MP_a2b_b lab=VDD}
C {devices/lab_pin.sym} 20 1830 0 1 {name=L_MP_a2b_d lab=g_q2b}
T {W 1.15: rise as the NOR's} -60 1710 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=MP_f2b W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 1800 0 0 {name=L_MP_f2b_g lab=EN}
C {devices/lab_pin.sym} 420 1770 0 1 {name=L_MP_f2b_s lab=VDD}
C {devices/lab_pin.sym} 420 1800 0 1 {name=L_MP_f2b_b lab=VDD}
C {devices/lab_pin.sym} 420 1830 0 1 {name=L_MP_f2b_d lab=g_q2b}
T {W 0.42: static hold, minimum} 340 1710 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MN_a2b W=0.7 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2000 0 0 {name=L_MN_a2b_g lab=P2B}
C {devices/lab_pin.sym} 20 1970 0 1 {name=L_MN_a2b_d lab=g_q2b}
C {devices/lab_pin.sym} 20 2000 0 1 {name=L_MN_a2b_b lab=VSS}
C {devices/lab_pin.sym} 20 2030 0 1 {name=L_MN_a2b_s lab=m_q2b}
T {W 0.7: stacked, fall as the NOR's} -60 2050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2000 0 0 {name=MN_e2b W=0.7 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 2000 0 0 {name=L_MN_e2b_g lab=EN}
C {devices/lab_pin.sym} 420 1970 0 1 {name=L_MN_e2b_d lab=m_q2b}
C {devices/lab_pin.sym} 420 2000 0 1 {name=L_MN_e2b_b lab=VSS}
C {devices/lab_pin.sym} 420 2030 0 1 {name=L_MN_e2b_s lab=VSS}
T {W 0.7: as MN_a2b} 340 2050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=MP_q2b W=2.1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1800 0 0 {name=L_MP_q2b_g lab=g_q2b}
C {devices/lab_pin.sym} 820 1770 0 1 {name=L_MP_q2b_s lab=VDD}
C {devices/lab_pin.sym} 820 1800 0 1 {name=L_MP_q2b_b lab=VDD}
C {devices/lab_pin.sym} 820 1830 0 1 {name=L_MP_q2b_d lab=Q2B}
T {W 2.1: 23 fF, p/n 2.5 evens edges} 740 1710 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2000 0 0 {name=MN_q2b W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 2000 0 0 {name=L_MN_q2b_g lab=g_q2b}
C {devices/lab_pin.sym} 820 1970 0 1 {name=L_MN_q2b_d lab=Q2B}
C {devices/lab_pin.sym} 820 2000 0 1 {name=L_MN_q2b_b lab=VSS}
C {devices/lab_pin.sym} 820 2030 0 1 {name=L_MN_q2b_s lab=VSS}
T {W 0.84: 23 fF, edges under 0.2 ns tt} 740 2050 0 0 0.15 0.15 {}
T {Q1A = P1A or ENB: NOR, P1A next to the output; driver} 0 2260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MP_e1a W=2.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2400 0 0 {name=L_MP_e1a_g lab=ENB}
C {devices/lab_pin.sym} 20 2370 0 1 {name=L_MP_e1a_s lab=VDD}
C {devices/lab_pin.sym} 20 2400 0 1 {name=L_MP_e1a_b lab=VDD}
C {devices/lab_pin.sym} 20 2430 0 1 {name=L_MP_e1a_d lab=m_q1a}
T {W 2.5: as MP_a1a} -60 2310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2400 0 0 {name=MP_a1a W=2.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 2400 0 0 {name=L_MP_a1a_g lab=P1A}
C {devices/lab_pin.sym} 420 2370 0 1 {name=L_MP_a1a_s lab=m_q1a}
C {devices/lab_pin.sym} 420 2400 0 1 {name=L_MP_a1a_b lab=VDD}
C {devices/lab_pin.sym} 420 2430 0 1 {name=L_MP_a1a_d lab=g_q1a}
T {W 2.5: x1.24 Q1B's, stacked, rise as the NAND's} 340 2310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=MN_a1a W=0.62 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2600 0 0 {name=L_MN_a1a_g lab=P1A}
C {devices/lab_pin.sym} 20 2570 0 1 {name=L_MN_a1a_d lab=g_q1a}
C {devices/lab_pin.sym} 20 2600 0 1 {name=L_MN_a1a_b lab=VSS}
C {devices/lab_pin.sym} 20 2630 0 1 {name=L_MN_a1a_s lab=VSS}
T {W 0.62: x1.24 Q1B's, fall as the NAND's} -60 2650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2600 0 0 {name=MN_f1a W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 2600 0 0 {name=L_MN_f1a_g lab=ENB}
C {devices/lab_pin.sym} 420 2570 0 1 {name=L_MN_f1a_d lab=g_q1a}
C {devices/lab_pin.sym} 420 2600 0 1 {name=L_MN_f1a_b lab=VSS}
C {devices/lab_pin.sym} 420 2630 0 1 {name=L_MN_f1a_s lab=VSS}
T {W 0.42: static hold, minimum} 340 2650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2400 0 0 {name=MP_q1a W=2.6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 2400 0 0 {name=L_MP_q1a_g lab=g_q1a}
C {devices/lab_pin.sym} 820 2370 0 1 {name=L_MP_q1a_s lab=VDD}
C {devices/lab_pin.sym} 820 2400 0 1 {name=L_MP_q1a_b lab=VDD}
C {devices/lab_pin.sym} 820 2430 0 1 {name=L_MP_q1a_d lab=Q1A}
T {W 2.6: 31 fF, p/n 2.5 evens edges} 740 2310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2600 0 0 {name=MN_q1a W=1.04 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 2600 0 0 {name=L_MN_q1a_g lab=g_q1a}
C {devices/lab_pin.sym} 820 2570 0 1 {name=L_MN_q1a_d lab=Q1A}
C {devices/lab_pin.sym} 820 2600 0 1 {name=L_MN_q1a_b lab=VSS}
C {devices/lab_pin.sym} 820 2630 0 1 {name=L_MN_q1a_s lab=VSS}
T {W 1.04: 31 fF, edges under 0.2 ns tt} 740 2650 0 0 0.15 0.15 {}
T {Q1AB = P1AB and EN: NAND, P1AB next to the output; driver} 0 2860 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3000 0 0 {name=MP_a1ab W=1.15 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 3000 0 0 {name=L_MP_a1ab_g lab=P1AB}
C {devices/lab_pin.sym} 20 2970 0 1 {name=L_MP_a1ab_s lab=VDD}
C {devices/lab_pin.sym} 20 3000 0 1 {name=L_MP_a1ab_b lab=VDD}
C {devices/lab_pin.sym} 20 3030 0 1 {name=L_MP_a1ab_d lab=g_q1ab}
T {W 1.15: rise as the NOR's} -60 2910 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3000 0 0 {name=MP_f1ab W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 3000 0 0 {name=L_MP_f1ab_g lab=EN}
C {devices/lab_pin.sym} 420 2970 0 1 {name=L_MP_f1ab_s lab=VDD}
C {devices/lab_pin.sym} 420 3000 0 1 {name=L_MP_f1ab_b lab=VDD}
C {devices/lab_pin.sym} 420 3030 0 1 {name=L_MP_f1ab_d lab=g_q1ab}
T {W 0.42: static hold, minimum} 340 2910 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3200 0 0 {name=MN_a1ab W=0.7 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 3200 0 0 {name=L_MN_a1ab_g lab=P1AB}
C {devices/lab_pin.sym} 20 3170 0 1 {name=L_MN_a1ab_d lab=g_q1ab}
C {devices/lab_pin.sym} 20 3200 0 1 {name=L_MN_a1ab_b lab=VSS}
C {devices/lab_pin.sym} 20 3230 0 1 {name=L_MN_a1ab_s lab=m_q1ab}
T {W 0.7: stacked, fall as the NOR's} -60 3250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 3200 0 0 {name=MN_e1ab W=0.7 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 3200 0 0 {name=L_MN_e1ab_g lab=EN}
C {devices/lab_pin.sym} 420 3170 0 1 {name=L_MN_e1ab_d lab=m_q1ab}
C {devices/lab_pin.sym} 420 3200 0 1 {name=L_MN_e1ab_b lab=VSS}
C {devices/lab_pin.sym} 420 3230 0 1 {name=L_MN_e1ab_s lab=VSS}
T {W 0.7: as MN_a1ab} 340 3250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 3000 0 0 {name=MP_q1ab W=2.1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 3000 0 0 {name=L_MP_q1ab_g lab=g_q1ab}
C {devices/lab_pin.sym} 820 2970 0 1 {name=L_MP_q1ab_s lab=VDD}
C {devices/lab_pin.sym} 820 3000 0 1 {name=L_MP_q1ab_b lab=VDD}
C {devices/lab_pin.sym} 820 3030 0 1 {name=L_MP_q1ab_d lab=Q1AB}
T {W 2.1: 22 fF, p/n 2.5 evens edges} 740 2910 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3200 0 0 {name=MN_q1ab W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 3200 0 0 {name=L_MN_q1ab_g lab=g_q1ab}
C {devices/lab_pin.sym} 820 3170 0 1 {name=L_MN_q1ab_d lab=Q1AB}
C {devices/lab_pin.sym} 820 3200 0 1 {name=L_MN_q1ab_b lab=VSS}
C {devices/lab_pin.sym} 820 3230 0 1 {name=L_MN_q1ab_s lab=VSS}
T {W 0.84: 22 fF, edges under 0.2 ns tt} 740 3250 0 0 0.15 0.15 {}
T {Q2A = P2A and EN: NAND, P2A next to the output; driver} 0 3460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3600 0 0 {name=MP_a2a W=1.43 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 3600 0 0 {name=L_MP_a2a_g lab=P2A}
C {devices/lab_pin.sym} 20 3570 0 1 {name=L_MP_a2a_s lab=VDD}
C {devices/lab_pin.sym} 20 3600 0 1 {name=L_MP_a2a_b lab=VDD}
C {devices/lab_pin.sym} 20 3630 0 1 {name=L_MP_a2a_d lab=g_q2a}
T {W 1.43: x1.24 Q2B's, rise as the NOR's} -60 3510 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3600 0 0 {name=MP_f2a W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 3600 0 0 {name=L_MP_f2a_g lab=EN}
C {devices/lab_pin.sym} 420 3570 0 1 {name=L_MP_f2a_s lab=VDD}
C {devices/lab_pin.sym} 420 3600 0 1 {name=L_MP_f2a_b lab=VDD}
C {devices/lab_pin.sym} 420 3630 0 1 {name=L_MP_f2a_d lab=g_q2a}
T {W 0.42: static hold, minimum} 340 3510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3800 0 0 {name=MN_a2a W=0.87 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 3800 0 0 {name=L_MN_a2a_g lab=P2A}
C {devices/lab_pin.sym} 20 3770 0 1 {name=L_MN_a2a_d lab=g_q2a}
C {devices/lab_pin.sym} 20 3800 0 1 {name=L_MN_a2a_b lab=VSS}
C {devices/lab_pin.sym} 20 3830 0 1 {name=L_MN_a2a_s lab=m_q2a}
T {W 0.87: stacked, fall as the NOR's} -60 3850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 3800 0 0 {name=MN_e2a W=0.87 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 3800 0 0 {name=L_MN_e2a_g lab=EN}
C {devices/lab_pin.sym} 420 3770 0 1 {name=L_MN_e2a_d lab=m_q2a}
C {devices/lab_pin.sym} 420 3800 0 1 {name=L_MN_e2a_b lab=VSS}
C {devices/lab_pin.sym} 420 3830 0 1 {name=L_MN_e2a_s lab=VSS}
T {W 0.87: as MN_a2a} 340 3850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 3600 0 0 {name=MP_q2a W=2.6 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 3600 0 0 {name=L_MP_q2a_g lab=g_q2a}
C {devices/lab_pin.sym} 820 3570 0 1 {name=L_MP_q2a_s lab=VDD}
C {devices/lab_pin.sym} 820 3600 0 1 {name=L_MP_q2a_b lab=VDD}
C {devices/lab_pin.sym} 820 3630 0 1 {name=L_MP_q2a_d lab=Q2A}
T {W 2.6: 31 fF, p/n 2.5 evens edges} 740 3510 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3800 0 0 {name=MN_q2a W=1.04 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 3800 0 0 {name=L_MN_q2a_g lab=g_q2a}
C {devices/lab_pin.sym} 820 3770 0 1 {name=L_MN_q2a_d lab=Q2A}
C {devices/lab_pin.sym} 820 3800 0 1 {name=L_MN_q2a_b lab=VSS}
C {devices/lab_pin.sym} 820 3830 0 1 {name=L_MN_q2a_s lab=VSS}
T {W 1.04: 31 fF, edges under 0.2 ns tt} 740 3850 0 0 0.15 0.15 {}
T {Q2AB = P2AB or ENB: NOR, P2AB next to the output; driver} 0 4060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4200 0 0 {name=MP_e2ab W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 4200 0 0 {name=L_MP_e2ab_g lab=ENB}
C {devices/lab_pin.sym} 20 4170 0 1 {name=L_MP_e2ab_s lab=VDD}
C {devices/lab_pin.sym} 20 4200 0 1 {name=L_MP_e2ab_b lab=VDD}
C {devices/lab_pin.sym} 20 4230 0 1 {name=L_MP_e2ab_d lab=m_q2ab}
T {W 2: as MP_a2ab} -60 4110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 4200 0 0 {name=MP_a2ab W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 4200 0 0 {name=L_MP_a2ab_g lab=P2AB}
C {devices/lab_pin.sym} 420 4170 0 1 {name=L_MP_a2ab_s lab=m_q2ab}
C {devices/lab_pin.sym} 420 4200 0 1 {name=L_MP_a2ab_b lab=VDD}
C {devices/lab_pin.sym} 420 4230 0 1 {name=L_MP_a2ab_d lab=g_q2ab}
T {W 2: stacked, rise as the NAND's} 340 4110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4400 0 0 {name=MN_a2ab W=0.5 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 4400 0 0 {name=L_MN_a2ab_g lab=P2AB}
C {devices/lab_pin.sym} 20 4370 0 1 {name=L_MN_a2ab_d lab=g_q2ab}
C {devices/lab_pin.sym} 20 4400 0 1 {name=L_MN_a2ab_b lab=VSS}
C {devices/lab_pin.sym} 20 4430 0 1 {name=L_MN_a2ab_s lab=VSS}
T {W 0.5: fall as the NAND's} -60 4450 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 4400 0 0 {name=MN_f2ab W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 4400 0 0 {name=L_MN_f2ab_g lab=ENB}
C {devices/lab_pin.sym} 420 4370 0 1 {name=L_MN_f2ab_d lab=g_q2ab}
C {devices/lab_pin.sym} 420 4400 0 1 {name=L_MN_f2ab_b lab=VSS}
C {devices/lab_pin.sym} 420 4430 0 1 {name=L_MN_f2ab_s lab=VSS}
T {W 0.42: static hold, minimum} 340 4450 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 4200 0 0 {name=MP_q2ab W=2.1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 4200 0 0 {name=L_MP_q2ab_g lab=g_q2ab}
C {devices/lab_pin.sym} 820 4170 0 1 {name=L_MP_q2ab_s lab=VDD}
C {devices/lab_pin.sym} 820 4200 0 1 {name=L_MP_q2ab_b lab=VDD}
C {devices/lab_pin.sym} 820 4230 0 1 {name=L_MP_q2ab_d lab=Q2AB}
T {W 2.1: 22 fF, p/n 2.5 evens edges} 740 4110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 4400 0 0 {name=MN_q2ab W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 4400 0 0 {name=L_MN_q2ab_g lab=g_q2ab}
C {devices/lab_pin.sym} 820 4370 0 1 {name=L_MN_q2ab_d lab=Q2AB}
C {devices/lab_pin.sym} 820 4400 0 1 {name=L_MN_q2ab_b lab=VSS}
C {devices/lab_pin.sym} 820 4430 0 1 {name=L_MN_q2ab_s lab=VSS}
T {W 0.84: 22 fF, edges under 0.2 ns tt} 740 4450 0 0 0.15 0.15 {}
T {DOUT2 = DIN and EN: NAND, DIN next to the output; driver} 0 4660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4800 0 0 {name=MP_d W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 4800 0 0 {name=L_MP_d_g lab=DIN}
C {devices/lab_pin.sym} 20 4770 0 1 {name=L_MP_d_s lab=VDD}
C {devices/lab_pin.sym} 20 4800 0 1 {name=L_MP_d_b lab=VDD}
C {devices/lab_pin.sym} 20 4830 0 1 {name=L_MP_d_d lab=g_d}
T {W 0.84: 2 fF on comparator 2's DOUT} -60 4710 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 4800 0 0 {name=MP_df W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 4800 0 0 {name=L_MP_df_g lab=EN}
C {devices/lab_pin.sym} 420 4770 0 1 {name=L_MP_df_s lab=VDD}
C {devices/lab_pin.sym} 420 4800 0 1 {name=L_MP_df_b lab=VDD}
C {devices/lab_pin.sym} 420 4830 0 1 {name=L_MP_df_d lab=g_d}
T {W 0.42: static hold, minimum} 340 4710 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5000 0 0 {name=MN_d W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 5000 0 0 {name=L_MN_d_g lab=DIN}
C {devices/lab_pin.sym} 20 4970 0 1 {name=L_MN_d_d lab=g_d}
C {devices/lab_pin.sym} 20 5000 0 1 {name=L_MN_d_b lab=VSS}
C {devices/lab_pin.sym} 20 5030 0 1 {name=L_MN_d_s lab=m_d}
T {W 1: stacked, fall near rise} -60 5050 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 5000 0 0 {name=MN_de W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 5000 0 0 {name=L_MN_de_g lab=EN}
C {devices/lab_pin.sym} 420 4970 0 1 {name=L_MN_de_d lab=m_d}
C {devices/lab_pin.sym} 420 5000 0 1 {name=L_MN_de_b lab=VSS}
C {devices/lab_pin.sym} 420 5030 0 1 {name=L_MN_de_s lab=VSS}
T {W 1: as MN_d} 340 5050 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 4800 0 0 {name=MP_o W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 4800 0 0 {name=L_MP_o_g lab=g_d}
C {devices/lab_pin.sym} 820 4770 0 1 {name=L_MP_o_s lab=VDD}
C {devices/lab_pin.sym} 820 4800 0 1 {name=L_MP_o_b lab=VDD}
C {devices/lab_pin.sym} 820 4830 0 1 {name=L_MP_o_d lab=DOUT2}
T {W 2: flip-flop and 50 fF} 740 4710 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 5000 0 0 {name=MN_o W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 5000 0 0 {name=L_MN_o_g lab=g_d}
C {devices/lab_pin.sym} 820 4970 0 1 {name=L_MN_o_d lab=DOUT2}
C {devices/lab_pin.sym} 820 5000 0 1 {name=L_MN_o_b lab=VSS}
C {devices/lab_pin.sym} 820 5030 0 1 {name=L_MN_o_s lab=VSS}
T {W 1: edges under 0.45 ns} 740 5050 0 0 0.15 0.15 {}
T {Bias lines to OTA3: passed with CASCADE high, else OTA3 off (pMOS gates to VDD, nMOS gates to VSS)} 0 5260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 5600 0 0 {name=MN_sp W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 5600 0 0 {name=L_MN_sp_g lab=EN}
C {devices/lab_pin.sym} 20 5570 0 1 {name=L_MN_sp_d lab=VBP3}
C {devices/lab_pin.sym} 20 5600 0 1 {name=L_MN_sp_b lab=VSS}
C {devices/lab_pin.sym} 20 5630 0 1 {name=L_MN_sp_s lab=VBP}
T {W 1: passes 0.27 to 0.6 V} -60 5650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 5400 0 0 {name=MP_sp W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 5400 0 0 {name=L_MP_sp_g lab=ENB}
C {devices/lab_pin.sym} 20 5370 0 1 {name=L_MP_sp_s lab=VBP}
C {devices/lab_pin.sym} 20 5400 0 1 {name=L_MP_sp_b lab=VDD}
C {devices/lab_pin.sym} 20 5430 0 1 {name=L_MP_sp_d lab=VBP3}
T {W 2: Ron under 3 kohm} -60 5310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 5400 0 0 {name=MP_tp W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 5400 0 0 {name=L_MP_tp_g lab=EN}
C {devices/lab_pin.sym} 420 5370 0 1 {name=L_MP_tp_s lab=VDD}
C {devices/lab_pin.sym} 420 5400 0 1 {name=L_MP_tp_b lab=VDD}
C {devices/lab_pin.sym} 420 5430 0 1 {name=L_MP_tp_d lab=VBP3}
T {W 0.42: static tie, minimum} 340 5310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 5600 0 0 {name=MN_spc W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 5600 0 0 {name=L_MN_spc_g lab=EN}
C {devices/lab_pin.sym} 820 5570 0 1 {name=L_MN_spc_d lab=VBPC3}
C {devices/lab_pin.sym} 820 5600 0 1 {name=L_MN_spc_b lab=VSS}
C {devices/lab_pin.sym} 820 5630 0 1 {name=L_MN_spc_s lab=VBPC}
T {W 1: passes 0.27 to 0.6 V} 740 5650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 5400 0 0 {name=MP_spc W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 5400 0 0 {name=L_MP_spc_g lab=ENB}
C {devices/lab_pin.sym} 820 5370 0 1 {name=L_MP_spc_s lab=VBPC}
C {devices/lab_pin.sym} 820 5400 0 1 {name=L_MP_spc_b lab=VDD}
C {devices/lab_pin.sym} 820 5430 0 1 {name=L_MP_spc_d lab=VBPC3}
T {W 2: Ron under 3 kohm} 740 5310 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 5400 0 0 {name=MP_tpc W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 5400 0 0 {name=L_MP_tpc_g lab=EN}
C {devices/lab_pin.sym} 1220 5370 0 1 {name=L_MP_tpc_s lab=VDD}
C {devices/lab_pin.sym} 1220 5400 0 1 {name=L_MP_tpc_b lab=VDD}
C {devices/lab_pin.sym} 1220 5430 0 1 {name=L_MP_tpc_d lab=VBPC3}
T {W 0.42: static tie, minimum} 1140 5310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 5600 0 0 {name=MN_snc W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 5600 0 0 {name=L_MN_snc_g lab=EN}
C {devices/lab_pin.sym} 1620 5570 0 1 {name=L_MN_snc_d lab=VBNC3}
C {devices/lab_pin.sym} 1620 5600 0 1 {name=L_MN_snc_b lab=VSS}
C {devices/lab_pin.sym} 1620 5630 0 1 {name=L_MN_snc_s lab=VBNC}
T {W 2, low Vt: 1 V line, 01v8 weak there} 1540 5650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 5400 0 0 {name=MP_snc W=4 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 5400 0 0 {name=L_MP_snc_g lab=ENB}
C {devices/lab_pin.sym} 1620 5370 0 1 {name=L_MP_snc_s lab=VBNC}
C {devices/lab_pin.sym} 1620 5400 0 1 {name=L_MP_snc_b lab=VDD}
C {devices/lab_pin.sym} 1620 5430 0 1 {name=L_MP_snc_d lab=VBNC3}
T {W 4, low Vt: Ron under 4 kohm} 1540 5310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 5600 0 0 {name=MN_tnc W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 5600 0 0 {name=L_MN_tnc_g lab=ENB}
C {devices/lab_pin.sym} 2020 5570 0 1 {name=L_MN_tnc_d lab=VBNC3}
C {devices/lab_pin.sym} 2020 5600 0 1 {name=L_MN_tnc_b lab=VSS}
C {devices/lab_pin.sym} 2020 5630 0 1 {name=L_MN_tnc_s lab=VSS}
T {W 0.42: static tie, minimum} 1940 5650 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 5600 0 0 {name=MN_scm W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2380 5600 0 0 {name=L_MN_scm_g lab=EN}
C {devices/lab_pin.sym} 2420 5570 0 1 {name=L_MN_scm_d lab=VBCM3}
C {devices/lab_pin.sym} 2420 5600 0 1 {name=L_MN_scm_b lab=VSS}
C {devices/lab_pin.sym} 2420 5630 0 1 {name=L_MN_scm_s lab=VBCM}
T {W 1, low Vt: 01v8 gave 6.7 kohm ss_cold} 2340 5650 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 5400 0 0 {name=MP_scm W=2 L=0.35 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2380 5400 0 0 {name=L_MP_scm_g lab=ENB}
C {devices/lab_pin.sym} 2420 5370 0 1 {name=L_MP_scm_s lab=VBCM}
C {devices/lab_pin.sym} 2420 5400 0 1 {name=L_MP_scm_b lab=VDD}
C {devices/lab_pin.sym} 2420 5430 0 1 {name=L_MP_scm_d lab=VBCM3}
T {W 2, low Vt: Ron under 3 kohm} 2340 5310 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 5600 0 0 {name=MN_tcm W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 5600 0 0 {name=L_MN_tcm_g lab=ENB}
C {devices/lab_pin.sym} 2820 5570 0 1 {name=L_MN_tcm_d lab=VBCM3}
C {devices/lab_pin.sym} 2820 5600 0 1 {name=L_MN_tcm_b lab=VSS}
C {devices/lab_pin.sym} 2820 5630 0 1 {name=L_MN_tcm_s lab=VSS}
T {W 0.42: static tie, minimum} 2740 5650 0 0 0.15 0.15 {}
T {Stage 2's loads, integrator3's and comparator 2's gates plus 20 fF of wire: Q1 81 fF, Q2 146 fF,} 0 -250 0 0 0.2 0.2 {}
T {Q1A and Q2A 31 fF, Q1B and Q2B 23 fF, Q1AB and Q2AB 22 fF. Drivers scale with the load, so every path has one delay.} 0 -225 0 0 0.2 0.2 {}
T {OTA3's gates draw no DC: with Ron under 4 kohm at every corner the lines differ by leakage x Ron, under 1 uV, and 80 fF settles in 0.3 ns.} 0 5200 0 0 0.2 0.2 {}
