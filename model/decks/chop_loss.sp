* model: the first integrator's state through each sampling phase (the chopper swap), in the running loop
* The whole modulator as in the replay (first integrator as signoff gives it), with its own input: a
* -6 dBFS sine at fs/64, so that y1 and the decisions take many combinations in 64 cycles. The loop makes
* its own decisions, so D changes in P1 as the comparator drives it. Written out: y1, the summing nodes'
* difference, D and P2A, from which the model takes the charge state y1 - (sp - sn) at the end of each
* integration phase and at the end of the next sampling phase (cycles 25 to 64; the supply ramp, the bias
* and both CMFB loops have settled by then).

.param amp = '10 ** (-6 / 20)'

.include benches/modulator_sine.inc

.param fsig = 'fclk / 64'
.param ncycle = 64
.param tstop = 't0 + ncycle * tclk + 10n'
.csparam tstop = {tstop}
.csparam t0 = {t0}
.csparam tclk = {tclk}
.csparam ncycle = {ncycle}

.save v(xdut.y1p) v(xdut.y1n) v(xdut.xint1.xnet.sp) v(xdut.xint1.xnet.sn) v(xdut.d) v(xdut.p2a)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n $&tstop uic
let y1 = v(xdut.y1p) - v(xdut.y1n)
let sd = v(xdut.xint1.xnet.sp) - v(xdut.xint1.xnet.sn)
let d = v(xdut.d)
let p2a = v(xdut.p2a)
wrdata chop_loss.txt y1 sd d p2a
echo "t0_s = $&t0"
echo "tclk_s = $&tclk"
echo "ncycle = $&ncycle"
.endc
.end
