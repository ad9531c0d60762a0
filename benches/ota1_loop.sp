* ota1_loop: OTA1 loop gain with the clocks held, integration (P2) and sampling (P1) configurations

.include benches/ota1_network.inc
.include benches/ota_loop.inc
.end
