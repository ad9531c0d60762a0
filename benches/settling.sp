* settling: first integrator, largest step (+FS input against -VREF feedback), from y1 near 0 V and near -0.5 V, real clock generator, second integrator as its load

* The sequence, its parameters and the load are in the shared netlist, whose comments explain them.
.include benches/settling.inc

xint1 vdd 0 vinp vinn vrefp vrefn vcmi vcm vbcm vbp vbpc vbnc
+ p1 p1b p2 p2b p1a p1ab p2a p2ab ch chb d db y1p y1n integrator1
.include spice/integrator1.spice

* Inner nets of int1_network's reference_switches go by their extracted names (xref_den): the bench
* runs on the drawn cell's extraction, where the hierarchy is flat.
.save v(y1p) v(y1n) v(p1a) v(p1ab) v(p2a) v(p2ab) v(vinp) v(vinn) v(xint1.xnet.bp) v(xint1.xnet.bn)
+ v(xint1.xnet.p1g) v(xint1.xnet.p1gb) v(xint1.xnet.xref_den) v(xint1.xnet.xref_denb)
+ v(xint1.xnet.xref_dben) v(xint1.xnet.xref_dbenb) v(xint1.xnet.sp) v(xint1.xnet.sn)

.include benches/transient_options.inc

.control
set num_threads=1

* one transient from each start, the worst (y1 near -0.5 V, d22 = 1) first; the one near 0 V runs last,
* and every figure after the loop comes from it
foreach start 1 0
  alterparam d22 = $start
  reset
  * 50 ps steps only where the bench reads: from 20 ns before cycle 23 (P2A's high time, the sampling
  * error and the non-overlap of cycles 23 and 24) to 50 ns into P2 of cycle 24 (the 38 ns reading and
  * the summing nodes), and from 240 ns into that P2 to the end (the drift and final readings at 250 and
  * 290 ns). Elsewhere nostepsizelimit bounds the step by (tstop - tout) / 50, about 9 ns in the fast
  * mode, and the truncation error bounds it further. A stop pauses the run at each change, TRANinit
  * takes the new bound on resume, and output starts at tout. delete all clears the stop just met (and
  * the .save entry, which the running output keeps and the next reset restores).
  let tout = tm - tclk - 20n
  let tcoarse = tm + 0.5 * tclk + 50n
  let tfine = tm + 0.5 * tclk + 240n
  set nostepsizelimit
  stop when time > $&tout
  tran 0.05n $&tstop $&tout uic
  unset nostepsizelimit
  delete all
  stop when time > $&tcoarse
  resume
  set nostepsizelimit
  delete all
  stop when time > $&tfine
  resume
  unset nostepsizelimit
  delete all
  resume
  let tshort = tstop - time[length(time) - 1]
  echo "run ended short of tstop by $&tshort s"
  if tshort > 1n
    echo "settling bench: the transient ended $&tshort s before its end: no figures"
    quit 1
  end
  let half = vsupply / 2
  let y1 = v(y1p) - v(y1n)
  let tfrom = tm + tclk / 4
  meas tran tbegin when v(p2a) = half rise = 1 td = $&tfrom
  let t38 = tbegin + 38n
  let tfinal = tbegin + 290n
  let tdrift = tbegin + 250n
  meas tran yinit find y1 at = $&tbegin
  meas tran y38 find y1 at = $&t38
  meas tran yfinal find y1 at = $&tfinal
  meas tran ydrift find y1 at = $&tdrift
  meas tran spmin min v(xint1.xnet.sp) from = $&tbegin to = $&t38
  meas tran spmax max v(xint1.xnet.sp) from = $&tbegin to = $&t38
  meas tran snmin min v(xint1.xnet.sn) from = $&tbegin to = $&t38
  meas tran snmax max v(xint1.xnet.sn) from = $&tbegin to = $&t38
  let target = -0.5 * $start
  if abs(yinit - target) > 0.1
    echo "settling bench: y1 started at $&yinit V, not near $&target V: no figures"
    quit 1
  end
  let step = yfinal - yinit
  let err = 100 * abs(y38 - yfinal) / abs(step)
  let drift = 100 * abs(ydrift - yfinal) / abs(step)
  echo "summing nodes, start d22 = $start, first 38 ns: sp $&spmin to $&spmax V, sn $&snmin to $&snmax V"
  set yinit_$start = "$&yinit"
  set step_$start = "$&step"
  set err_$start = "$&err"
  set drift_$start = "$&drift"
  set spmin_$start = "$&spmin"
  set snmin_$start = "$&snmin"
  set spmax_$start = "$&spmax"
  set snmax_$start = "$&snmax"
end
let vin = v(vinp) - v(vinn)
let sampled = v(xint1.xnet.bp) - v(xint1.xnet.bn)
echo "start_m05_v = $yinit_1"
echo "step_from_m05_v = $step_1"
echo "error_from_m05_pct = $err_1"
echo "start_0_v = $yinit_0"
echo "step_from_0_v = $step_0"
echo "error_from_0_pct = $err_0"

* the worse of the two starts
let errs = vector(2)
let errs[0] = $err_0
let errs[1] = $err_1
let error_pct = vecmax(errs)
let drifts = vector(2)
let drifts[0] = $drift_0
let drifts[1] = $drift_1
let drift_pct = vecmax(drifts)
let lows = vector(4)
let lows[0] = $spmin_0
let lows[1] = $snmin_0
let lows[2] = $spmin_1
let lows[3] = $snmin_1
let highs = vector(4)
let highs[0] = $spmax_0
let highs[1] = $snmax_0
let highs[2] = $spmax_1
let highs[3] = $snmax_1
let sum_min = vecmin(lows)
let sum_max = vecmax(highs)
echo "error_pct = $&error_pct"
echo "final_drift_pct = $&drift_pct"
echo "summing_min_v = $&sum_min"
echo "summing_max_v = $&sum_max"

* P2A high time in cycle 23, a normal cycle
let t23 = tm - tclk
let t23p2 = t23 + tclk / 4
meas tran p2a_rise23 when v(p2a) = half rise = 1 td = $&t23p2
meas tran p2a_fall23 when v(p2a) = half fall = 1 td = $&p2a_rise23
let p2a_high_ns = (p2a_fall23 - p2a_rise23) * 1e9
echo "p2a_high_ns = $&p2a_high_ns"

* non-overlap at the switch gates (DR-6): P2 of cycle 23 (D high) into P1 of cycle 24, then into P2
let ta = tm - tclk / 4
meas tran den_fall when v(xint1.xnet.xref_den) = half fall = 1 td = $&ta
meas tran denb_rise when v(xint1.xnet.xref_denb) = half rise = 1 td = $&ta
meas tran p2a_fall when v(p2a) = half fall = 1 td = $&ta
meas tran p2ab_rise when v(p2ab) = half rise = 1 td = $&ta
meas tran p1g_rise when v(xint1.xnet.p1g) = half rise = 1 td = $&ta
meas tran p1gb_fall when v(xint1.xnet.p1gb) = half fall = 1 td = $&ta
meas tran p1a_rise when v(p1a) = half rise = 1 td = $&ta
meas tran p1ab_fall when v(p1ab) = half fall = 1 td = $&ta
let tb = tm + tclk / 4
meas tran p1g_fall when v(xint1.xnet.p1g) = half fall = 1 td = $&tb
meas tran p1gb_rise when v(xint1.xnet.p1gb) = half rise = 1 td = $&tb
meas tran p1a_fall when v(p1a) = half fall = 1 td = $&tb
meas tran p1ab_rise when v(p1ab) = half rise = 1 td = $&tb
meas tran dben_rise when v(xint1.xnet.xref_dben) = half rise = 1 td = $&tb
meas tran dbenb_fall when v(xint1.xnet.xref_dbenb) = half fall = 1 td = $&tb
meas tran p2ab_fall24 when v(p2ab) = half fall = 1 td = $&tb
let gaps = vector(8)
let gaps[0] = p1g_rise - den_fall
let gaps[1] = p1gb_fall - denb_rise
let gaps[2] = p1a_rise - p2a_fall
let gaps[3] = p1ab_fall - p2ab_rise
let gaps[4] = dben_rise - p1g_fall
let gaps[5] = dbenb_fall - p1gb_rise
let gaps[6] = tbegin - p1a_fall
let gaps[7] = p2ab_fall24 - p1ab_rise
let nonoverlap_min_ns = vecmin(gaps) * 1e9
echo "nonoverlap_min_ns = $&nonoverlap_min_ns"

* sampling error at the end of P1 (DR-7): bottom plates against the source 1 ns before the top plates
* open, so the reading shows settling through Ron rather than the top-plate switch's own injection;
* cycle 23 takes a 0.5 V step a side from the references, cycle 24 none
meas tran p1a_fall23 when v(p1a) = half fall = 1 td = $&t23
let ts23 = p1a_fall23 - 1n
let ts24 = p1a_fall - 1n
meas tran s23 find sampled at = $&ts23
meas tran v23 find vin at = $&ts23
meas tran s24 find sampled at = $&ts24
meas tran v24 find vin at = $&ts24
let errors = vector(2)
let errors[0] = abs(s23 - v23)
let errors[1] = abs(s24 - v24)
let sampling_error_mv = vecmax(errors) * 1e3
echo "sampling_error_mv = $&sampling_error_mv"
.endc
.end
