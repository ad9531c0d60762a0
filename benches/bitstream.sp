* bitstream: whole modulator from a supply ramp, DC input +0.3 FS, 300 clock cycles

.param xin = 0.3
.param tstop = 't0 + 301 * tclk'
.include benches/modulator_stimulus.inc
.include benches/modulator_solver.inc
.csparam tstop = {tstop}
.csparam t0 = {t0}
.csparam tclk = {tclk}

* capture, decision, choppers; y1 and y2 for the plots
.save v(q) v(clk) v(dout) v(xdut.d) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.xint1.chi) v(xdut.ch)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n $&tstop 0 $&tmax uic
let y1 = v(xdut.y1p) - v(xdut.y1n)
let y2 = v(xdut.y2p) - v(xdut.y2n)
wrdata bitstream.txt v(q) y1 y2 v(clk) v(dout) v(xdut.d) v(xdut.xint1.chi) v(xdut.ch)
echo "t0_s = $&t0"
echo "tclk_s = $&tclk"
.endc
.end
