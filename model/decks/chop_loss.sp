* model: the first integrator's chopper-swap loss, a short run of the whole modulator in fast mode

* -6 dBFS at fs/32, so y1 and the decisions take many combinations within the 40 cycles
.param amp = '10 ** (-6 / 20)'
* stage 2 runs in the fast mode only (CR-2)
.param cascade = speed

.include benches/modulator_sine.inc
.include benches/modulator_solver.inc

.param fsig = 'fclk / 32'
.param ncycle = 40
.param tstop = 't0 + ncycle * tclk + 10n'
.csparam tstop = {tstop}
.csparam t0 = {t0}
.csparam tclk = {tclk}
.csparam ncycle = {ncycle}

.save v(vinp) v(vinn) v(xdut.d) v(xdut.y1p) v(xdut.y1n) v(xdut.p1a) v(xdut.p2a) v(xdut.ch) v(xdut.xint1.chi)
+ v(xdut.xint1.xnet.sp) v(xdut.xint1.xnet.sn)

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
wrdata chop_loss.txt x y1 d p1a p2a ch chi sd
echo "t0_s = $&t0"
echo "tclk_s = $&tclk"
echo "ncycle = $&ncycle"
.endc
.end
