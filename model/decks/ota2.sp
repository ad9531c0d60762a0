* model: OTA2's parameters in its integrator with the clocks held, for the modulator's Python model

.include benches/ota2_network.inc
* a second OTA2 whose outputs sources hold at VCM: its transconductance and largest output current
xotah vdd 0 hinp hinn hop hon hvcmc vbp vbpc vbnc ota2
.include model/decks/ota_params.inc
.end
