* Second-order switched-capacitor delta-sigma modulator, one channel
* DOUT = 1 feeds back +VREF; CASCADE high runs stage 2 of the 2-1 cascade. Leaves come from the xschem netlists,
* the integrators from spice/.

.subckt modulator VDD VSS CLK SPEED CASCADE VINP VINN VREFP VREFN VCM VCMI IBIAS DOUT DOUT2

xclk VDD VSS CLK p1 p1b p2 p2b p1a p1ab p2a p2ab ch chb clock_gen
xbias VDD VSS IBIAS SPEED vbp vbpc vbnc vbcm bias

xint1 VDD VSS VINP VINN VREFP VREFN VCMI VCM vbcm vbp vbpc vbnc
+ p1 p1b p2 p2b p1a p1ab p2a p2ab ch chb d db y1p y1n integrator1

xint2 VDD VSS y1p y1n VREFP VREFN VCMI VCM vbcm vbp vbpc vbnc
+ p1 p1b p2 p2b p1a p1ab p2a p2ab d db y2p y2n integrator2

* strobes at the rise of P1 on the held y2
xcmp VDD VSS p1 y2p y2n d db DOUT comparator

* stage 2: its phases, bias lines and DOUT2 gated by CASCADE
xen VDD VSS CASCADE p1 p1b p2 p2b p1a p1ab p2a p2ab vbp vbpc vbnc vbcm dout2r
+ q1 q1b q2 q2b q1a q1ab q2a q2ab vbp3 vbpc3 vbnc3 vbcm3 en enb DOUT2 d d1g d1gb cascade_enable
xint3 VDD VSS y2p y2n VREFP VREFN VCMI VCM vbcm3 vbp3 vbpc3 vbnc3
+ q1 q1b q2 q2b q1a q1ab q2a q2ab d1g d1gb d2 d2b en enb y3p y3n integrator3
* comparator 2 strobes with comparator 1
xcmp2 VDD VSS q1 y3p y3n d2 d2b dout2r comparator

* wire load estimates
* phases run across both integrators: 400 um of metal 2 at 0.1 fF/um
CWp1 p1 VSS 40f
CWp1b p1b VSS 40f
CWp2 p2 VSS 40f
CWp2b p2b VSS 40f
CWp1a p1a VSS 40f
CWp1ab p1ab VSS 40f
CWp2a p2a VSS 40f
CWp2ab p2ab VSS 40f
* chopper clocks stay near the first integrator: 150 um
CWch ch VSS 15f
CWchb chb VSS 15f
* decision lines to both reference networks: 300 um
CWd d VSS 30f
CWdb db VSS 30f
* bias lines: 300 um
CWvbp vbp VSS 30f
CWvbpc vbpc VSS 30f
CWvbnc vbnc VSS 30f
CWvbcm vbcm VSS 30f
* stage 2 sits beside the second integrator: its phases 100 um, bias lines and decisions 50 um
CWq1 q1 VSS 10f
CWq1b q1b VSS 10f
CWq2 q2 VSS 10f
CWq2b q2b VSS 10f
CWq1a q1a VSS 10f
CWq1ab q1ab VSS 10f
CWq2a q2a VSS 10f
CWq2ab q2ab VSS 10f
CWvbp3 vbp3 VSS 5f
CWvbpc3 vbpc3 VSS 5f
CWvbnc3 vbnc3 VSS 5f
CWvbcm3 vbcm3 VSS 5f
CWd2 d2 VSS 5f
CWd2b d2b VSS 5f
CWd1g d1g VSS 5f
CWd1gb d1gb VSS 5f
.ends
