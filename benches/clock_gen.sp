clock_gen bench: two-phase clocks, advanced phases, chopper divider and the input chopper's retimed clocks under their loads
* CLK from a pulse source through 50 ohm with 1 ns edges; fclk is 11.2896 MHz or 5.6448 MHz
.param fclk=11.2896e6
.param tper={1/fclk}
.param tr=1n
.param ncyc=8
.csparam tper={tper}
.csparam tstop={ncyc/fclk}
.csparam vh={vdd/2}

vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} 2n {tr} {tr} {tper/2-tr} {tper})
rclk clks clk 50

xdut vdd 0 clk p1 p1b p2 p2b p1a p1ab p2a p2ab ch chb clock_gen
* the input chopper's clocks, retimed at the fall of P2A as in the first integrator
xret vdd 0 p2a chb chi chib chop_retime

* loads: MIM caps standing for the switch gates (2 fF/um2 plus 0.38 fF/um of edge):
* 11x11 um 259 fF on P1, P1B, P2, P2B; 8.5x8.5 um 151 fF on P1A..P2AB; 14x14 um 403 fF on CH, CHB
xc1 p1 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xc2 p1b 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xc3 p2 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xc4 p2b 0 sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
xc5 p1a 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xc6 p1ab 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xc7 p2a 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xc8 p2ab 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1
xc9 ch 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
xc10 chb 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
* 5x5 um 58 fF on CHI, CHIB: the input chopper's gates and its bus in int1_network
xc11 chi 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
xc12 chib 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1

.control
set num_threads=1
save v(clk) v(p1) v(p1b) v(p2) v(p2b) v(p1a) v(p1ab) v(p2a) v(p2ab) v(ch) v(chb) v(chi) v(chib) i(vdd)
tran 10p $&tstop
* window: the last four clock periods, starting just before a rising CLK edge
let tm = tstop - 4*tper
* P2 family falls at the rise of CLK, then P1 family is high, then P2 family rises
meas tran t_p2f  when v(p2)=$&vh fall=1 td=$&tm
meas tran t_p2af when v(p2a)=$&vh fall=1 td=$&tm
meas tran t_p1r  when v(p1)=$&vh rise=1 td=$&tm
meas tran t_p1ar when v(p1a)=$&vh rise=1 td=$&tm
meas tran t_p1f  when v(p1)=$&vh fall=1 td=$&tm
meas tran t_p1af when v(p1a)=$&vh fall=1 td=$&tm
meas tran t_p2r  when v(p2)=$&vh rise=1 td=$&tm
meas tran t_p2ar when v(p2a)=$&vh rise=1 td=$&tm
meas tran t_p2af2 when v(p2a)=$&vh fall=2 td=$&tm
* complements
meas tran t_p2bf  when v(p2b)=$&vh rise=1 td=$&tm
meas tran t_p2abf when v(p2ab)=$&vh rise=1 td=$&tm
meas tran t_p1br  when v(p1b)=$&vh fall=1 td=$&tm
meas tran t_p1abr when v(p1ab)=$&vh fall=1 td=$&tm
meas tran t_p1bf  when v(p1b)=$&vh rise=1 td=$&tm
meas tran t_p1abf when v(p1ab)=$&vh rise=1 td=$&tm
meas tran t_p2br  when v(p2b)=$&vh fall=1 td=$&tm
meas tran t_p2abr when v(p2ab)=$&vh fall=1 td=$&tm
* chopper clocks
meas tran t_chr1 when v(ch)=$&vh rise=1 td=$&tm
meas tran t_chr2 when v(ch)=$&vh rise=2 td=$&tm
meas tran t_chbf1 when v(chb)=$&vh fall=1 td=$&tm
meas tran t_chf1 when v(ch)=$&vh fall=1 td=$&tm
meas tran t_chbr1 when v(chb)=$&vh rise=1 td=$&tm
meas tran t_x1 when v(ch)=v(chb) cross=1 td=$&tm
meas tran t_x2 when v(ch)=v(chb) cross=2 td=$&tm
meas tran v_x1 find v(ch) at=t_x1
meas tran v_x2 find v(ch) at=t_x2
meas tran iavg avg i(vdd) from=$&tm to=$&tstop
* input chopper clocks: CHI and CHIB cross after the fall of P2A and before the rise of P1, so the input
* chopper changes state at the quiet end of the integration, ahead of the output chopper (CH, CHB)
meas tran t_xi1 when v(chi)=v(chib) cross=1 td=$&tm
let dchi = abs(v(chi) - v(chib))
let vdone = 1.6*vh
meas tran t_xi_end when dchi=$&vdone rise=1 td=$&t_xi1
let tmid2 = t_p2r + tper/4
meas tran vchi_mid find v(chi) at=$&tmid2
meas tran vch_mid find v(ch) at=$&tmid2
let tmid1 = t_x1 + 5n
meas tran vchi_mid1 find v(chi) at=$&tmid1
meas tran vch_mid1 find v(ch) at=$&tmid1
* non-overlap of the true phases: last fall of one family to first rise of the other
let no21 = min(t_p1r, t_p1ar) - max(t_p2f, t_p2af)
let no12 = min(t_p2r, t_p2ar) - max(t_p1f, t_p1af)
let nonoverlap_ns = min(no12, no21)*1e9
* the same with the complements as a transmission gate sees them (a gate is on from
* its first turn-on edge to its last turn-off edge)
let nt21 = min(min(t_p1r, t_p1ar), min(t_p1br, t_p1abr)) - max(max(t_p2f, t_p2af), max(t_p2bf, t_p2abf))
let nt12 = min(min(t_p2r, t_p2ar), min(t_p2br, t_p2abr)) - max(max(t_p1f, t_p1af), max(t_p1bf, t_p1abf))
let nonoverlap_tg_ns = min(nt12, nt21)*1e9
* lead of a complement edge over its true edge (negative: it lags)
let lead1 = max(t_p1r - t_p1br, t_p1f - t_p1bf)
let lead2 = max(t_p2r - t_p2br, t_p2f - t_p2bf)
let lead3 = max(t_p1ar - t_p1abr, t_p1af - t_p1abf)
let lead4 = max(t_p2ar - t_p2abr, t_p2af - t_p2abf)
let comp_lead_ns = max(max(lead1, lead2), max(lead3, lead4))*1e9
let p2a_high_ns = (t_p2af2 - t_p2ar)*1e9
let early_ns = min(t_p1f - t_p1af, t_p2f - t_p2af)*1e9
let early_max_ns = max(t_p1f - t_p1af, t_p2f - t_p2af)*1e9
let ch_period_ns = (t_chr2 - t_chr1)*1e9
let ch_skew_ns = max(abs(t_chr1 - t_chbf1), abs(t_chf1 - t_chbr1))*1e9
* CH and CHB should cross near the middle of the supply
let ch_cross_dev_v = max(abs(v_x1 - vh), abs(v_x2 - vh))
* CH/CHB cross this long after the rise of P1
let ch_delay_ns = (t_x1 - t_p1r)*1e9
let i_avg_ua = -iavg*1e6
let chi_after_p2a_ns = (t_xi1 - t_p2af)*1e9
let chi_lead_ns = (t_x1 - t_xi1)*1e9
let chi_done_before_p1_ns = (t_p1r - t_xi_end)*1e9
let chi_state_error_v = max(abs(vchi_mid - vch_mid), abs(vchi_mid1 - vch_mid1))
let f_mhz = 1e-6/tper

* 10-90 % edges of the loaded outputs, first rise and fall in the window
let v10 = 0.2*vh
let v90 = 1.8*vh
let emax = 0
let emin = 1
foreach node p1 p1b p2 p2b p1a p1ab p2a p2ab
  meas tran er trig v($node) val=$&v10 rise=1 td=$&tm targ v($node) val=$&v90 rise=1 td=$&tm
  meas tran ef trig v($node) val=$&v90 fall=1 td=$&tm targ v($node) val=$&v10 fall=1 td=$&tm
  let emax = max(emax, max(er, ef))
  let emin = min(emin, min(er, ef))
  if $node eq p1
    let edge_p1_rise_ns = er*1e9
    let edge_p1_fall_ns = ef*1e9
  end
end
let edge_p_max_ns = emax*1e9
let edge_p_min_ns = emin*1e9
meas tran er_ch trig v(ch) val=$&v10 rise=1 td=$&tm targ v(ch) val=$&v90 rise=1 td=$&tm
meas tran ef_ch trig v(ch) val=$&v90 fall=1 td=$&tm targ v(ch) val=$&v10 fall=1 td=$&tm
meas tran er_chb trig v(chb) val=$&v10 rise=1 td=$&tm targ v(chb) val=$&v90 rise=1 td=$&tm
meas tran ef_chb trig v(chb) val=$&v90 fall=1 td=$&tm targ v(chb) val=$&v10 fall=1 td=$&tm
let edge_ch_max_ns = 1e9*max(max(er_ch, ef_ch), max(er_chb, ef_chb))
echo "f_mhz = $&f_mhz"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "nonoverlap_tg_ns = $&nonoverlap_tg_ns"
echo "comp_lead_ns = $&comp_lead_ns"
echo "p2a_high_ns = $&p2a_high_ns"
echo "early_ns = $&early_ns"
echo "early_max_ns = $&early_max_ns"
echo "ch_period_ns = $&ch_period_ns"
echo "ch_skew_ns = $&ch_skew_ns"
echo "ch_cross_dev_v = $&ch_cross_dev_v"
echo "ch_delay_ns = $&ch_delay_ns"
echo "chi_after_p2a_ns = $&chi_after_p2a_ns"
echo "chi_lead_ns = $&chi_lead_ns"
echo "chi_done_before_p1_ns = $&chi_done_before_p1_ns"
echo "chi_state_error_v = $&chi_state_error_v"
echo "i_avg_ua = $&i_avg_ua"
echo "edge_p1_rise_ns = $&edge_p1_rise_ns"
echo "edge_p1_fall_ns = $&edge_p1_fall_ns"
echo "edge_p_min_ns = $&edge_p_min_ns"
echo "edge_p_max_ns = $&edge_p_max_ns"
echo "edge_ch_max_ns = $&edge_ch_max_ns"
.endc
.end
