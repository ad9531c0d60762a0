comparator: decisions for +-1 mV and full-scale inputs, decision time, kickback, supply current
* CLK at 11.2896 MHz from a pulse source through 50 ohm with the edges of clock_gen's loaded P1 at tt
* (10-90 % 0.65 ns rising, 0.50 ns falling, so linear ramps of 0.81 and 0.63 ns); strobe at each rise.
* Each input from a source through 2.2 kohm with a 1.4 pF MIM cap to ground, for OTA2's output in P1
* (held, with Ci2, its load and the CMFB caps). An AC current into OTA2's outputs in that state reads a
* flat 2.14 kohm (tt) and 2.24 kohm (ss_hot) in the slow mode and 1.38 kohm in the fast mode, falling off
* above 55 to 130 MHz to 1.2 to 1.6 pF at 1 GHz (1.41 pF at tt). The slow mode's resistance at the fast
* clock gives the slower recovery.
* A copy of each source network without the comparator gives the kickback as the difference.
* The differential input changes 5 ns after each fall of CLK (in reset) and is held through the strobe.
* Cycle 0 (-100 mV) sets D = 0. Cycles 1 to 15 are +-1 mV, mostly alternating, with one +0.9 V and one
* -0.9 V cycle (full scale) and two repeated signs (cycles 11 and 13) to show that no decision leans on
* the previous one. The decision time is taken at every cycle whose sign differs from the one before.

.param fclk = 11.2896e6
.param tp = {1/fclk}
.param vcm = 0.9
.param trr = 0.81n
.param trf = 0.63n
.param d0 = -0.1
.param d1 = 1m
.param d2 = -1m
.param d3 = 1m
.param d4 = -1m
.param d5 = 0.9
.param d6 = -1m
.param d7 = 1m
.param d8 = -0.9
.param d9 = 1m
.param d10 = -1m
.param d11 = -1m
.param d12 = 1m
.param d13 = 1m
.param d14 = -1m
.param d15 = 1m

xdut vdd 0 clk inp inn d db dout comparator

vvdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} {tp/2} {trr} {trf} {tp/2-trr} {tp})
rclk clks clk 50

vsp sp 0 pwl(0 {vcm+d0/2}
+ {1*tp+5n} {vcm+d0/2} {1*tp+6n} {vcm+d1/2}
+ {2*tp+5n} {vcm+d1/2} {2*tp+6n} {vcm+d2/2}
+ {3*tp+5n} {vcm+d2/2} {3*tp+6n} {vcm+d3/2}
+ {4*tp+5n} {vcm+d3/2} {4*tp+6n} {vcm+d4/2}
+ {5*tp+5n} {vcm+d4/2} {5*tp+6n} {vcm+d5/2}
+ {6*tp+5n} {vcm+d5/2} {6*tp+6n} {vcm+d6/2}
+ {7*tp+5n} {vcm+d6/2} {7*tp+6n} {vcm+d7/2}
+ {8*tp+5n} {vcm+d7/2} {8*tp+6n} {vcm+d8/2}
+ {9*tp+5n} {vcm+d8/2} {9*tp+6n} {vcm+d9/2}
+ {10*tp+5n} {vcm+d9/2} {10*tp+6n} {vcm+d10/2}
+ {11*tp+5n} {vcm+d10/2} {11*tp+6n} {vcm+d11/2}
+ {12*tp+5n} {vcm+d11/2} {12*tp+6n} {vcm+d12/2}
+ {13*tp+5n} {vcm+d12/2} {13*tp+6n} {vcm+d13/2}
+ {14*tp+5n} {vcm+d13/2} {14*tp+6n} {vcm+d14/2}
+ {15*tp+5n} {vcm+d14/2} {15*tp+6n} {vcm+d15/2})
vsn sn 0 pwl(0 {vcm-d0/2}
+ {1*tp+5n} {vcm-d0/2} {1*tp+6n} {vcm-d1/2}
+ {2*tp+5n} {vcm-d1/2} {2*tp+6n} {vcm-d2/2}
+ {3*tp+5n} {vcm-d2/2} {3*tp+6n} {vcm-d3/2}
+ {4*tp+5n} {vcm-d3/2} {4*tp+6n} {vcm-d4/2}
+ {5*tp+5n} {vcm-d4/2} {5*tp+6n} {vcm-d5/2}
+ {6*tp+5n} {vcm-d5/2} {6*tp+6n} {vcm-d6/2}
+ {7*tp+5n} {vcm-d6/2} {7*tp+6n} {vcm-d7/2}
+ {8*tp+5n} {vcm-d7/2} {8*tp+6n} {vcm-d8/2}
+ {9*tp+5n} {vcm-d8/2} {9*tp+6n} {vcm-d9/2}
+ {10*tp+5n} {vcm-d9/2} {10*tp+6n} {vcm-d10/2}
+ {11*tp+5n} {vcm-d10/2} {11*tp+6n} {vcm-d11/2}
+ {12*tp+5n} {vcm-d11/2} {12*tp+6n} {vcm-d12/2}
+ {13*tp+5n} {vcm-d12/2} {13*tp+6n} {vcm-d13/2}
+ {14*tp+5n} {vcm-d13/2} {14*tp+6n} {vcm-d14/2}
+ {15*tp+5n} {vcm-d14/2} {15*tp+6n} {vcm-d15/2})
rsp sp inp 2.2k
rsn sn inn 2.2k
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 W=26.08 L=26.08 MF=1 m=1
xcn inn 0 sky130_fd_pr__cap_mim_m3_1 W=26.08 L=26.08 MF=1 m=1

* the same source networks, unloaded
rspr sp inpr 2.2k
rsnr sn innr 2.2k
xcpr inpr 0 sky130_fd_pr__cap_mim_m3_1 W=26.08 L=26.08 MF=1 m=1
xcnr innr 0 sky130_fd_pr__cap_mim_m3_1 W=26.08 L=26.08 MF=1 m=1

* loads: D and DB four NAND2 inputs with wiring (60 fF), DOUT a kit flip-flop's D input with wiring (30 fF)
xcd d 0 sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33 MF=1 m=1
xcdb db 0 sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33 MF=1 m=1
xcdout dout 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1

.csparam tpc = {tp}
.csparam ncyc = 16

.control
set num_threads=1
save v(clk) v(inp) v(inn) v(inpr) v(innr) v(d) v(db) v(dout) i(vvdd) v(vdd)
let tstop = (ncyc + 0.6)*tpc
tran 10p $&tstop 0 20p
let vh = v(vdd)[0]/2
let kpv = v(inp) - v(inpr)
let knv = v(inn) - v(innr)
let kdv = kpv - knv
* expected sign of each cycle (cycle 0 sets the state and is not judged)
let sgn = vector(ncyc)
let sgn[0] = -1
let sgn[1] = 1
let sgn[2] = -1
let sgn[3] = 1
let sgn[4] = -1
let sgn[5] = 1
let sgn[6] = -1
let sgn[7] = 1
let sgn[8] = -1
let sgn[9] = 1
let sgn[10] = -1
let sgn[11] = -1
let sgn[12] = 1
let sgn[13] = 1
let sgn[14] = -1
let sgn[15] = 1
let wrong = 0
let tworst = 0
let fullscale = vector(ncyc)*0
let fullscale[5] = 1
let fullscale[8] = 1
let kickfs = 0
let kicksmall = 0
let kicksingle = 0
let kickstrobe = 0
let k = 0
while k < ncyc
  let ts = tpc/2 + k*tpc
  let te = ts + tpc/2 - 0.2e-9
  meas tran dk find v(d) at=$&te
  meas tran dbk find v(db) at=$&te
  meas tran doutk find v(dout) at=$&te
  let ok = 0
  if sgn[k] > 0
    if dk > vh
      if dbk < vh
        if doutk > vh
          let ok = 1
        end
      end
    end
  else
    if dk < vh
      if dbk > vh
        if doutk < vh
          let ok = 1
        end
      end
    end
  end
  if k > 0
    if ok < 1
      let wrong = wrong + 1
    end
    let tdd = 0
    let tddb = 0
    if sgn[k] <> sgn[k-1]
      meas tran tdd trig v(clk) val=$&vh td=$&ts rise=1 targ v(d) val=$&vh td=$&ts cross=1
      meas tran tddb trig v(clk) val=$&vh td=$&ts rise=1 targ v(db) val=$&vh td=$&ts cross=1
      let tworst = max(tworst, max(tdd, tddb))
    end
    * the strobe and the reset, up to the next input change
    let tk = ts + tpc/2 + 4.5e-9
    meas tran kds find kdv at=$&te
    let kickstrobe = max(kickstrobe, abs(kds))
    meas tran kdmax max kdv from=$&ts to=$&tk
    meas tran kdmin min kdv from=$&ts to=$&tk
    if fullscale[k] > 0
      let kickfs = max(kickfs, max(kdmax, -kdmin))
    else
      let kicksmall = max(kicksmall, max(kdmax, -kdmin))
    end
    meas tran kpmax max kpv from=$&ts to=$&tk
    meas tran kpmin min kpv from=$&ts to=$&tk
    meas tran knmax max knv from=$&ts to=$&tk
    meas tran knmin min knv from=$&ts to=$&tk
    let kicksingle = max(kicksingle, max(max(kpmax, -kpmin), max(knmax, -knmin)))
    let sk = sgn[k]
    echo "cycle $&k sign $&sk ok $&ok t_d $&tdd t_db $&tddb kick_diff_peak $&kdmax $&kdmin end_of_p1 $&kds"
  end
  let k = k + 1
end
let t1 = tpc/2 + tpc
let t2 = tpc/2 + ncyc*tpc
meas tran iavg avg i(vvdd) from=$&t1 to=$&t2
let t_decision_ns = tworst*1e9
let wrong_decisions = wrong
* kickback: peak differential disturbance over the strobe and the reset, in the +-1 mV cycles (the
* decisions it can upset) and in the full-scale ones; the worst single input, mostly common mode;
* and the differential part left at the end of the strobe phase
let kickback_mv = kicksmall*1e3
let kickback_fs_mv = kickfs*1e3
let kick_single_mv = kicksingle*1e3
let kick_end_p1_uv = kickstrobe*1e6
let i_avg_ua = -iavg*1e6
echo "t_decision_ns = $&t_decision_ns"
echo "wrong_decisions = $&wrong_decisions"
echo "kickback_mv = $&kickback_mv"
echo "kickback_fs_mv = $&kickback_fs_mv"
echo "kick_single_mv = $&kick_single_mv"
echo "kick_end_p1_uv = $&kick_end_p1_uv"
echo "i_avg_ua = $&i_avg_ua"
.endc
.end
