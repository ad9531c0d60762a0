* First integrator: y1 += a1 (x - v), a1 = Cs1 / Ci1 = 2 pF / 8 pF, OTA1 chopped at fs/2.
* Two drawn cells, int1_network (spice/int1_network.spice) and ota1, joined here. The wires between
* the two cells, and the outputs' run to the second integrator, keep estimated loads named CW*.

.subckt integrator1 VDD VSS VINP VINN VREFP VREFN VCMI VCM VBCM VBP VBPC VBNC
+ P1 P1B P2 P2B P1A P1AB P2A P2AB CH CHB D DB Y1P Y1N
xnet VDD VSS VINP VINN VREFP VREFN VCMI VCM VBCM P1 P1B P2 P2B P1A P1AB P2A P2AB CH CHB D DB
+ Y1P Y1N gp gn op on vcmc int1_network
xota VDD VSS gp gn op on vcmc VBP VBPC VBNC ota1
* OTA inputs: 40 um of metal 2 between the cells at 0.1 fF/um each way
CWgp gp VSS 4f
CWgn gn VSS 4f
* OTA outputs and VCMC: 40 um between the cells
CWop op VSS 4f
CWon on VSS 4f
CWvc vcmc VSS 4f
* outputs to the second integrator: 150 um
CWyp Y1P VSS 15f
CWyn Y1N VSS 15f
.ends
