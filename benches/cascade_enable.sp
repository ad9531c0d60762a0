* cascade_enable bench: stage 2's gated phases, bias lines, D1 and DOUT2 with CASCADE high, then low
.param fclk=11.2896e6
.param tper={1/fclk}
.param tr=1n
.param ncyc=12
.csparam tper={tper}
.csparam tstop={ncyc/fclk}
.csparam vh={vdd/2}
.csparam vdd={vdd}

vdd vdd 0 {vdd}
* the cell's own supply, so its current is read alone
vddc vddc 0 {vdd}
* CLK through 50 ohm with 1 ns edges
vclk clks 0 pulse(0 {vdd} 2n {tr} {tr} {tper/2-tr} {tper})
rclk clks clk 50
* CASCADE high for cycles 1 to 6, low from 6.75 on
vcas cascade 0 pwl(0 {vdd} {6.75*tper} {vdd} {6.75*tper+1n} 0)
* DIN stands for comparator 2's DOUT: a new bit 3 ns after each rise of CLK, alternating
vdin din 0 pulse(0 {vdd} {2n+3n} 0.3n 0.3n {tper-0.3n} {2*tper})
* D1 stands for comparator 1's decision, alternating as DIN
vd1 d1 0 pulse(0 {vdd} {2n+3n} 0.3n 0.3n {tper-0.3n} {2*tper})
ibias ibias 0 10u
vspeed speed 0 {vdd}

xclk vdd 0 clk p1 p1b p2 p2b p1a p1ab p2a p2ab ch chb clock_gen
xbias vdd 0 ibias speed vbp vbpc vbnc vbcm bias
xdut vddc 0 cascade p1 p1b p2 p2b p1a p1ab p2a p2ab vbp vbpc vbnc vbcm din
+ q1 q1b q2 q2b q1a q1ab q2a q2ab vbp3 vbpc3 vbnc3 vbcm3 en enb dout2 d1 d1g d1gb cascade_enable

* stage 1's phase loads, as in the clock_gen bench: 259 fF on P1..P2B, 151 fF on P1A..P2AB, 403 fF on CH, CHB
xl1 p1 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xl2 p1b 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xl3 p2 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xl4 p2b 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xl5 p1a 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xl6 p1ab 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xl7 p2a 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xl8 p2ab 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xl9 ch 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
xl10 chb 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1

* stage 2's loads: integrator3's and comparator 2's gate loads, as measured, each plus 20 fF of wire
* (MIM at 2 fF/um2 plus 0.38 fF/um of edge)
* Q1 81 fF: integrator3's P1 gates and comparator 2's CLK
xc1 q1 0 sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1
* Q1B, Q2B 23 fF
xc2 q1b 0 sky130_fd_pr__cap_mim_m3_1 W=3.03 L=3.03 MF=1
xc4 q2b 0 sky130_fd_pr__cap_mim_m3_1 W=3.03 L=3.03 MF=1
* Q2 146 fF
xc3 q2 0 sky130_fd_pr__cap_mim_m3_1 W=8.17 L=8.17 MF=1
* Q1A, Q2A 31 fF
xc5 q1a 0 sky130_fd_pr__cap_mim_m3_1 W=3.58 L=3.58 MF=1
xc7 q2a 0 sky130_fd_pr__cap_mim_m3_1 W=3.58 L=3.58 MF=1
* Q1AB, Q2AB 22 fF
xc6 q1ab 0 sky130_fd_pr__cap_mim_m3_1 W=2.96 L=2.96 MF=1
xc8 q2ab 0 sky130_fd_pr__cap_mim_m3_1 W=2.96 L=2.96 MF=1
* EN, ENB 30 fF: hold switches 10 fF and wire
xc9 en 0 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 MF=1
xc10 enb 0 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 MF=1
* OTA3's bias gates (ota2 halved) and cmfb3: 40, 80, 50 and 30 fF
xc11 vbp3 0 sky130_fd_pr__cap_mim_m3_1 W=4.12 L=4.12 MF=1
xc12 vbpc3 0 sky130_fd_pr__cap_mim_m3_1 W=5.96 L=5.96 MF=1
xc13 vbnc3 0 sky130_fd_pr__cap_mim_m3_1 W=4.64 L=4.64 MF=1
xc14 vbcm3 0 sky130_fd_pr__cap_mim_m3_1 W=3.5 L=3.5 MF=1
* DOUT2: a kit flip-flop taking it at CLK's fall, and 50 fF of wire
xff clk dout2 vdd 0 0 vdd vdd qff sky130_fd_sc_hd__dfrtn_1
xc15 dout2 0 sky130_fd_pr__cap_mim_m3_1 W=4.64 L=4.64 MF=1
* D1G, D1GB 33 fF: Cr3a's reference gates, 23 fF as measured, and 10 fF of wire
xc16 d1g 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1
xc17 d1gb 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1

* 1 uA probes for the bias switches' resistance, off in the transient
ipbp vbp3 0 dc 0
ipbpc vbpc3 0 dc 0
ipbnc 0 vbnc3 dc 0
ipbcm 0 vbcm3 dc 0

.control
set num_threads=1
save v(clk) v(p1) v(p1b) v(p2) v(p2b) v(p1a) v(p1ab) v(p2a) v(p2ab)
+ v(q1) v(q1b) v(q2) v(q2b) v(q1a) v(q1ab) v(q2a) v(q2ab) v(en) v(enb) v(din) v(dout2) v(d1) v(d1g) v(d1gb)
+ v(vbp) v(vbpc) v(vbnc) v(vbcm) v(vbp3) v(vbpc3) v(vbnc3) v(vbcm3) i(vddc)
tran 10p $&tstop
* on window: cycles 3 to 6, from 2 ns before a rise of CLK; off window: cycles 9 to 12
let ton = 2*tper
let toff = 8*tper
let tend = 6*tper

* non-overlap, as the clock_gen bench takes it, of the inputs (p) and of the gated outputs (q)
foreach f p q
  meas tran t_2f  when v({$f}2)=$&vh fall=1 td=$&ton
  meas tran t_2af when v({$f}2a)=$&vh fall=1 td=$&ton
  meas tran t_1r  when v({$f}1)=$&vh rise=1 td=$&ton
  meas tran t_1ar when v({$f}1a)=$&vh rise=1 td=$&ton
  meas tran t_1f  when v({$f}1)=$&vh fall=1 td=$&ton
  meas tran t_1af when v({$f}1a)=$&vh fall=1 td=$&ton
  meas tran t_2r  when v({$f}2)=$&vh rise=1 td=$&ton
  meas tran t_2ar when v({$f}2a)=$&vh rise=1 td=$&ton
  meas tran t_2bf  when v({$f}2b)=$&vh rise=1 td=$&ton
  meas tran t_2abf when v({$f}2ab)=$&vh rise=1 td=$&ton
  meas tran t_1br  when v({$f}1b)=$&vh fall=1 td=$&ton
  meas tran t_1abr when v({$f}1ab)=$&vh fall=1 td=$&ton
  meas tran t_1bf  when v({$f}1b)=$&vh rise=1 td=$&ton
  meas tran t_1abf when v({$f}1ab)=$&vh rise=1 td=$&ton
  meas tran t_2br  when v({$f}2b)=$&vh fall=1 td=$&ton
  meas tran t_2abr when v({$f}2ab)=$&vh fall=1 td=$&ton
  let no21 = min(t_1r, t_1ar) - max(t_2f, t_2af)
  let no12 = min(t_2r, t_2ar) - max(t_1f, t_1af)
  let nt21 = min(min(t_1r, t_1ar), min(t_1br, t_1abr)) - max(max(t_2f, t_2af), max(t_2bf, t_2abf))
  let nt12 = min(min(t_2r, t_2ar), min(t_2br, t_2abr)) - max(max(t_1f, t_1af), max(t_1bf, t_1abf))
  let nonoverlap_{$f}_ns = min(no12, no21)*1e9
  let nonoverlap_tg_{$f}_ns = min(nt12, nt21)*1e9
  let early_{$f}_ns = min(t_1f - t_1af, t_2f - t_2af)*1e9
end

* delay of each gated output behind its input, both edges, and the 10-90 % edges of both
let dmin = 1
let dmax = 0
let emax = 0
let epmax = 0
let v10 = 0.2*vh
let v90 = 1.8*vh
foreach n 1 1b 2 2b 1a 1ab 2a 2ab
  meas tran dr trig v(p{$n}) val=$&vh rise=1 td=$&ton targ v(q{$n}) val=$&vh rise=1 td=$&ton
  meas tran df trig v(p{$n}) val=$&vh fall=1 td=$&ton targ v(q{$n}) val=$&vh fall=1 td=$&ton
  meas tran er trig v(q{$n}) val=$&v10 rise=1 td=$&ton targ v(q{$n}) val=$&v90 rise=1 td=$&ton
  meas tran ef trig v(q{$n}) val=$&v90 fall=1 td=$&ton targ v(q{$n}) val=$&v10 fall=1 td=$&ton
  let dmin = min(dmin, min(dr, df))
  let dmax = max(dmax, max(dr, df))
  let emax = max(emax, max(er, ef))
  meas tran er trig v(p{$n}) val=$&v10 rise=1 td=$&ton targ v(p{$n}) val=$&v90 rise=1 td=$&ton
  meas tran ef trig v(p{$n}) val=$&v90 fall=1 td=$&ton targ v(p{$n}) val=$&v10 fall=1 td=$&ton
  let epmax = max(epmax, max(er, ef))
end
let delay_min_ns = dmin*1e9
let delay_max_ns = dmax*1e9
let delay_spread_ps = (dmax - dmin)*1e12
let edge_q_max_ns = emax*1e9
let edge_p_max_ns = epmax*1e9
let nonoverlap_tg_change_ps = (nonoverlap_tg_q_ns - nonoverlap_tg_p_ns)*1e3
let early_change_ps = (early_q_ns - early_p_ns)*1e3

* DIN to DOUT2, both edges, and DOUT2's edges into the flip-flop and 50 fF
meas tran ddr trig v(din) val=$&vh rise=1 td=$&ton targ v(dout2) val=$&vh rise=1 td=$&ton
meas tran ddf trig v(din) val=$&vh fall=1 td=$&ton targ v(dout2) val=$&vh fall=1 td=$&ton
meas tran edr trig v(dout2) val=$&v10 rise=1 td=$&ton targ v(dout2) val=$&v90 rise=1 td=$&ton
meas tran edf trig v(dout2) val=$&v90 fall=1 td=$&ton targ v(dout2) val=$&v10 fall=1 td=$&ton
let dout2_delay_ns = max(ddr, ddf)*1e9
let dout2_edge_ns = max(edr, edf)*1e9

* D1 to D1G and D1GB, both edges, D1G behind D1GB, and the edges of both
meas tran dgr trig v(d1) val=$&vh rise=1 td=$&ton targ v(d1g) val=$&vh rise=1 td=$&ton
meas tran dgf trig v(d1) val=$&vh fall=1 td=$&ton targ v(d1g) val=$&vh fall=1 td=$&ton
meas tran dbf trig v(d1) val=$&vh rise=1 td=$&ton targ v(d1gb) val=$&vh fall=1 td=$&ton
meas tran dbr trig v(d1) val=$&vh fall=1 td=$&ton targ v(d1gb) val=$&vh rise=1 td=$&ton
let d1_delay_ns = max(max(dgr, dgf), max(dbf, dbr))*1e9
let d1_skew_ns = max(abs(dgr - dbf), abs(dgf - dbr))*1e9
let emax = 0
foreach n d1g d1gb
  meas tran er trig v($n) val=$&v10 rise=1 td=$&ton targ v($n) val=$&v90 rise=1 td=$&ton
  meas tran ef trig v($n) val=$&v90 fall=1 td=$&ton targ v($n) val=$&v10 fall=1 td=$&ton
  let emax = max(emax, max(er, ef))
end
let d1_edge_ns = emax*1e9

* bias lines with CASCADE high: OTA3's side less the main line, largest over the on window
foreach b bp bpc bnc bcm
  let dv = v(v{$b}3) - v(v{$b})
  meas tran dmx max dv from=$&ton to=$&tend
  meas tran dmn min dv from=$&ton to=$&tend
  let v{$b}3_diff_uv = max(abs(dmx), abs(dmn))*1e6
end
meas tran vbp_v avg v(vbp) from=$&ton to=$&tend
meas tran vbpc_v avg v(vbpc) from=$&ton to=$&tend
meas tran vbnc_v avg v(vbnc) from=$&ton to=$&tend
meas tran vbcm_v avg v(vbcm) from=$&ton to=$&tend

* the cell's supply current, on and off, over four whole cycles each
meas tran ion avg i(vddc) from=$&ton to=$&tend
meas tran ioff avg i(vddc) from=$&toff to=$&tstop
let i_on_ua = -ion*1e6
let i_off_na = -ioff*1e9

* off levels over the off window: the worst excursion from each output's rail
let off_err = 0
foreach n q1 q2b q1ab q2a en dout2 vbnc3 vbcm3
  meas tran hi max v($n) from=$&toff to=$&tstop
  let {$n}_off_v = hi
  let off_err = max(off_err, hi)
end
foreach n q1b q2 q1a q2ab enb vbp3 vbpc3
  meas tran lo min v($n) from=$&toff to=$&tstop
  let {$n}_off_v = lo
  let off_err = max(off_err, vdd - lo)
end
let off_level_err_mv = off_err*1e3

* D1G and D1GB while D1 still toggles: the worst excursion either way from the rail each rests on
meas tran hi max v(d1g) from=$&toff to=$&tstop
meas tran lo min v(d1g) from=$&toff to=$&tstop
let d1g_off_v = hi
let d1_err = max(hi, -lo)
meas tran hi max v(d1gb) from=$&toff to=$&tstop
meas tran lo min v(d1gb) from=$&toff to=$&tstop
let d1gb_off_v = lo
let d1_err = max(d1_err, max(vdd - lo, hi - vdd))
let d1_off_err_mv = d1_err*1e3

echo "nonoverlap_p_ns = $&nonoverlap_p_ns"
echo "nonoverlap_q_ns = $&nonoverlap_q_ns"
echo "nonoverlap_tg_p_ns = $&nonoverlap_tg_p_ns"
echo "nonoverlap_tg_q_ns = $&nonoverlap_tg_q_ns"
echo "early_p_ns = $&early_p_ns"
echo "early_q_ns = $&early_q_ns"
echo "nonoverlap_tg_change_ps = $&nonoverlap_tg_change_ps"
echo "early_change_ps = $&early_change_ps"
echo "delay_min_ns = $&delay_min_ns"
echo "delay_max_ns = $&delay_max_ns"
echo "delay_spread_ps = $&delay_spread_ps"
echo "edge_p_max_ns = $&edge_p_max_ns"
echo "edge_q_max_ns = $&edge_q_max_ns"
echo "dout2_delay_ns = $&dout2_delay_ns"
echo "dout2_edge_ns = $&dout2_edge_ns"
echo "d1_delay_ns = $&d1_delay_ns"
echo "d1_skew_ns = $&d1_skew_ns"
echo "d1_edge_ns = $&d1_edge_ns"
echo "vbp3_diff_uv = $&vbp3_diff_uv"
echo "vbpc3_diff_uv = $&vbpc3_diff_uv"
echo "vbnc3_diff_uv = $&vbnc3_diff_uv"
echo "vbcm3_diff_uv = $&vbcm3_diff_uv"
echo "vbp_v = $&vbp_v"
echo "vbpc_v = $&vbpc_v"
echo "vbnc_v = $&vbnc_v"
echo "vbcm_v = $&vbcm_v"
echo "i_on_ua = $&i_on_ua"
echo "i_off_na = $&i_off_na"
foreach n q1 q1b q2 q2b q1a q1ab q2a q2ab en enb dout2 d1g d1gb vbp3 vbpc3 vbnc3 vbcm3
  let x = {$n}_off_v
  echo "{$n}_off_v = $&x"
end
echo "off_level_err_mv = $&off_level_err_mv"
echo "d1_off_err_mv = $&d1_off_err_mv"

* switch resistance: 1 uA through each switch at the operating point, CASCADE high
alter ipbp dc = 1u
alter ipbpc dc = 1u
alter ipbnc dc = 1u
alter ipbcm dc = 1u
op
let ron_bp_kohm = (v(vbp) - v(vbp3))/1e-6/1e3
let ron_bpc_kohm = (v(vbpc) - v(vbpc3))/1e-6/1e3
let ron_bnc_kohm = (v(vbnc3) - v(vbnc))/1e-6/1e3
let ron_bcm_kohm = (v(vbcm3) - v(vbcm))/1e-6/1e3

echo "ron_bp_kohm = $&ron_bp_kohm"
echo "ron_bpc_kohm = $&ron_bpc_kohm"
echo "ron_bnc_kohm = $&ron_bnc_kohm"
echo "ron_bcm_kohm = $&ron_bcm_kohm"
.endc
.end
