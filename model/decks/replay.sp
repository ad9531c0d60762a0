* model: transistor replay, the whole modulator in fast mode with the first integrator extracted

* -3 dBFS at fs/256 from cycle 1: one period over the 256 compared cycles (42 to 297)
.param amp = '10 ** (-3 / 20)'
* stage 2 runs in the fast mode only (CR-2)
.param cascade = speed

.include benches/modulator_sine.inc
.include benches/modulator_solver.inc

.param fsig = 'fclk / 256'
.param ncycle = 297
.param tstop = 't0 + ncycle * tclk + 10n'
.csparam tstop = {tstop}
.csparam t0 = {t0}
.csparam tclk = {tclk}
.csparam ncycle = {ncycle}

* the summing nodes give the charge state y1 - (sp - sn) for the chopper-swap fit; y2, y3 and D2 for stage 2's replay
.save v(vinp) v(vinn) v(xdut.d) v(xdut.y1p) v(xdut.y1n) v(xdut.p1a) v(xdut.p2a) v(xdut.ch) v(xdut.xint1.chi)
+ v(xdut.xint1.xnet.sp) v(xdut.xint1.xnet.sn) v(xdut.y2p) v(xdut.y2n) v(xdut.y3p) v(xdut.y3n) v(xdut.d2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n $&tstop 0 $&tmax uic
let x = v(vinp) - v(vinn)
let y1 = v(xdut.y1p) - v(xdut.y1n)
let d = v(xdut.d)
let p1a = v(xdut.p1a)
let p2a = v(xdut.p2a)
let ch = v(xdut.ch)
let chi = v(xdut.xint1.chi)
let sd = v(xdut.xint1.xnet.sp) - v(xdut.xint1.xnet.sn)
let y2 = v(xdut.y2p) - v(xdut.y2n)
let y3 = v(xdut.y3p) - v(xdut.y3n)
let d2 = v(xdut.d2)
wrdata replay.txt x y1 d p1a p2a ch chi sd y2 y3 d2
echo "t0_s = $&t0"
echo "tclk_s = $&tclk"
echo "ncycle = $&ncycle"
.endc
.end
