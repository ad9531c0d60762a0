* ota2_loop: OTA2 loop gain with the clocks held, integration (P2) and sampling (P1) configurations

.include benches/ota2_network.inc
.include benches/ota_loop.inc
.end
