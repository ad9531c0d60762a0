* power: supply power of the running modulator, references excluded, averaged over cycles 21 to 120

* stage 2 runs in the fast mode only (CR-2)
.param cascade = speed
.include benches/power.inc
.end
