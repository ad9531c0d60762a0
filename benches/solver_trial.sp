* solver_trial: whole modulator from a supply ramp, DC input +0.3 FS, 101 clock cycles, solver from --at

.param xin = 0.3
* stage 2 runs in the fast mode only (CR-2)
.param cascade = speed
.param tstop = 't0 + 101 * tclk'
.include benches/modulator_stimulus.inc
.csparam tstop = {tstop}
.csparam t0 = {t0}
.csparam tclk = {tclk}
.csparam vdd_v = {vdd}
* solver: largest step in ns, charge floor in fC, relative tolerance, KLU (1) or Sparse 1.3 (0), truncation factor
.csparam tmax = {tmax_ns * 1e-9}
.csparam chgtol = {chgtol_fc * 1e-15}
.csparam reltol = {reltol}
.csparam klu = {klu}
.csparam trtol = {trtol}

* y1 and y2 at the strobes (P1's rise), the decision D, CLK
.save v(clk) v(xdut.p1) v(xdut.d) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the log then says "Using KLU as Direct Linear Solver"
if $&klu > 0
  option klu
end
option reltol=$&reltol
option chgtol=$&chgtol
option trtol=$&trtol
tran 1n $&tstop 0 $&tmax uic
let y1 = v(xdut.y1p) - v(xdut.y1n)
let y2 = v(xdut.y2p) - v(xdut.y2n)
let p1 = v(xdut.p1)
let d = v(xdut.d)
wrdata solver_trial.txt y1 y2 d p1 v(clk)
let npoints = length(time)
echo "time_points = $&npoints"
echo "t0_s = $&t0"
echo "tclk_s = $&tclk"
echo "vdd_v = $&vdd_v"
rusage tranpoints accept rejected traniter trantime
.endc
.end
