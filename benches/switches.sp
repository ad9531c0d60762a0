switches: tgate, chopper and reference switch on-resistance at DC, reference_switches transient on 2 pF and 0.5 pF

* Supplies and fixed levels from the bench
vdd vdd 0 {vdd}
vcmi vcmi 0 0.45
vmid vmid 0 0.9
.param fclk = 11.2896e6
.param per = {1/fclk}

* ---------------- DC on-resistance ----------------
* one swept level va; each switch carries 1 mV from va to its own far node
ven en 0 {vdd}
venb enb 0 0
va a 0 dc 0.9
* input sampling switch of integrator 1, WN 8 WP 16
vti a ti dc 1m
xti a ti en enb vdd 0 tgate WN=8 WP=16
* integrator 2 sampling switch (y1 onto 1 pF), WN 12 WP 24
vts a ts dc 1m
xts a ts en enb vdd 0 tgate WN=12 WP=24
* top-plate switch at 0.45 V, WN 10 WP 4
vtt a tt dc 1m
xtt a tt en enb vdd 0 tgate WN=10 WP=4
* a 4/8 input switch, too weak at ss_cold, for comparison
vt48 a t48 dc 1m
xt48 a t48 en enb vdd 0 tgate WN=4 WP=8
* reference switches of integrator 1 (WN 16, WP 64) through their own gating, P2 and D high:
* the pMOS passes VREFP (read at 1.4 V), the nMOS VREFN (read at 0.4 V)
vrfp a rfbp dc 1m
vrfn a rfbn dc 1m
xrf vdd 0 enb en en enb a a rfbp rfbn nrf1 nrf2 nrf3 nrf4 reference_switches WN=16 WP=64
* the same cell with P2 low, BP swept against VREFN at 0.4 V and VREFP at 1.4 V: leakage of the off devices
vlk lkbp a dc 0
vlkn lkn 0 0.4
vlkp lkp 0 1.4
xrfoff vdd 0 enb enb en enb lkp lkn lkbp nlk1 nlk2 nlk3 nlk4 nlk5 reference_switches WN=16 WP=64
* output chopper WN 80 WP 120, CH = 1 (AP-BP) and CH = 0 (AP-BN)
vcp1 a cp1 dc 1m
xco1 vdd 0 en enb a nc1 cp1 nc2 chopper WN=80 WP=120
vcp2 a cp2 dc 1m
xco2 vdd 0 enb en a nc3 nc4 cp2 chopper WN=80 WP=120
vnc1 nc1 vmid 0
vnc2 nc2 vmid 0
vnc3 nc3 vmid 0
vnc4 nc4 vmid 0
* input chopper WN 4 WP 4, CH = 1
vci a ci dc 1m
xci vdd 0 en enb a nc5 ci nc6 chopper WN=4 WP=4
vnc5 nc5 vmid 0
vnc6 nc6 vmid 0

* gate load that an output chopper puts on CH: lines held at 0.9 V, CH and CHB swapped at 20 ns with
* clock_gen's CH edge at tt (10-90 % 1.02 ns, a linear ramp of 1.27 ns)
vch chs 0 pulse(0 {vdd} 20n 1.27n 1.27n 40n 100n)
vchb chbs 0 pulse({vdd} 0 20n 1.27n 1.27n 40n 100n)
rch chs ch 50
rchb chbs chb 50
xcg vdd 0 ch chb vmid vmid vmid vmid chopper WN=80 WP=120

* ---------------- reference switches, transient ----------------
* phases as clock_gen gives them: through 50 ohm, 1.5 ns gap between 50 % points, and the edges of its
* loaded P1 at tt (10-90 % 0.65 ns rising, 0.50 ns falling, so linear ramps of 0.81 and 0.63 ns)
.param trr = 0.81n
.param trf = 0.63n
.param gap = 1.5n
.param t1 = 2n
.param pw = {per/2 - gap - (trr + trf)/2}
vp1 p1s 0 pulse(0 {vdd} {t1 - trr/2} {trr} {trf} {pw} {per})
vp2 p2s 0 pulse(0 {vdd} {t1 + per/2 - trr/2} {trr} {trf} {pw} {per})
rp1 p1s p1 50
rp2 p2s p2 50
* comparator data: D = 1 in cycles 0 and 1, DB = 1 in cycles 2 and 3; changes 2 ns after P1 rises
* through about 1 kohm of buffer
vd ds 0 pulse(0 {vdd} {t1 + 2n} 0.5n 0.5n {2*per - 0.5n} {4*per})
vdb dbs 0 pulse({vdd} 0 {t1 + 2n} 0.5n 0.5n {2*per - 0.5n} {4*per})
rd ds d 1k
rdb dbs db 1k
* references through 20 ohm, shared by both cells as in the modulator
vrp vrps 0 1.4
vrn vrns 0 0.4
rrp vrps vrefp 20
rrn vrns vrefn 20
* input against the feedback: VINP 0.4 V in cycles 0 and 1, 1.4 V in cycles 2 and 3, changed during P2,
* so that each plate steps 1 V in P1 of cycles 1 and 3 and in P2 of every cycle
vinp vinps 0 pulse(0.4 1.4 {t1 + 1.5*per + 5n} 1n 1n {2*per - 1n} {4*per})
vinn vinns 0 pulse(1.4 0.4 {t1 + 1.5*per + 5n} 1n 1n {2*per - 1n} {4*per})
rinp vinps vinp 100
rinn vinns vinn 100

* integrator 1: reference tgates WN 16 WP 64 on 2 pF bottom plates
xr1 vdd 0 p1 p2 d db vrefp vrefn bp bn p1g p1gb p2g p2gb reference_switches WN=16 WP=64
* input sampling switches, driven by P1G, P1GB
xi1p vinp bp p1g p1gb vdd 0 tgate WN=8 WP=16
xi1n vinn bn p1g p1gb vdd 0 tgate WN=8 WP=16
* two more switches on P1G (integrator 2 sampling size) and about 100 fF of wire on each line
xl1a vmid nl1a p1g p1gb vdd 0 tgate WN=12 WP=24
xl1b vmid nl1b p1g p1gb vdd 0 tgate WN=12 WP=24
xw1a p1g 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xw1b p1gb 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
* the same load on P2G, P2GB
xl2a vmid nl2a p2g p2gb vdd 0 tgate WN=8 WP=16
xl2b vmid nl2b p2g p2gb vdd 0 tgate WN=8 WP=16
xl2c vmid nl2c p2g p2gb vdd 0 tgate WN=12 WP=24
xl2d vmid nl2d p2g p2gb vdd 0 tgate WN=12 WP=24
xw2a p2g 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xw2b p2gb 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
* 2 pF per plate: four 0.5 pF units to the top plate at VCMI
xcp1 vcmi bp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcp2 vcmi bp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcp3 vcmi bp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcp4 vcmi bp sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcn1 vcmi bn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcn2 vcmi bn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcn3 vcmi bn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcn4 vcmi bn sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* integrator 2: reference tgates WN 5 WP 16 on 0.5 pF (Cr2), plates preset in P1 through 4/8 switches
xr2 vdd 0 p1 p2 d db vrefp vrefn bp2 bn2 q1g q1gb q2g q2gb reference_switches WN=5 WP=16
xi2p vinp bp2 q1g q1gb vdd 0 tgate WN=4 WP=8
xi2n vinn bn2 q1g q1gb vdd 0 tgate WN=4 WP=8
xl3a vmid nl3a q1g q1gb vdd 0 tgate WN=12 WP=24
xl3b vmid nl3b q1g q1gb vdd 0 tgate WN=12 WP=24
xw3a q1g 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xw3b q1gb 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xw4a q2g 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xw4b q2gb 0 sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
xcq1 vcmi bp2 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcq2 vcmi bn2 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

.csparam per = {per}
.csparam vddc = {vdd}

.control
set num_threads=1
* DC: on-resistance against level
dc va 0.3 1.45 0.005
let r_in = 1m/abs(i(vti))
let r_s2 = 1m/abs(i(vts))
let r_tp = 1m/abs(i(vtt))
let r_c1 = 1m/abs(i(vcp1))
let r_c2 = 1m/abs(i(vcp2))
let r_ci = 1m/abs(i(vci))
meas dc ron_input_max_ohm max r_in from=0.4 to=1.4
meas dc ron_int2_sample_max_ohm max r_s2 from=0.45 to=1.35
meas dc ron_top_plate_ohm find r_tp at=0.45
let r_48 = 1m/abs(i(vt48))
let r_rfp = 1m/abs(i(vrfp))
let r_rfn = 1m/abs(i(vrfn))
meas dc ron_tgate_4_8_max_ohm max r_48 from=0.4 to=1.4
meas dc ron_ref_n_at_0v4_ohm find r_rfn at=0.4
meas dc ron_ref_p_at_1v4_ohm find r_rfp at=1.4
let i_off = abs(i(vlk))/1n
meas dc ioff_ref_na find i_off at=1.4
meas dc ron_chop_ch1_max max r_c1 from=0.45 to=1.35
meas dc ron_chop_ch0_max max r_c2 from=0.45 to=1.35
meas dc ron_chop_in_max_ohm max r_ci from=0.35 to=0.55
let ron_chop_out_max_ohm = max(ron_chop_ch1_max, ron_chop_ch0_max)
echo "ron_chop_out_max_ohm = $&ron_chop_out_max_ohm"
let tau_input_ns = (100 + ron_input_max_ohm) * 2p / 1n
echo "tau_input_ns = $&tau_input_ns"

* transient over cycles 0 to 3 and the start of cycle 4
let tstop = 2n + 4*per + 10n
tran 10p $&tstop 0 20p
let half = vddc/2
* phase pins: cycle 1 (D = 1) and cycle 3 (DB = 1)
meas tran tp1r1 when v(p1)=$&half rise=2
meas tran tp1f1 when v(p1)=$&half fall=2
meas tran tp2r1 when v(p2)=$&half rise=2
meas tran tp2f1 when v(p2)=$&half fall=2
meas tran tp1r2 when v(p1)=$&half rise=3
meas tran tp1r3 when v(p1)=$&half rise=4
meas tran tp1f3 when v(p1)=$&half fall=4
meas tran tp2r3 when v(p2)=$&half rise=4
meas tran tp2f3 when v(p2)=$&half fall=4
meas tran tp1r4 when v(p1)=$&half rise=5
* P1G, P1GB of integrator 1 (nMOS and pMOS gates of the input switches)
meas tran tgr1 when v(p1g)=$&half rise=2
meas tran tgf1 when v(p1g)=$&half fall=2
meas tran tgbf1 when v(p1gb)=$&half fall=2
meas tran tgbr1 when v(p1gb)=$&half rise=2
meas tran tgr2 when v(p1g)=$&half rise=3
meas tran tgbf2 when v(p1gb)=$&half fall=3
meas tran tgf3 when v(p1g)=$&half fall=4
meas tran tgbr3 when v(p1gb)=$&half rise=4
meas tran tgr4 when v(p1g)=$&half rise=5
meas tran tgbf4 when v(p1gb)=$&half fall=5
* data-gated enables of integrator 1
meas tran tenr1 when v(xr1.den)=$&half rise=2
meas tran tenf1 when v(xr1.den)=$&half fall=2
meas tran tenbf1 when v(xr1.denb)=$&half fall=2
meas tran tenbr1 when v(xr1.denb)=$&half rise=2
meas tran tbenr3 when v(xr1.dben)=$&half rise=2
meas tran tbenf3 when v(xr1.dben)=$&half fall=2
meas tran tbenbf3 when v(xr1.dbenb)=$&half fall=2
meas tran tbenbr3 when v(xr1.dbenb)=$&half rise=2
* P2G of integrator 1
meas tran tq2r1 when v(p2g)=$&half rise=2

* gating delay, P2 pin to the reference nMOS gates (the later of each pair's two gates)
let gd_d = tenr1 - tp2r1
let gd_db = tbenr3 - tp2r3
let gate_delay_ns = max(gd_d, gd_db)/1n
echo "gate_delay_ns = $&gate_delay_ns"
let gate_delay_pmos_ns = max(tenbf1 - tp2r1, tbenbf3 - tp2r3)/1n
echo "gate_delay_pmos_ns = $&gate_delay_pmos_ns"
let p2g_delay_ns = (tq2r1 - tp2r1)/1n
echo "p2g_delay_ns = $&p2g_delay_ns"
* skew of P1G against the data-gated enable, same edge of the same gate type
let sk1 = abs((tgr1 - tp1r1) - (tenr1 - tp2r1))
let sk2 = abs((tgf1 - tp1f1) - (tenf1 - tp2f1))
let sk3 = abs((tgbf1 - tp1r1) - (tenbf1 - tp2r1))
let sk4 = abs((tgbr1 - tp1f1) - (tenbr1 - tp2f1))
let match_skew_ns = max(max(sk1, sk2), max(sk3, sk4))/1n
echo "match_skew_ns = $&match_skew_ns"
* non-overlap at the switch gates (50 % points): input switch off to reference on, and back
let nov_a1 = min(tenr1, tenbf1) - max(tgf1, tgbr1)
let nov_b1 = min(tgr2, tgbf2) - max(tenf1, tenbr1)
let nov_a3 = min(tbenr3, tbenbf3) - max(tgf3, tgbr3)
let nov_b3 = min(tgr4, tgbf4) - max(tbenf3, tbenbr3)
let nonoverlap_gate_ns = min(min(nov_a1, nov_b1), min(nov_a3, nov_b3))/1n
echo "nonoverlap_gate_ns = $&nonoverlap_gate_ns"

* charge into CH over its rising edge, as a capacitance
meas tran q_ch integ i(vch) from=19n to=30n
let cin_ch_pf = abs(q_ch)/vddc/1p
echo "cin_ch_pf = $&cin_ch_pf"
* 20-80 % edges of the gate lines, cycle 1: P1G, P1GB against the data-gated DEN, DENB
let v20 = 0.2*vddc
let v80 = 0.8*vddc
meas tran e_gr trig v(p1g) val=$&v20 rise=2 targ v(p1g) val=$&v80 rise=2
meas tran e_gf trig v(p1g) val=$&v80 fall=2 targ v(p1g) val=$&v20 fall=2
meas tran e_gbr trig v(p1gb) val=$&v20 rise=2 targ v(p1gb) val=$&v80 rise=2
meas tran e_gbf trig v(p1gb) val=$&v80 fall=2 targ v(p1gb) val=$&v20 fall=2
meas tran e_enr trig v(xr1.den) val=$&v20 rise=2 targ v(xr1.den) val=$&v80 rise=2
meas tran e_enf trig v(xr1.den) val=$&v80 fall=2 targ v(xr1.den) val=$&v20 fall=2
meas tran e_enbr trig v(xr1.denb) val=$&v20 rise=2 targ v(xr1.denb) val=$&v80 rise=2
meas tran e_enbf trig v(xr1.denb) val=$&v80 fall=2 targ v(xr1.denb) val=$&v20 fall=2
let edge_p1g_ns = max(e_gr, e_gf)/1n
let edge_p1gb_ns = max(e_gbr, e_gbf)/1n
let edge_den_ns = max(e_enr, e_enf)/1n
let edge_denb_ns = max(e_enbr, e_enbf)/1n
echo "edge_p1g_ns = $&edge_p1g_ns"
echo "edge_p1gb_ns = $&edge_p1gb_ns"
echo "edge_den_ns = $&edge_den_ns"
echo "edge_denb_ns = $&edge_denb_ns"

* reference settling to 0.1 % of the step, from the P2 pin at 50 %, both plates, both data
let tend1 = tp2f1 - 1n
let tend3 = tp2f3 - 1n
meas tran bp1i find v(bp) at=$&tp2r1
meas tran bp1f find v(bp) at=$&tend1
let e = abs(v(bp) - bp1f)
let thr = 1m*abs(bp1f - bp1i)
meas tran bp1s when e=$&thr cross=last from=$&tp2r1 to=$&tend1
meas tran bn1i find v(bn) at=$&tp2r1
meas tran bn1f find v(bn) at=$&tend1
let e = abs(v(bn) - bn1f)
let thr = 1m*abs(bn1f - bn1i)
meas tran bn1s when e=$&thr cross=last from=$&tp2r1 to=$&tend1
meas tran bp3i find v(bp) at=$&tp2r3
meas tran bp3f find v(bp) at=$&tend3
let e = abs(v(bp) - bp3f)
let thr = 1m*abs(bp3f - bp3i)
meas tran bp3s when e=$&thr cross=last from=$&tp2r3 to=$&tend3
meas tran bn3i find v(bn) at=$&tp2r3
meas tran bn3f find v(bn) at=$&tend3
let e = abs(v(bn) - bn3f)
let thr = 1m*abs(bn3f - bn3i)
meas tran bn3s when e=$&thr cross=last from=$&tp2r3 to=$&tend3
let ref_step_min_v = min(min(abs(bp1f - bp1i), abs(bn1f - bn1i)), min(abs(bp3f - bp3i), abs(bn3f - bn3i)))
echo "ref_step_min_v = $&ref_step_min_v"
let ref_settle_ns = (max(max(bp1s - tp2r1, bn1s - tp2r1), max(bp3s - tp2r3, bn3s - tp2r3)))/1n
echo "ref_settle_ns = $&ref_settle_ns"
* the same on the 0.5 pF plates of integrator 2
meas tran cp1i find v(bp2) at=$&tp2r1
meas tran cp1f find v(bp2) at=$&tend1
let e = abs(v(bp2) - cp1f)
let thr = 1m*abs(cp1f - cp1i)
meas tran cp1s when e=$&thr cross=last from=$&tp2r1 to=$&tend1
meas tran cn1i find v(bn2) at=$&tp2r1
meas tran cn1f find v(bn2) at=$&tend1
let e = abs(v(bn2) - cn1f)
let thr = 1m*abs(cn1f - cn1i)
meas tran cn1s when e=$&thr cross=last from=$&tp2r1 to=$&tend1
meas tran cp3i find v(bp2) at=$&tp2r3
meas tran cp3f find v(bp2) at=$&tend3
let e = abs(v(bp2) - cp3f)
let thr = 1m*abs(cp3f - cp3i)
meas tran cp3s when e=$&thr cross=last from=$&tp2r3 to=$&tend3
meas tran cn3i find v(bn2) at=$&tp2r3
meas tran cn3f find v(bn2) at=$&tend3
let e = abs(v(bn2) - cn3f)
let thr = 1m*abs(cn3f - cn3i)
meas tran cn3s when e=$&thr cross=last from=$&tp2r3 to=$&tend3
let ref_settle_05p_ns = (max(max(cp1s - tp2r1, cn1s - tp2r1), max(cp3s - tp2r3, cn3s - tp2r3)))/1n
echo "ref_settle_05p_ns = $&ref_settle_05p_ns"

* input sampling through 100 ohm and the 8/16 switch, 1 V steps in P1 of cycles 1 and 3
let tsend1 = tp1f1 - 1n
let tsend3 = tp1f3 - 1n
meas tran sp1i find v(bp) at=$&tp1r1
meas tran sp1f find v(bp) at=$&tsend1
let e = abs(v(bp) - sp1f)
let thr = 1m*abs(sp1f - sp1i)
meas tran sp1s when e=$&thr cross=last from=$&tp1r1 to=$&tsend1
meas tran sp3i find v(bp) at=$&tp1r3
meas tran sp3f find v(bp) at=$&tsend3
let e = abs(v(bp) - sp3f)
let thr = 1m*abs(sp3f - sp3i)
meas tran sp3s when e=$&thr cross=last from=$&tp1r3 to=$&tsend3
let input_settle_ns = max(sp1s - tp1r1, sp3s - tp1r3)/1n
echo "input_settle_ns = $&input_settle_ns"
.endc
.end
