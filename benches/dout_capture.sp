* dout_capture: DOUT at its capture edge over the first 80 cycles of the transistor spectrum's stimulus

* the spectrum bench's tone (bin 13 of 8192, -3 dBFS, from cycle 1) and DOUT load
.param ncyc = 80
.param nfft = 8192
.param kbin = 13
.param amp = '10 ** (-3 / 20)'
* stage 2 runs in the fast mode only (CR-2)
.param cascade = speed

.include benches/modulator_sine.inc

.param fsig = 'kbin * fclk / nfft'
.param tstop = 't0 + (ncyc + 1) * tclk'
.csparam tstop = {tstop}
.csparam t0 = {t0}
.csparam tclk = {tclk}
.csparam ncyc = {ncyc}
* the solver's largest step (1 ns as in every whole-modulator bench) and its charge floor (10 fC by
* default), set from the command line; the load's nodes hold a few fC, under the default floor
.csparam tmax = {tmax_ns * 1e-9}
.csparam chgtol = {chgtol_fc * 1e-15}
.csparam vsupply = {vdd}
.csparam vth = {0.5 * vdd}

* the DOUT load's internal nodes, named as in the kit's netlist of sky130_fd_sc_hd__dfrtn_1:
* a_27_47# CLK inverted, a_193_47# CLK again (the two latches' clocks), a_448_47# D inverted,
* a_543_47# master latch, a_761_289# master output, a_1108_47# slave latch, a_1283_21# slave output
.save v(clk) v(dout) v(q) v(xdut.d)
+ v(xff.a_27_47#) v(xff.a_193_47#) v(xff.a_448_47#) v(xff.a_543_47#) v(xff.a_761_289#)
+ v(xff.a_1108_47#) v(xff.a_1283_21#)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option chgtol=$&chgtol
tran 1n $&tstop 0 $&tmax uic
let ckn = v(xff.a_27_47#)
let ckp = v(xff.a_193_47#)
let master = v(xff.a_761_289#)
let slave = v(xff.a_1108_47#)
* every time point, for DOUT's window check (benches/bitstream_mean.py, make dout-capture)
wrdata dout_capture.txt v(clk) v(dout) v(q) v(xdut.d) ckn ckp master slave
let npoints = length(time)
echo "time_points = $&npoints"
* the load's output changes, for information: read 2 ns before CLK's rise, its fall and the next rise
let after_rise = 0
let after_fall = 0
let k = 1
while k <= ncyc
  let tr = t0 + (k - 1) * tclk
  let ta = tr - 2n
  let tb = tr + 0.5 * tclk - 2n
  let tc = tr + tclk - 2n
  meas tran qa find v(q) at = $&ta
  meas tran qb find v(q) at = $&tb
  meas tran qc find v(q) at = $&tc
  if (qa gt vth) ne (qb gt vth)
    let after_rise = after_rise + 1
    echo "cycle $&k: the load's output changed in the half cycle after CLK's rise"
  end
  if (qb gt vth) ne (qc gt vth)
    let after_fall = after_fall + 1
  end
  let k = k + 1
end
echo "load_changes_after_rise = $&after_rise"
echo "load_changes_after_fall = $&after_fall"
echo "t0_s = $&t0"
echo "tclk_s = $&tclk"
echo "vdd_v = $&vsupply"
.endc
.end
