* ota3_loop: OTA3 loop gain with the clocks held, integration (P2) and sampling (P1) configurations

.include benches/ota3_network.inc
.include benches/ota_loop.inc
.end
