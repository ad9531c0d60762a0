v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {chop_retime: the input chopper's clocks CHI, CHIB, the divider's state retimed at the fall of P2A} -700 -500 0 0 0.4 0.4 {}
T {A static master-slave flip-flop with transmission gates, clocked from P2A through two local inverters: the master m
follows CHB (the divider's state, steady through P2) while P2A is high, the slave s opens as P2A falls, so s takes
the state that the divider will take at the next rise of P1. CHIB = s and CHI = not s therefore change at the fall
of P2A, in the quiet end of the integration, while the output chopper's CH, CHB change only after the next rise of P1:
the input chopper always changes state while the summing nodes are equal, and never while they differ.} -700 -450 0 0 0.25 0.25 {}
C {devices/iopin.sym} -700 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -700 -170 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -700 -140 0 0 {name=p3 lab=P2A}
C {devices/ipin.sym} -700 -110 0 0 {name=p4 lab=CHB}
C {devices/opin.sym} -700 -80 0 0 {name=p5 lab=CHI}
C {devices/opin.sym} -700 -50 0 0 {name=p6 lab=CHIB}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP_kn W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=L_MP_kn_g lab=P2A}
C {devices/lab_pin.sym} 20 -30 0 1 {name=L_MP_kn_s lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=L_MP_kn_b lab=VDD}
C {devices/lab_pin.sym} 20 30 0 1 {name=L_MP_kn_d lab=kn}
T {W 0.84: local clock, small load on P2A} -60 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN_kn W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=L_MN_kn_g lab=P2A}
C {devices/lab_pin.sym} 20 170 0 1 {name=L_MN_kn_d lab=kn}
C {devices/lab_pin.sym} 20 200 0 1 {name=L_MN_kn_b lab=VSS}
C {devices/lab_pin.sym} 20 230 0 1 {name=L_MN_kn_s lab=VSS}
T {W 0.42: minimum} -60 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP_kp W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=L_MP_kp_g lab=kn}
C {devices/lab_pin.sym} 420 -30 0 1 {name=L_MP_kp_s lab=VDD}
C {devices/lab_pin.sym} 420 0 0 1 {name=L_MP_kp_b lab=VDD}
C {devices/lab_pin.sym} 420 30 0 1 {name=L_MP_kp_d lab=kp}
T {W 0.84: local clock, 4 TG gates} 340 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN_kp W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 200 0 0 {name=L_MN_kp_g lab=kn}
C {devices/lab_pin.sym} 420 170 0 1 {name=L_MN_kp_d lab=kp}
C {devices/lab_pin.sym} 420 200 0 1 {name=L_MN_kp_b lab=VSS}
C {devices/lab_pin.sym} 420 230 0 1 {name=L_MN_kp_s lab=VSS}
T {W 0.42: minimum} 340 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP_tm W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 0 0 0 {name=L_MP_tm_g lab=kn}
C {devices/lab_pin.sym} 820 -30 0 1 {name=L_MP_tm_s lab=CHB}
C {devices/lab_pin.sym} 820 0 0 1 {name=L_MP_tm_b lab=VDD}
C {devices/lab_pin.sym} 820 30 0 1 {name=L_MP_tm_d lab=m}
T {W 0.42: master input gate, minimum} 740 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MN_tm W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 200 0 0 {name=L_MN_tm_g lab=kp}
C {devices/lab_pin.sym} 820 170 0 1 {name=L_MN_tm_d lab=CHB}
C {devices/lab_pin.sym} 820 200 0 1 {name=L_MN_tm_b lab=VSS}
C {devices/lab_pin.sym} 820 230 0 1 {name=L_MN_tm_s lab=m}
T {W 0.42: open while P2A high} 740 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP_im W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=L_MP_im_g lab=m}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=L_MP_im_s lab=VDD}
C {devices/lab_pin.sym} 1220 0 0 1 {name=L_MP_im_b lab=VDD}
C {devices/lab_pin.sym} 1220 30 0 1 {name=L_MP_im_d lab=mb}
T {W 0.84: master inverter, p/n 2} 1140 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MN_im W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 200 0 0 {name=L_MN_im_g lab=m}
C {devices/lab_pin.sym} 1220 170 0 1 {name=L_MN_im_d lab=mb}
C {devices/lab_pin.sym} 1220 200 0 1 {name=L_MN_im_b lab=VSS}
C {devices/lab_pin.sym} 1220 230 0 1 {name=L_MN_im_s lab=VSS}
T {W 0.42: minimum} 1140 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MP_fm W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 0 0 0 {name=L_MP_fm_g lab=mb}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=L_MP_fm_s lab=VDD}
C {devices/lab_pin.sym} 1620 0 0 1 {name=L_MP_fm_b lab=VDD}
C {devices/lab_pin.sym} 1620 30 0 1 {name=L_MP_fm_d lab=mf}
T {L 0.5: weak keeper} 1540 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MN_fm W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 200 0 0 {name=L_MN_fm_g lab=mb}
C {devices/lab_pin.sym} 1620 170 0 1 {name=L_MN_fm_d lab=mf}
C {devices/lab_pin.sym} 1620 200 0 1 {name=L_MN_fm_b lab=VSS}
C {devices/lab_pin.sym} 1620 230 0 1 {name=L_MN_fm_s lab=VSS}
T {L 0.5: weak keeper} 1540 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MP_tmf W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 0 0 0 {name=L_MP_tmf_g lab=kp}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=L_MP_tmf_s lab=mf}
C {devices/lab_pin.sym} 2020 0 0 1 {name=L_MP_tmf_b lab=VDD}
C {devices/lab_pin.sym} 2020 30 0 1 {name=L_MP_tmf_d lab=m}
T {W 0.42: master keeper gate} 1940 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MN_tmf W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 200 0 0 {name=L_MN_tmf_g lab=kn}
C {devices/lab_pin.sym} 2020 170 0 1 {name=L_MN_tmf_d lab=mf}
C {devices/lab_pin.sym} 2020 200 0 1 {name=L_MN_tmf_b lab=VSS}
C {devices/lab_pin.sym} 2020 230 0 1 {name=L_MN_tmf_s lab=m}
T {W 0.42: closed while P2A low} 1940 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MP_ts W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 0 0 0 {name=L_MP_ts_g lab=kp}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=L_MP_ts_s lab=mb}
C {devices/lab_pin.sym} 2420 0 0 1 {name=L_MP_ts_b lab=VDD}
C {devices/lab_pin.sym} 2420 30 0 1 {name=L_MP_ts_d lab=s}
T {W 0.42: slave input gate, minimum} 2340 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MN_ts W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 200 0 0 {name=L_MN_ts_g lab=kn}
C {devices/lab_pin.sym} 2420 170 0 1 {name=L_MN_ts_d lab=mb}
C {devices/lab_pin.sym} 2420 200 0 1 {name=L_MN_ts_b lab=VSS}
C {devices/lab_pin.sym} 2420 230 0 1 {name=L_MN_ts_s lab=s}
T {W 0.42: open while P2A low} 2340 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MP_is W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 0 0 0 {name=L_MP_is_g lab=s}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=L_MP_is_s lab=VDD}
C {devices/lab_pin.sym} 2820 0 0 1 {name=L_MP_is_b lab=VDD}
C {devices/lab_pin.sym} 2820 30 0 1 {name=L_MP_is_d lab=sb}
T {W 0.84: slave inverter, p/n 2} 2740 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 200 0 0 {name=MN_is W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2780 200 0 0 {name=L_MN_is_g lab=s}
C {devices/lab_pin.sym} 2820 170 0 1 {name=L_MN_is_d lab=sb}
C {devices/lab_pin.sym} 2820 200 0 1 {name=L_MN_is_b lab=VSS}
C {devices/lab_pin.sym} 2820 230 0 1 {name=L_MN_is_s lab=VSS}
T {W 0.42: minimum} 2740 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MP_fs W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 0 0 0 {name=L_MP_fs_g lab=sb}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=L_MP_fs_s lab=VDD}
C {devices/lab_pin.sym} 3220 0 0 1 {name=L_MP_fs_b lab=VDD}
C {devices/lab_pin.sym} 3220 30 0 1 {name=L_MP_fs_d lab=sf}
T {L 0.5: weak keeper} 3140 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 200 0 0 {name=MN_fs W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3180 200 0 0 {name=L_MN_fs_g lab=sb}
C {devices/lab_pin.sym} 3220 170 0 1 {name=L_MN_fs_d lab=sf}
C {devices/lab_pin.sym} 3220 200 0 1 {name=L_MN_fs_b lab=VSS}
C {devices/lab_pin.sym} 3220 230 0 1 {name=L_MN_fs_s lab=VSS}
T {L 0.5: weak keeper} 3140 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MP_tsf W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 0 0 0 {name=L_MP_tsf_g lab=kn}
C {devices/lab_pin.sym} 3620 -30 0 1 {name=L_MP_tsf_s lab=sf}
C {devices/lab_pin.sym} 3620 0 0 1 {name=L_MP_tsf_b lab=VDD}
C {devices/lab_pin.sym} 3620 30 0 1 {name=L_MP_tsf_d lab=s}
T {W 0.42: slave keeper gate} 3540 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 200 0 0 {name=MN_tsf W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3580 200 0 0 {name=L_MN_tsf_g lab=kp}
C {devices/lab_pin.sym} 3620 170 0 1 {name=L_MN_tsf_d lab=sf}
C {devices/lab_pin.sym} 3620 200 0 1 {name=L_MN_tsf_b lab=VSS}
C {devices/lab_pin.sym} 3620 230 0 1 {name=L_MN_tsf_s lab=s}
T {W 0.42: closed while P2A high} 3540 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 0 0 0 {name=MP_ci1 W=1.26 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3980 0 0 0 {name=L_MP_ci1_g lab=sb}
C {devices/lab_pin.sym} 4020 -30 0 1 {name=L_MP_ci1_s lab=VDD}
C {devices/lab_pin.sym} 4020 0 0 1 {name=L_MP_ci1_b lab=VDD}
C {devices/lab_pin.sym} 4020 30 0 1 {name=L_MP_ci1_d lab=ci1}
T {W 1.26: fast, CHI catches up CHIB} 3940 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 200 0 0 {name=MN_ci1 W=0.63 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3980 200 0 0 {name=L_MN_ci1_g lab=sb}
C {devices/lab_pin.sym} 4020 170 0 1 {name=L_MN_ci1_d lab=ci1}
C {devices/lab_pin.sym} 4020 200 0 1 {name=L_MN_ci1_b lab=VSS}
C {devices/lab_pin.sym} 4020 230 0 1 {name=L_MN_ci1_s lab=VSS}
T {W 0.63: predriver of CHI} 3940 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 0 0 0 {name=MP_chi W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4380 0 0 0 {name=L_MP_chi_g lab=ci1}
C {devices/lab_pin.sym} 4420 -30 0 1 {name=L_MP_chi_s lab=VDD}
C {devices/lab_pin.sym} 4420 0 0 1 {name=L_MP_chi_b lab=VDD}
C {devices/lab_pin.sym} 4420 30 0 1 {name=L_MP_chi_d lab=CHI}
T {W 2: 60 fF of input chopper gates and bus, p/n 2.4} 4340 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 200 0 0 {name=MN_chi W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4380 200 0 0 {name=L_MN_chi_g lab=ci1}
C {devices/lab_pin.sym} 4420 170 0 1 {name=L_MN_chi_d lab=CHI}
C {devices/lab_pin.sym} 4420 200 0 1 {name=L_MN_chi_b lab=VSS}
C {devices/lab_pin.sym} 4420 230 0 1 {name=L_MN_chi_s lab=VSS}
T {W 0.84: 60 fF edge 0.3 ns tt} 4340 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 0 0 0 {name=MP_cb1 W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4780 0 0 0 {name=L_MP_cb1_g lab=s}
C {devices/lab_pin.sym} 4820 -30 0 1 {name=L_MP_cb1_s lab=VDD}
C {devices/lab_pin.sym} 4820 0 0 1 {name=L_MP_cb1_b lab=VDD}
C {devices/lab_pin.sym} 4820 30 0 1 {name=L_MP_cb1_d lab=cb1}
T {W 0.84: two thirds of ci1, slows CHIB} 4740 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 200 0 0 {name=MN_cb1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4780 200 0 0 {name=L_MN_cb1_g lab=s}
C {devices/lab_pin.sym} 4820 170 0 1 {name=L_MN_cb1_d lab=cb1}
C {devices/lab_pin.sym} 4820 200 0 1 {name=L_MN_cb1_b lab=VSS}
C {devices/lab_pin.sym} 4820 230 0 1 {name=L_MN_cb1_s lab=VSS}
T {W 0.42: predriver of CHIB} 4740 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 0 0 0 {name=MP_chib W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5180 0 0 0 {name=L_MP_chib_g lab=cb1}
C {devices/lab_pin.sym} 5220 -30 0 1 {name=L_MP_chib_s lab=VDD}
C {devices/lab_pin.sym} 5220 0 0 1 {name=L_MP_chib_b lab=VDD}
C {devices/lab_pin.sym} 5220 30 0 1 {name=L_MP_chib_d lab=CHIB}
T {W 2: as CHI driver} 5140 -90 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 200 0 0 {name=MN_chib W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5180 200 0 0 {name=L_MN_chib_g lab=cb1}
C {devices/lab_pin.sym} 5220 170 0 1 {name=L_MN_chib_d lab=CHIB}
C {devices/lab_pin.sym} 5220 200 0 1 {name=L_MN_chib_b lab=VSS}
C {devices/lab_pin.sym} 5220 230 0 1 {name=L_MN_chib_s lab=VSS}
T {W 0.84: as CHI driver} 5140 250 0 0 0.15 0.15 {}
