* int3_caps: stage 2's capacitors, drawn as one cell (layout/int3_caps.tcl)

.subckt int3_caps TP TN SBP SBN RBP RBN RAP RAN GN GP OP ON VSS
* Cs3, 1 unit a side
xcsp TP SBP sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcsn TN SBN sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
* Cr3b, 1 unit a side: with Ci3, stage 2's feedback coefficient
xcrbp TP RBP sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcrbn TN RBN sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
* Cr3a, an eighth of a unit a side: the kit's C = 2 fF/um^2 (W + 0.15 um) (L + 0.15 um) at typical
* passives gives 62.0 fF here against a unit's 496.1 fF; the 0.15 um edge term moves the ratio 2 % at the corners
xcrap TP RAP sky130_fd_pr__cap_mim_m3_1 W=5.42 L=5.42 MF=1
xcran TN RAN sky130_fd_pr__cap_mim_m3_1 W=5.42 L=5.42 MF=1
* Ci3, 4 units a side
xcip1 GN OP sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcip2 GN OP sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcip3 GN OP sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcip4 GN OP sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcin1 GP ON sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcin2 GP ON sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcin3 GP ON sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcin4 GP ON sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
.ends
