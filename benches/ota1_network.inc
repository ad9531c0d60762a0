* OTA1 in its integrator, the network side of the loop benches (ota1_loop and the model's OTA deck)

* first integrator around OTA1; y1 carries the second integrator's sampling path. With the clocks held,
* the input chopper's clocks (CHI, CHIB) are CH and CHB, the state that both choppers share in a phase
xnet vdd 0 vinp vinn vrefp vrefn vcmi vcm vbcm p1 p1b p2 p2b p1a p1ab p2a p2ab ch chb ch chb d db
+ y1p y1n gp gn opn onn vcmcn int1_network
vnoise gp gpo dc 0 ac 0
xota vdd 0 gpo gn op on vcmco vbp vbpc vbnc ota1

* second integrator's sampling path on y1: switch, Cs2 and its top-plate reset
xref2 vdd 0 p1 p2 d db vrefp vrefn rbp rbn p1g2 p1gb2 p2g2 p2gb2 reference_switches WN=5 WP=16
xs2p y1p s2bp p1g2 p1gb2 vdd 0 tgate WN=12 WP=24
xs2n y1n s2bn p1g2 p1gb2 vdd 0 tgate WN=12 WP=24
xc2p1 s2tp s2bp sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xc2p2 s2tp s2bp sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xc2n1 s2tn s2bn sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xc2n2 s2tn s2bn sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xt2p s2tp vcmi p1a p1ab vdd 0 tgate WN=5 WP=2
xt2n s2tn vcmi p1a p1ab vdd 0 tgate WN=5 WP=2

* wires between the two drawn cells, the estimates of the integrator1 level
cwgp gp 0 4f
cwgn gn 0 4f
cwop opn 0 4f
cwon onn 0 4f
cwvc vcmcn 0 4f
cwyp y1p 0 15f
cwyn y1n 0 15f
