* int1_network: everything of the first integrator around OTA1, drawn as one cell (layout/int1_network.tcl).
* The loop benches break the loop at its OTA ports. Capacitors are 0.5 pF cap_mim_m3_1 units
* (W = L = 15.6 um), one instance each, top plate (c0) on the high-impedance side. No wire loads here:
* the drawn cell's extraction carries its own wiring.
.subckt int1_network VDD VSS VINP VINN VREFP VREFN VCMI VCM VBCM P1 P1B P2 P2B P1A P1AB P2A P2AB
+ CH CHB CHI CHIB D DB Y1P Y1N GP GN OP ON VCMC

* reference switches and matched P1 drivers
xref VDD VSS P1 P2 D DB VREFP VREFN bp bn p1g p1gb p2g p2gb reference_switches WN=16 WP=64

* input sampling switches
xsinp VINP bp p1g p1gb VDD VSS tgate WN=8 WP=16
xsinn VINN bn p1g p1gb VDD VSS tgate WN=8 WP=16

* Cs1, 4 units a side
xcsp1 tp bp sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcsp2 tp bp sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcsp3 tp bp sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcsp4 tp bp sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcsn1 tn bn sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcsn2 tn bn sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcsn3 tn bn sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcsn4 tn bn sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1

* top-plate switches: reset to VCMI on the early phase, onto the summing node in P2A
* The reset switches are a tgate with a standard-Vt nMOS (10/0.15: 0.45 V with VDD - 0.45 V of drive
* even at ss_cold), because while the top plate sits below ground at the start of the integration a
* low-Vt nMOS leaks up to 128 ppm of Cs1 x 1 V at the fast and hot crossing; this one leaks 18 ppm.
* The pMOS (lvt 4/0.35) is the tgate's, for charge balance.
xtrpn tp P1A VCMI VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xtrpp tp P1AB VCMI VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xtrnn tn P1A VCMI VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xtrnp tn P1AB VCMI VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
xtsp tp sp P2A P2AB VDD VSS tgate WN=10 WP=4
xtsn tn sn P2A P2AB VDD VSS tgate WN=10 WP=4

* input chopper: CHI high puts sp on the inverting input. Its clocks change state at the fall of P2A, while the
* summing nodes are equal; the output chopper's CH, CHB follow after the next rise of P1 (chop_retime)
xchin VDD VSS CHI CHIB sp sn GN GP chopper WN=4 WP=4

* CMFB; the output chopper and Ci1 are OTA1's whole load
xcmfb VDD VSS P1 P1B P2 P2B OP ON VCM VBCM VCMC cmfb

* output chopper: CH high puts op on Y1P
xchout VDD VSS CH CHB OP ON Y1P Y1N chopper WN=80 WP=120

* Ci1, 16 units a side, from the summing node to the output
xcip1 sp Y1P sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcip2 sp Y1P sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcip3 sp Y1P sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcip4 sp Y1P sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcip5 sp Y1P sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcip6 sp Y1P sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcip7 sp Y1P sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcip8 sp Y1P sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcip9 sp Y1P sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcip10 sp Y1P sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcip11 sp Y1P sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcip12 sp Y1P sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcip13 sp Y1P sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcip14 sp Y1P sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcip15 sp Y1P sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcip16 sp Y1P sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcin1 sn Y1N sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcin2 sn Y1N sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcin3 sn Y1N sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcin4 sn Y1N sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcin5 sn Y1N sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcin6 sn Y1N sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcin7 sn Y1N sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcin8 sn Y1N sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcin9 sn Y1N sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcin10 sn Y1N sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcin11 sn Y1N sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcin12 sn Y1N sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcin13 sn Y1N sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcin14 sn Y1N sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcin15 sn Y1N sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcin16 sn Y1N sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
.ends
