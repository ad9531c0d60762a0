* First integrator: y1 += a1 (x - v), a1 = Cs1 / Ci1 = 2 pF / 8 pF, OTA1 chopped at fs/2.
* Two drawn cells, int1_network (spice/int1_network.spice) and ota1, and the input chopper's clock
* retiming (chop_retime, a schematic leaf), joined here. The wires between the cells, and the outputs'
* run to the second integrator, keep estimated loads named CW*.

.subckt integrator1 VDD VSS VINP VINN VREFP VREFN VCMI VCM VBCM VBP VBPC VBNC
+ P1 P1B P2 P2B P1A P1AB P2A P2AB CH CHB D DB Y1P Y1N
xnet VDD VSS VINP VINN VREFP VREFN VCMI VCM VBCM P1 P1B P2 P2B P1A P1AB P2A P2AB CH CHB chi chib D DB
+ Y1P Y1N gp gn op on vcmc int1_network
* the input chopper's clocks: the divider's state retimed at the fall of P2A, so that the input chopper
* changes state before the output chopper, at the quiet end of the integration (chop_retime)
xchr VDD VSS P2A CHB chi chib chop_retime
xota VDD VSS gp gn op on vcmc VBP VBPC VBNC ota1
* OTA inputs: 40 um of metal 2 between the cells at 0.1 fF/um each way
CWgp gp VSS 4f
CWgn gn VSS 4f
* OTA outputs and VCMC: 40 um between the cells
CWop op VSS 4f
CWon on VSS 4f
CWvc vcmc VSS 4f
* input chopper clocks: 60 um from the retiming cell beside int1_network
CWchi chi VSS 6f
CWchib chib VSS 6f
* outputs to the second integrator: 150 um
CWyp Y1P VSS 15f
CWyn Y1N VSS 15f
.ends
