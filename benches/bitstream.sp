* bitstream: whole modulator from a supply ramp, DC input +0.3 FS, 300 clock cycles

.param xin = 0.3
* stage 2 runs in the fast mode only (CR-2)
.param cascade = speed
.param tstop = 't0 + 301 * tclk'
.include benches/modulator_stimulus.inc
.include benches/modulator_solver.inc
.csparam tstop = {tstop}
.csparam t0 = {t0}
.csparam tclk = {tclk}
.csparam cascade = {cascade}

* captures, decisions, choppers; y1, y2 and y3 for the plots
.save v(q) v(clk) v(dout) v(xdut.d) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.xint1.chi) v(xdut.ch)
+ v(q2) v(dout2) v(xdut.d2) v(xdut.y3p) v(xdut.y3n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n $&tstop 0 $&tmax uic
let y1 = v(xdut.y1p) - v(xdut.y1n)
let y2 = v(xdut.y2p) - v(xdut.y2n)
let y3 = v(xdut.y3p) - v(xdut.y3n)
wrdata bitstream.txt v(q) y1 y2 v(clk) v(dout) v(xdut.d) v(xdut.xint1.chi) v(xdut.ch) v(q2) v(dout2) v(xdut.d2) y3
echo "t0_s = $&t0"
echo "tclk_s = $&tclk"
echo "cascade = $&cascade"
.endc
.end
