* power with CASCADE low: as the power bench, stage 2 off

.param cascade = 0
.include benches/power.inc
.end
