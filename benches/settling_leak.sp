* settling_leak: charge that the first integrator's top-plate reset switches pass while open, during the largest step

* Corner crossings only (make crossings). The settling sequence of the shared netlist, with a copy of the
* first integrator whose two reset switches (P1A, top plate to VCMI) each have a 0 V source in series.
* The copy is made by the Makefile from spice/int1_network.spice (build/crossings/int1_network_probe.spice).
* While the top plates and summing nodes swing below ground in the first nanoseconds of the integration,
* the open nMOS of each reset switch conducts (its gate at 0 V is above the lower terminal); its charge
* over the first 38 ns is given in ppm of Cs1 x 1 V (2 pC), each side and their difference, which is
* what the differential output sees.

.include benches/settling.inc

xint1 vdd 0 vinp vinn vrefp vrefn vcmi vcm vbcm vbp vbpc vbnc
+ p1 p1b p2 p2b p1a p1ab p2a p2ab ch chb d db y1p y1n integrator1_probe
.subckt integrator1_probe VDD VSS VINP VINN VREFP VREFN VCMI VCM VBCM VBP VBPC VBNC
+ P1 P1B P2 P2B P1A P1AB P2A P2AB CH CHB D DB Y1P Y1N
xnet VDD VSS VINP VINN VREFP VREFN VCMI VCM VBCM P1 P1B P2 P2B P1A P1AB P2A P2AB CH CHB chi chib D DB
+ Y1P Y1N gp gn op on vcmc int1_network_probe
xota VDD VSS gp gn op on vcmc VBP VBPC VBNC ota1
xchr VDD VSS P2A CHB chi chib chop_retime
CWchi chi VSS 6f
CWchib chib VSS 6f
.ends
.include build/crossings/int1_network_probe.spice

.save v(p2a) i(v.xint1.xnet.vlkp) i(v.xint1.xnet.vlkn)

.control
set num_threads=1
foreach start 1 0
  alterparam d22 = $start
  reset
  tran 0.05n $&tstop uic
  let half = vsupply / 2
  let tfrom = tm + tclk / 4
  meas tran tbegin when v(p2a) = half rise = 1 td = $&tfrom
  let t38 = tbegin + 38n
  meas tran qp integ i(v.xint1.xnet.vlkp) from = $&tbegin to = $&t38
  meas tran qn integ i(v.xint1.xnet.vlkn) from = $&tbegin to = $&t38
  let lp = qp / 2e-12 * 1e6
  let ln = qn / 2e-12 * 1e6
  let ld = abs(lp - ln)
  echo "start d22 = $start: reset leak p $&lp ppm, n $&ln ppm, difference $&ld ppm of Cs1 x 1 V"
  set lp_$start = "$&lp"
  set ln_$start = "$&ln"
  set ld_$start = "$&ld"
end
let sides = vector(4)
let diffs = vector(2)
let sides[0] = abs($lp_1)
let sides[1] = abs($ln_1)
let sides[2] = abs($lp_0)
let sides[3] = abs($ln_0)
let diffs[0] = $ld_1
let diffs[1] = $ld_0
let side_max = vecmax(sides)
let diff_max = vecmax(diffs)
echo "reset_leak_side_ppm = $&side_max"
echo "reset_leak_difference_ppm = $&diff_max"
.endc
.end
