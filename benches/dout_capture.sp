* dout_capture: DOUT's capture over the first 80 cycles of the transistor spectrum's stimulus
* (make dout-capture, outside CI; fast mode, tt, first integrator extracted). The same tone as the
* spectrum bench (bin 13 of 8192, -3 dBFS, from cycle 1), the same DOUT load and the same step limit
* (tran 1n), so its time points are those of the spectrum run's first 80 cycles. Two parameters, set
* from the command line, tell a circuit's result from the solver's: tmax_ns (--at tmax_ns=1) is the
* solver's largest step, 1 ns as in every whole-modulator bench, and chgtol_fc (--at chgtol_fc=10)
* the charge floor of its truncation-error control in fC, ngspice's default 10 fC. The load's internal
* nodes hold a few fC, under that floor, so with the defaults their transitions are not under step
* control; tmax_ns=0.02 or chgtol_fc=0.1 puts them under it. The deck saves CLK and DOUT at
* the load, the load's internal nodes and the decision D, writes every time point (dout_capture.txt)
* and counts, cycle by cycle, the changes of the load's output in each half of the cycle and the
* captured bits that differ from the loop's decisions.

.param ncyc = 80
.param nfft = 8192
.param kbin = 13
.param amp = '10 ** (-3 / 20)'

.include benches/modulator_sine.inc

.param fsig = 'kbin * fclk / nfft'
.param tstop = 't0 + (ncyc + 1) * tclk'
.csparam tstop = {tstop}
.csparam t0 = {t0}
.csparam tclk = {tclk}
.csparam ncyc = {ncyc}
.csparam tmax = {tmax_ns * 1e-9}
.csparam chgtol = {chgtol_fc * 1e-15}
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
wrdata dout_capture.txt v(clk) v(dout) v(q) v(xdut.d) ckn ckp master slave
let npoints = length(time)
echo "time_points = $&npoints"
* Cycle k runs from CLK's rise at t0 + (k - 1) tclk; CLK falls half a cycle later. The load's output is
* read 2 ns before CLK's rise, 2 ns before its fall and 2 ns before the next rise: a change between the
* first two reads happened in the half cycle after CLK's rise, one between the last two in the half
* after its fall. The load takes DOUT at CLK's fall (the architecture, Timing of the outputs), so every
* change must lie in the half after the fall. The decision of cycle k is D in the middle of its P2,
* three quarters into the cycle; the output read at the same time holds the bit taken at CLK's fall in
* cycle k and must equal it. A read within 10 % of the supply of the threshold leaves its cycle
* undecided; the run counts for nothing unless undecided_cycles is 0.
let after_rise = 0
let after_fall = 0
let mismatches = 0
let undecided = 0
let k = 1
while k <= ncyc
  let tr = t0 + (k - 1) * tclk
  let ta = tr - 2n
  let tb = tr + 0.5 * tclk - 2n
  let tc = tr + tclk - 2n
  let te = tr + 0.75 * tclk
  meas tran qa find v(q) at = $&ta
  meas tran qb find v(q) at = $&tb
  meas tran qc find v(q) at = $&tc
  meas tran qe find v(q) at = $&te
  meas tran de find v(xdut.d) at = $&te
  let near = (abs(qa - vth) lt 0.2 * vth) + (abs(qb - vth) lt 0.2 * vth) + (abs(qc - vth) lt 0.2 * vth)
  let near = near + (abs(qe - vth) lt 0.2 * vth) + (abs(de - vth) lt 0.2 * vth)
  if near gt 0
    let undecided = undecided + 1
    echo "cycle $&k: a read lies within 10 % of the supply of its threshold, undecided"
  end
  if (qa gt vth) ne (qb gt vth)
    let after_rise = after_rise + 1
    echo "cycle $&k: output changed in the half cycle after CLK's rise"
  end
  if (qb gt vth) ne (qc gt vth)
    let after_fall = after_fall + 1
  end
  if (qe gt vth) ne (de gt vth)
    let mismatches = mismatches + 1
    echo "cycle $&k: output $&qe V against the decision $&de V"
  end
  let k = k + 1
end
echo "changes_after_rise = $&after_rise"
echo "changes_after_fall = $&after_fall"
echo "bit_mismatches = $&mismatches"
echo "undecided_cycles = $&undecided"
echo "t0_s = $&t0"
echo "tclk_s = $&tclk"
.endc
.end
