v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: StrongARM latch (strobe at CLK rise, reset while CLK low) with input isolation switches, NOR SR latch, buffers} -300 -620 0 0 0.4 0.4 {}
T {D = 1 when INP > INN at the strobe; DB = not D; DOUT = separate copy of D} -300 -580 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -350 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -250 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -300 -200 0 0 {name=p4 lab=INP}
C {devices/ipin.sym} -300 -150 0 0 {name=p5 lab=INN}
C {devices/opin.sym} 3300 -350 0 0 {name=p6 lab=D}
C {devices/opin.sym} 3300 -300 0 0 {name=p7 lab=DB}
C {devices/opin.sym} 3300 -250 0 0 {name=p8 lab=DOUT}
T {StrongARM latch} 200 -480 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 250 0 0 {name=MT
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 220 0 1 {name=l1 lab=CS}
C {devices/lab_pin.sym} 480 250 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 520 280 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 520 250 0 1 {name=l4 lab=VSS}
T {W 4u: strobe current, decision < 5 ns at ss_hot} 420 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M1
W=8
L=1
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
C {devices/lab_pin.sym} 420 70 0 1 {name=l5 lab=XP}
C {devices/lab_pin.sym} 380 100 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 420 130 0 1 {name=l7 lab=CS}
C {devices/lab_pin.sym} 420 100 0 1 {name=l8 lab=VSS}
T {W 8u L 1u: 8 um2 for offset} 250 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M2
W=8
L=1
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
C {devices/lab_pin.sym} 720 70 0 1 {name=l9 lab=XN}
C {devices/lab_pin.sym} 680 100 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 720 130 0 1 {name=l11 lab=CS}
C {devices/lab_pin.sym} 720 100 0 1 {name=l12 lab=VSS}
T {= M1} 700 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M3
W=2
L=0.5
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
C {devices/lab_pin.sym} 420 -130 0 1 {name=l13 lab=ON}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l14 lab=OP}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l15 lab=YP}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l16 lab=VSS}
T {W 2u L 0.5u: latch nMOS, 1 um2 for offset} 250 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=M4
W=2
L=0.5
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
C {devices/lab_pin.sym} 720 -130 0 1 {name=l17 lab=OP}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l18 lab=ON}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l19 lab=YN}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l20 lab=VSS}
T {= M3} 700 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M5
W=1
L=0.5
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
C {devices/lab_pin.sym} 420 -330 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l22 lab=OP}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l23 lab=ON}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l24 lab=VDD}
T {W 1u L 0.5u: latch pMOS, 0.5 um2 for offset} 250 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=M6
W=1
L=0.5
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
C {devices/lab_pin.sym} 720 -330 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l26 lab=ON}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l27 lab=OP}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l28 lab=VDD}
T {= M5} 700 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M7
W=0.5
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
C {devices/lab_pin.sym} 220 -330 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l30 lab=CLK}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l31 lab=ON}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l32 lab=VDD}
T {W 0.5u: resets ON well within P2} 50 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=M8
W=0.5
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
C {devices/lab_pin.sym} 920 -330 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l34 lab=CLK}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l35 lab=OP}
C {devices/lab_pin.sym} 920 -300 0 1 {name=l36 lab=VDD}
T {= M7} 900 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M9
W=0.5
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
C {devices/lab_pin.sym} 220 -130 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l38 lab=CLK}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l39 lab=XP}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l40 lab=VDD}
T {W 0.5u: resets XP, no memory} 50 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -100 0 0 {name=M10
W=0.5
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
C {devices/lab_pin.sym} 920 -130 0 1 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l42 lab=CLK}
C {devices/lab_pin.sym} 920 -70 0 1 {name=l43 lab=XN}
C {devices/lab_pin.sym} 920 -100 0 1 {name=l44 lab=VDD}
T {= M9} 900 -50 0 0 0.25 0.25 {}
T {Set and reset drivers} 1150 -480 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=M11
W=0.42
L=0.4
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
C {devices/lab_pin.sym} 1220 -330 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l46 lab=ON}
C {devices/lab_pin.sym} 1220 -270 0 1 {name=l47 lab=SET}
C {devices/lab_pin.sym} 1220 -300 0 1 {name=l48 lab=VDD}
T {W 0.42u L 0.4u: weak, threshold under the common-mode dip of ON} 1050 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -100 0 0 {name=M12
W=1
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
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l49 lab=SET}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l50 lab=ON}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l52 lab=VSS}
T {W 1u: strong, threshold under the dip of ON} 1050 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M13
W=0.42
L=0.4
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
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l54 lab=OP}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l55 lab=RST}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l56 lab=VDD}
T {= M11} 1400 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=M14
W=1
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
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l57 lab=RST}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l58 lab=OP}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l60 lab=VSS}
T {= M12} 1400 -50 0 0 0.25 0.25 {}
T {NOR SR latch: Q = nor(RST, QB), QB = nor(SET, Q)} 1650 -520 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -400 0 0 {name=M15
W=1.5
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
C {devices/lab_pin.sym} 1720 -430 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l62 lab=RST}
C {devices/lab_pin.sym} 1720 -370 0 1 {name=l63 lab=Q1}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l64 lab=VDD}
T {W 1.5u: two in series, pull-up near nMOS strength} 1760 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -250 0 0 {name=M16
W=1.5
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
C {devices/lab_pin.sym} 1720 -280 0 1 {name=l65 lab=Q1}
C {devices/lab_pin.sym} 1680 -250 0 0 {name=l66 lab=QB}
C {devices/lab_pin.sym} 1720 -220 0 1 {name=l67 lab=Q}
C {devices/lab_pin.sym} 1720 -250 0 1 {name=l68 lab=VDD}
T {= M15} 1760 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -50 0 0 {name=M17
W=0.5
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
C {devices/lab_pin.sym} 1720 -80 0 1 {name=l69 lab=Q}
C {devices/lab_pin.sym} 1680 -50 0 0 {name=l70 lab=RST}
C {devices/lab_pin.sym} 1720 -20 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1720 -50 0 1 {name=l72 lab=VSS}
T {W 0.5u: small gate load on SET, RST} 1600 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -50 0 0 {name=M18
W=0.5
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
C {devices/lab_pin.sym} 1920 -80 0 1 {name=l73 lab=Q}
C {devices/lab_pin.sym} 1880 -50 0 0 {name=l74 lab=QB}
C {devices/lab_pin.sym} 1920 -20 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1920 -50 0 1 {name=l76 lab=VSS}
T {= M17} 1900 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -400 0 0 {name=M19
W=1.5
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
C {devices/lab_pin.sym} 2220 -430 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 2180 -400 0 0 {name=l78 lab=SET}
C {devices/lab_pin.sym} 2220 -370 0 1 {name=l79 lab=Q2}
C {devices/lab_pin.sym} 2220 -400 0 1 {name=l80 lab=VDD}
T {= M15} 2260 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -250 0 0 {name=M20
W=1.5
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
C {devices/lab_pin.sym} 2220 -280 0 1 {name=l81 lab=Q2}
C {devices/lab_pin.sym} 2180 -250 0 0 {name=l82 lab=Q}
C {devices/lab_pin.sym} 2220 -220 0 1 {name=l83 lab=QB}
C {devices/lab_pin.sym} 2220 -250 0 1 {name=l84 lab=VDD}
T {= M15} 2260 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -50 0 0 {name=M21
W=0.5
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
C {devices/lab_pin.sym} 2220 -80 0 1 {name=l85 lab=QB}
C {devices/lab_pin.sym} 2180 -50 0 0 {name=l86 lab=SET}
C {devices/lab_pin.sym} 2220 -20 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 2220 -50 0 1 {name=l88 lab=VSS}
T {= M17} 2200 0 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -50 0 0 {name=M22
W=0.5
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
C {devices/lab_pin.sym} 2420 -80 0 1 {name=l89 lab=QB}
C {devices/lab_pin.sym} 2380 -50 0 0 {name=l90 lab=Q}
C {devices/lab_pin.sym} 2420 -20 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 2420 -50 0 1 {name=l92 lab=VSS}
T {= M17} 2400 0 0 0 0.25 0.25 {}
T {Output buffers} 2650 -480 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -300 0 0 {name=M23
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -330 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 2680 -300 0 0 {name=l94 lab=QB}
C {devices/lab_pin.sym} 2720 -270 0 1 {name=l95 lab=D}
C {devices/lab_pin.sym} 2720 -300 0 1 {name=l96 lab=VDD}
T {W 2u: D into 60 fF} 2600 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -100 0 0 {name=M24
W=1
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
C {devices/lab_pin.sym} 2720 -130 0 1 {name=l97 lab=D}
C {devices/lab_pin.sym} 2680 -100 0 0 {name=l98 lab=QB}
C {devices/lab_pin.sym} 2720 -70 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 2720 -100 0 1 {name=l100 lab=VSS}
T {W 1u: D into 60 fF} 2600 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -300 0 0 {name=M25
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2920 -330 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 2880 -300 0 0 {name=l102 lab=Q}
C {devices/lab_pin.sym} 2920 -270 0 1 {name=l103 lab=DB}
C {devices/lab_pin.sym} 2920 -300 0 1 {name=l104 lab=VDD}
T {= M23, DB} 2900 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -100 0 0 {name=M26
W=1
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
C {devices/lab_pin.sym} 2920 -130 0 1 {name=l105 lab=DB}
C {devices/lab_pin.sym} 2880 -100 0 0 {name=l106 lab=Q}
C {devices/lab_pin.sym} 2920 -70 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 2920 -100 0 1 {name=l108 lab=VSS}
T {= M24, DB} 2900 -50 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -300 0 0 {name=M27
W=1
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
C {devices/lab_pin.sym} 3120 -330 0 1 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 3080 -300 0 0 {name=l110 lab=QB}
C {devices/lab_pin.sym} 3120 -270 0 1 {name=l111 lab=DOUT}
C {devices/lab_pin.sym} 3120 -300 0 1 {name=l112 lab=VDD}
T {W 1u: DOUT into 30 fF} 3100 -250 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -100 0 0 {name=M28
W=0.5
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
C {devices/lab_pin.sym} 3120 -130 0 1 {name=l113 lab=DOUT}
C {devices/lab_pin.sym} 3080 -100 0 0 {name=l114 lab=QB}
C {devices/lab_pin.sym} 3120 -70 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 3120 -100 0 1 {name=l116 lab=VSS}
T {W 0.5u: DOUT into 30 fF} 3100 -50 0 0 0.25 0.25 {}
T {Input isolation: MI1, MI2 part the input pair's drains XP, XN from the latch sources YP, YN while CLK is low, so the two sides reset apart} -300 330 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MI1
W=1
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
C {devices/lab_pin.sym} 120 70 0 1 {name=l117 lab=YP}
C {devices/lab_pin.sym} 80 100 0 0 {name=l118 lab=CLK}
C {devices/lab_pin.sym} 120 130 0 1 {name=l119 lab=XP}
C {devices/lab_pin.sym} 120 100 0 1 {name=l120 lab=VSS}
T {W 1u L 0.15u: Ron under M3's, decision 0.1 ns slower; a 0.42/0.5 um switch kicks less but adds offset} -100 160 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MI2
W=1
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
C {devices/lab_pin.sym} 1020 70 0 1 {name=l121 lab=YN}
C {devices/lab_pin.sym} 980 100 0 0 {name=l122 lab=CLK}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l123 lab=XN}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l124 lab=VSS}
T {= MI1} 1000 150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 250 0 0 {name=M29
W=0.5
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
C {devices/lab_pin.sym} 120 220 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 80 250 0 0 {name=l126 lab=CLK}
C {devices/lab_pin.sym} 120 280 0 1 {name=l127 lab=YP}
C {devices/lab_pin.sym} 120 250 0 1 {name=l128 lab=VDD}
T {W 0.5u: as M9; with YP reset only through M3, two bench decisions failed at tt} -100 300 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 250 0 0 {name=M30
W=0.5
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
C {devices/lab_pin.sym} 1020 220 0 1 {name=l129 lab=VDD}
C {devices/lab_pin.sym} 980 250 0 0 {name=l130 lab=CLK}
C {devices/lab_pin.sym} 1020 280 0 1 {name=l131 lab=YN}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l132 lab=VDD}
T {= M29} 1000 300 0 0 0.25 0.25 {}
