* Stage-2 integrator of the 2-1 cascade: y3 += 0.25 y2 - v1 / 32 - 0.25 v2
* Cs3, Cr3b and Ci3 are 1, 1 and 4 units of int2's 0.5 pF MIM, so Cs3 / Ci3 holds (CR-4); EN high runs the stage

.subckt integrator3 VDD VSS Y2P Y2N VREFP VREFN VCMI VCM VBCM VBP VBPC VBNC P1 P1B P2 P2B P1A P1AB P2A P2AB
+ D1 D1B D2 D2B EN ENB Y3P Y3N
* EN has no load here: the holds need only ENB
xnet VDD VSS Y2P Y2N VREFP VREFN VCMI VCM VBCM P1 P1B P2 P2B P1A P1AB P2A P2AB D1 D1B D2 D2B ENB
+ gp gn Y3P Y3N vcmc int3_network
xota VDD VSS gp gn Y3P Y3N vcmc VBP VBPC VBNC ota3
.ends

* everything around OTA3: OP, ON are the outputs and GN, GP the summing nodes
.subckt int3_network VDD VSS Y2P Y2N VREFP VREFN VCMI VCM VBCM P1 P1B P2 P2B P1A P1AB P2A P2AB
+ D1 D1B D2 D2B ENB GP GN OP ON VCMC

* reference switches for Cr3a (D1) and Cr3b (D2), each with its matched P1, P2 drivers
xref1 VDD VSS P1 P2 D1 D1B VREFP VREFN rap ran p1ga p1gab p2ga p2gab reference_switches WN=1 WP=2
xref2 VDD VSS P1 P2 D2 D2B VREFP VREFN rbp rbn p1g p1gb p2g p2gb reference_switches WN=5 WP=16

* Cs3 bottom plates: y2 in P1, VCM in P2; half of Cs2's switches for half its capacitance
xssp Y2P sbp p1g p1gb VDD VSS tgate WN=6 WP=12
xssn Y2N sbn p1g p1gb VDD VSS tgate WN=6 WP=12
xsvp sbp VCM p2g p2gb VDD VSS tgate WN=6 WP=12
xsvn sbn VCM p2g p2gb VDD VSS tgate WN=6 WP=12

* Cr3b bottom plates: VCM in P1, references in P2; as Cr2
xsrp rbp VCM p1g p1gb VDD VSS tgate WN=5 WP=16
xsrn rbn VCM p1g p1gb VDD VSS tgate WN=5 WP=16

* Cr3a bottom plates: as Cr3b at an eighth of the width, for an eighth of the capacitance
xsap rap VCM p1ga p1gab VDD VSS tgate WN=1 WP=2
xsan ran VCM p1ga p1gab VDD VSS tgate WN=1 WP=2

* Cs3, Cr3b, Cr3a and Ci3, drawn in common centroid
xcaps tp tn sbp sbn rbp rbn rap ran GN GP OP ON VSS int3_caps

* top-plate switches, as int2's; the p side sums onto GN, the inverting input
xtrp tp VCMI P1A P1AB VDD VSS tgate WN=5 WP=2
xtrn tn VCMI P1A P1AB VDD VSS tgate WN=5 WP=2
xtsp tp GN P2A P2AB VDD VSS tgate WN=5 WP=2
xtsn tn GP P2A P2AB VDD VSS tgate WN=5 WP=2

* OTA3 loads, 0.5 pF a side: half of OTA2's for half its gm, so the crossings stay as OTA2's
xclp OP VSS sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcln ON VSS sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcmfb VDD VSS P1 P1B P2 P2B OP ON VCM VBCM VCMC cmfb3

* stage off (ENB high): outputs, summing nodes and VCMC held at VSS; EN high leaves them off
* Standard Vt: a summing node dips below ground at the integration kick, which a low-Vt nMOS would leak.
* outputs: 1/0.15 um, under 1 kohm against 2.5 pF, so they reach VSS within ns of ENB
xhop OP ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xhon ON ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
* summing nodes and VCMC: minimum width, long, for the least leakage and junction
xhgn GN ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xhgp GP ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xhcm VCMC ENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0

* wire load estimates outside int3_caps; its extraction gives the top and bottom plates' wiring,
* so only the runs on to OTA3, the switches and comparator 2 stay here
* summing nodes: 40 um of metal 2 at 0.1 fF/um, as int2 (Ci3 is as large as Ci2)
CWgn GN VSS 4f
CWgp GP VSS 4f
* outputs, on to comparator 2: 100 um
CWop OP VSS 10f
CWon ON VSS 10f
.ends
