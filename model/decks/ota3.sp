* model: OTA3's parameters in its integrator with the clocks held, for the modulator's Python model

.include benches/ota3_network.inc
* a second OTA3 whose outputs sources hold at VCM: its transconductance and largest output current
xotah vdd 0 hinp hinn hop hon hvcmc vbp vbpc vbnc ota3
.include model/decks/ota_params.inc
.end
