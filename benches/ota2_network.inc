* OTA2 in its integrator, loaded by stage 2, the network side of the loop benches (ota2_loop and the model's OTA deck)

* second integrator around OTA2; y1 comes from OTA1 through its output chopper
vy1p y1ps 0 0.9
vy1n y1ns 0 0.9
ry1p y1ps y1p 200
ry1n y1ns y1n 200
xnet vdd 0 y1p y1n vrefp vrefn vcmi vcm vbcm p1 p1b p2 p2b p1a p1ab p2a p2ab d db
+ gp gn opn onn vcmcn int2_network
vnoise gp gpo dc 0 ac 0
xota vdd 0 gpo gn op on vcmco vbp vbpc vbnc ota2

* comparator on y2, strobed by P1 as in the loop
xcmp vdd 0 p1 opn onn dc dbc doutc comparator

* stage 2 running (CASCADE high): Cs3 samples y2 in P1; stage 2's bias lines as the gate passes them
ven en 0 {vdd}
venb enb 0 0
xint3 vdd 0 opn onn vrefp vrefn vcmi vcm vbcm vbp vbpc vbnc p1 p1b p2 p2b p1a p1ab p2a p2ab d db d db en enb
+ y3p y3n integrator3

.include spice/integrator2.spice
.include spice/integrator3.spice
