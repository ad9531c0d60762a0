v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference switches of one integrator. P2 and D: BP-VREFP, BN-VREFN. P2 and DB: BP-VREFN, BN-VREFP. Else open.} -200 -300 0 0 0.3 0.3 {}
T {Four equal gating stages, NAND2 then inverter; the phase enters the NAND input next to the output in each,} -200 -260 0 0 0.2 0.2 {}
T {so P1G, P2G and the data-gated enables see the same logic delay (non-overlap kept at the switch gates).} -200 -235 0 0 0.2 0.2 {}
T {Reference switches sized for the level each passes: pfet_01v8_lvt W = WP to VREFP (1.4 V, Vgs = -VDD), nfet_01v8_lvt W = WN to VREFN (0.4 V, Vgs = VDD - 0.4 V).} -200 640 0 0 0.2 0.2 {}
T {A CMOS pair would add a device that is nearly off at its own level. 2 pF plates use WN 16 WP 64, 0.5 pF plates WN 5 WP 16: the same widths that did the work in the former tgates} -200 665 0 0 0.2 0.2 {}
T {stage D: P2 and D} 0 -80 0 0 0.25 0.25 {}
T {stage DB: P2 and DB} 600 -80 0 0 0.25 0.25 {}
T {stage P1: P1 and VDD} 1200 -80 0 0 0.25 0.25 {}
T {stage P2: P2 and VDD} 1800 -80 0 0 0.25 0.25 {}
T {M1 W 10: lifts DENB, 400 fF} -20 35 0 0 0.12 0.12 {}
T {M2 W 10: as M1} 130 35 0 0 0.12 0.12 {}
T {M3 W 8, series: drops DENB} -20 185 0 0 0.12 0.12 {}
T {M4 W 8: series with M3} -20 315 0 0 0.12 0.12 {}
T {M5 W 4: raises DEN, 50 fF} 310 35 0 0 0.12 0.12 {}
T {M6 W 2: drops DEN, as M5} 310 185 0 0 0.12 0.12 {}
T {M7 W 10: as M1, for DBENB} 580 35 0 0 0.12 0.12 {}
T {M8 W 10: as M2} 730 35 0 0 0.12 0.12 {}
T {M9 W 8: as M3} 580 185 0 0 0.12 0.12 {}
T {M10 W 8: as M4} 580 315 0 0 0.12 0.12 {}
T {M11 W 4: as M5, for DBEN} 910 35 0 0 0.12 0.12 {}
T {M12 W 2: as M6} 910 185 0 0 0.12 0.12 {}
T {M13 W 10: as M1, equal delay} 1180 35 0 0 0.12 0.12 {}
T {M14 W 10, off: load as M2} 1330 35 0 0 0.12 0.12 {}
T {M15 W 8: as M3} 1180 185 0 0 0.12 0.12 {}
T {M16 W 8, on: matches M4} 1180 315 0 0 0.12 0.12 {}
T {M17 W 12: raises P1G, 150 fF} 1510 35 0 0 0.12 0.12 {}
T {M18 W 6: drops P1G, as M17} 1510 185 0 0 0.12 0.12 {}
T {M19 W 10: as M13} 1780 35 0 0 0.12 0.12 {}
T {M20 W 10, off: as M14} 1930 35 0 0 0.12 0.12 {}
T {M21 W 8: as M15} 1780 185 0 0 0.12 0.12 {}
T {M22 W 8, on: as M16} 1780 315 0 0 0.12 0.12 {}
T {M23 W 12: raises P2G, 150 fF} 2110 35 0 0 0.12 0.12 {}
T {M24 W 6: drops P2G, as M23} 2110 185 0 0 0.12 0.12 {}
T {x1 VREFP-BP on P2 and D} -30 575 0 0 0.12 0.12 {}
T {x2 VREFN-BN on P2 and D} 250 575 0 0 0.12 0.12 {}
T {x3 VREFN-BP on P2 and DB} 550 575 0 0 0.12 0.12 {}
T {x4 VREFP-BN on P2 and DB} 850 575 0 0 0.12 0.12 {}
T {WN: Ron at 0.4 V; WP: Ron at 1.4 V} -30 595 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
W=10
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=DENB}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 150 0 0 0 {name=M2
W=10
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 170 -30 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 130 0 0 0 {name=l6 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 170 30 0 1 {name=l7 sig_type=std_logic lab=DENB}
C {devices/lab_pin.sym} 170 0 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M3
W=8
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 120 0 1 {name=l9 sig_type=std_logic lab=DENB}
C {devices/lab_pin.sym} -20 150 0 0 {name=l10 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 20 180 0 1 {name=l11 sig_type=std_logic lab=nd1}
C {devices/lab_pin.sym} 20 150 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=M4
W=8
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 250 0 1 {name=l13 sig_type=std_logic lab=nd1}
C {devices/lab_pin.sym} -20 280 0 0 {name=l14 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 20 310 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 280 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 330 0 0 0 {name=M5
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 350 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 310 0 0 0 {name=l18 sig_type=std_logic lab=DENB}
C {devices/lab_pin.sym} 350 30 0 1 {name=l19 sig_type=std_logic lab=DEN}
C {devices/lab_pin.sym} 350 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 330 150 0 0 {name=M6
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 350 120 0 1 {name=l21 sig_type=std_logic lab=DEN}
C {devices/lab_pin.sym} 310 150 0 0 {name=l22 sig_type=std_logic lab=DENB}
C {devices/lab_pin.sym} 350 180 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 350 150 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M7
W=10
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l26 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 620 30 0 1 {name=l27 sig_type=std_logic lab=DBENB}
C {devices/lab_pin.sym} 620 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 750 0 0 0 {name=M8
W=10
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 770 -30 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 730 0 0 0 {name=l30 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 770 30 0 1 {name=l31 sig_type=std_logic lab=DBENB}
C {devices/lab_pin.sym} 770 0 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=M9
W=8
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 120 0 1 {name=l33 sig_type=std_logic lab=DBENB}
C {devices/lab_pin.sym} 580 150 0 0 {name=l34 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 620 180 0 1 {name=l35 sig_type=std_logic lab=nd2}
C {devices/lab_pin.sym} 620 150 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 280 0 0 {name=M10
W=8
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 250 0 1 {name=l37 sig_type=std_logic lab=nd2}
C {devices/lab_pin.sym} 580 280 0 0 {name=l38 sig_type=std_logic lab=DB}
C {devices/lab_pin.sym} 620 310 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 280 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 930 0 0 0 {name=M11
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 950 -30 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 910 0 0 0 {name=l42 sig_type=std_logic lab=DBENB}
C {devices/lab_pin.sym} 950 30 0 1 {name=l43 sig_type=std_logic lab=DBEN}
C {devices/lab_pin.sym} 950 0 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 930 150 0 0 {name=M12
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 950 120 0 1 {name=l45 sig_type=std_logic lab=DBEN}
C {devices/lab_pin.sym} 910 150 0 0 {name=l46 sig_type=std_logic lab=DBENB}
C {devices/lab_pin.sym} 950 180 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 950 150 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M13
W=10
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l50 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l51 sig_type=std_logic lab=P1GB}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1350 0 0 0 {name=M14
W=10
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1370 -30 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1330 0 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1370 30 0 1 {name=l55 sig_type=std_logic lab=P1GB}
C {devices/lab_pin.sym} 1370 0 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=M15
W=8
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l57 sig_type=std_logic lab=P1GB}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l58 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l59 sig_type=std_logic lab=nd3}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 280 0 0 {name=M16
W=8
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l61 sig_type=std_logic lab=nd3}
C {devices/lab_pin.sym} 1180 280 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 310 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 280 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1530 0 0 0 {name=M17
W=12
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1550 -30 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1510 0 0 0 {name=l66 sig_type=std_logic lab=P1GB}
C {devices/lab_pin.sym} 1550 30 0 1 {name=l67 sig_type=std_logic lab=P1G}
C {devices/lab_pin.sym} 1550 0 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1530 150 0 0 {name=M18
W=6
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1550 120 0 1 {name=l69 sig_type=std_logic lab=P1G}
C {devices/lab_pin.sym} 1510 150 0 0 {name=l70 sig_type=std_logic lab=P1GB}
C {devices/lab_pin.sym} 1550 180 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1550 150 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M19
W=10
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l74 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l75 sig_type=std_logic lab=P2GB}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1950 0 0 0 {name=M20
W=10
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1970 -30 0 1 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1930 0 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1970 30 0 1 {name=l79 sig_type=std_logic lab=P2GB}
C {devices/lab_pin.sym} 1970 0 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=M21
W=8
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l81 sig_type=std_logic lab=P2GB}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l82 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1820 180 0 1 {name=l83 sig_type=std_logic lab=nd4}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 280 0 0 {name=M22
W=8
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l85 sig_type=std_logic lab=nd4}
C {devices/lab_pin.sym} 1780 280 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1820 310 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 280 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2130 0 0 0 {name=M23
W=12
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2150 -30 0 1 {name=l89 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2110 0 0 0 {name=l90 sig_type=std_logic lab=P2GB}
C {devices/lab_pin.sym} 2150 30 0 1 {name=l91 sig_type=std_logic lab=P2G}
C {devices/lab_pin.sym} 2150 0 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2130 150 0 0 {name=M24
W=6
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2150 120 0 1 {name=l93 sig_type=std_logic lab=P2G}
C {devices/lab_pin.sym} 2110 150 0 0 {name=l94 sig_type=std_logic lab=P2GB}
C {devices/lab_pin.sym} 2150 180 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2150 150 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=MRP1
W=WP
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 490 0 0 {name=l200 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 20 550 0 0 {name=l201 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} -20 520 0 0 {name=l202 sig_type=std_logic lab=DENB}
C {devices/lab_pin.sym} 20 520 0 1 {name=l203 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 520 0 0 {name=MRN1
W=WN
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 490 0 0 {name=l210 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 320 550 0 0 {name=l211 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 280 520 0 0 {name=l212 sig_type=std_logic lab=DEN}
C {devices/lab_pin.sym} 320 520 0 1 {name=l213 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 520 0 0 {name=MRN2
W=WN
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 490 0 0 {name=l220 sig_type=std_logic lab=VREFN}
C {devices/lab_pin.sym} 620 550 0 0 {name=l221 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 580 520 0 0 {name=l222 sig_type=std_logic lab=DBEN}
C {devices/lab_pin.sym} 620 520 0 1 {name=l223 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 520 0 0 {name=MRP2
W=WP
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 490 0 0 {name=l230 sig_type=std_logic lab=VREFP}
C {devices/lab_pin.sym} 920 550 0 0 {name=l231 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 880 520 0 0 {name=l232 sig_type=std_logic lab=DBENB}
C {devices/lab_pin.sym} 920 520 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -160 0 0 {name=p3 lab=P1}
C {devices/ipin.sym} -200 -140 0 0 {name=p4 lab=P2}
C {devices/ipin.sym} -200 -120 0 0 {name=p5 lab=D}
C {devices/ipin.sym} -200 -100 0 0 {name=p6 lab=DB}
C {devices/iopin.sym} -200 -80 0 0 {name=p7 lab=VREFP}
C {devices/iopin.sym} -200 -60 0 0 {name=p8 lab=VREFN}
C {devices/iopin.sym} -200 -40 0 0 {name=p9 lab=BP}
C {devices/iopin.sym} -200 -20 0 0 {name=p10 lab=BN}
C {devices/opin.sym} -200 0 0 0 {name=p11 lab=P1G}
C {devices/opin.sym} -200 20 0 0 {name=p12 lab=P1GB}
C {devices/opin.sym} -200 40 0 0 {name=p13 lab=P2G}
C {devices/opin.sym} -200 60 0 0 {name=p14 lab=P2GB}
