* OTA3 in its integrator, the network side of ota3_loop

* stage 2 on (ENB low); D1 and D2 both take the bench's held D
venb enb 0 0

* second integrator of the cascade around OTA3; y2 comes from OTA2's held output
vy2p y2ps 0 0.9
vy2n y2ns 0 0.9
ry2p y2ps y2p 200
ry2n y2ns y2n 200
xnet vdd 0 y2p y2n vrefp vrefn vcmi vcm vbcm p1 p1b p2 p2b p1a p1ab p2a p2ab d db d db enb
+ gp gn opn onn vcmcn int3_network
vnoise gp gpo dc 0 ac 0
xota vdd 0 gpo gn op on vcmco vbp vbpc vbnc ota3

* comparator 2 on y3, strobed by P1 as in the loop
xcmp vdd 0 p1 opn onn dc dbc doutc comparator

.include spice/integrator3.spice
