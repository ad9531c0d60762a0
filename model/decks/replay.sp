* model: transistor replay, the whole modulator in fast mode with the first integrator extracted
* A -3 dBFS sine at fs/256 (one period over the 256 compared cycles) from cycle 1; 297 cycles: the supply
* ramp and 40 cycles start the bias and both CMFB loops, y1 at the end of cycle 41 is the replay's start
* and cycles 42 to 297 are compared. Only the nodes that the replay reads are saved: the input, y1, the
* decision D, P1A and P2A (the sampling and integration instants), CH (the chopping state) and the first
* integrator's summing nodes, whose difference gives the charge state y1 - (sp - sn) through each
* sampling phase, from which the model fits the loss at each chopper swap (params.hold_fit).

.param amp = '10 ** (-3 / 20)'

.include benches/modulator_sine.inc

.param fsig = 'fclk / 256'
.param ncycle = 297
.param tstop = 't0 + ncycle * tclk + 10n'
.csparam tstop = {tstop}
.csparam t0 = {t0}
.csparam tclk = {tclk}
.csparam ncycle = {ncycle}

.save v(vinp) v(vinn) v(xdut.d) v(xdut.y1p) v(xdut.y1n) v(xdut.p1a) v(xdut.p2a) v(xdut.ch)
+ v(xdut.xint1.xnet.sp) v(xdut.xint1.xnet.sn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n $&tstop uic
let x = v(vinp) - v(vinn)
let y1 = v(xdut.y1p) - v(xdut.y1n)
let d = v(xdut.d)
let p1a = v(xdut.p1a)
let p2a = v(xdut.p2a)
let ch = v(xdut.ch)
let sd = v(xdut.xint1.xnet.sp) - v(xdut.xint1.xnet.sn)
wrdata replay.txt x y1 d p1a p2a ch sd
echo "t0_s = $&t0"
echo "tclk_s = $&tclk"
echo "ncycle = $&ncycle"
.endc
.end
