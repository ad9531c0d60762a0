* power: supply power of the running modulator, references excluded, averaged over cycles 21 to 120

.param xin = 0.3
.param tstop = 't0 + 120 * tclk'
.include benches/modulator_stimulus.inc
.include benches/modulator_solver.inc
.csparam tstop = {tstop}
.csparam t0 = {t0}
.csparam tclk = {tclk}
.csparam vsupply = {vdd}

.save i(vdd)

.control
set num_threads=1
tran 1n $&tstop 0 $&tmax uic
let tfrom = t0 + 20 * tclk
meas tran iavg avg i(vdd) from = $&tfrom to = $&tstop
let power_mw = -iavg * vsupply * 1e3
echo "power_mw = $&power_mw"
.endc
