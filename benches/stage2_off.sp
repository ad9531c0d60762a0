stage2_off: stage 2's supply current with CASCADE low

.param fclk = '5.6448e6 * (1 + speed)'
.param tclk = '1 / fclk'
.param tramp = 0.5u
.param t0 = 1u
.param tstop = 't0 + 20 * tclk'
.include benches/transient_options.inc
.csparam tstop = {tstop}
.csparam tfrom = 't0 + 12 * tclk'
.csparam tramp = {tramp}
.csparam tmax = 8e-9

* main supply, and stage 2's own so that its current is read alone
vdd vdd 0 pwl(0 0 tramp {vdd})
vdd2 vdd2 0 pwl(0 0 tramp {vdd})
vspeed speed 0 pwl(0 0 tramp 'speed * vdd')
vcas cascade 0 0

* clock through 50 ohm with 1 ns edges
vclk clks 0 pulse(0 {vdd} t0 1n 1n '0.5 * tclk - 1n' tclk)
rclk clks clk 50

* y2 as stage 1 drives it: +-0.3 V differential about 0.9 V, through 1 kohm
vy2p y2ps 0 sin(0.9 0.15 '0.29 * fclk')
vy2n y2ns 0 sin(0.9 -0.15 '0.29 * fclk')
ry2p y2ps y2p 1k
ry2n y2ns y2n 1k

* D1, D1B: comparator 1's decisions, alternating, 3 ns after CLK's rise
* 0.5 ns edges: its output inverter into the reference gates of three integrators
vd1 d 0 pulse(0 {vdd} 't0 + 3n' 0.5n 0.5n 'tclk - 0.5n' '2 * tclk')
vd1b db 0 pulse(0 {vdd} 't0 + tclk + 3n' 0.5n 0.5n 'tclk - 0.5n' '2 * tclk')

.include benches/references.inc
ibias ibias 0 10u

* stage 1's clocks and bias, on the main supply
xclk vdd 0 clk p1 p1b p2 p2b p1a p1ab p2a p2ab ch chb clock_gen
xbias vdd 0 ibias speed vbp vbpc vbnc vbcm bias

* stage 2, on vdd2
xcas vdd2 0 cascade p1 p1b p2 p2b p1a p1ab p2a p2ab vbp vbpc vbnc vbcm dout2r
+ q1 q1b q2 q2b q1a q1ab q2a q2ab vbp3 vbpc3 vbnc3 vbcm3 en enb dout2 d d1g d1gb cascade_enable
xint3 vdd2 0 y2p y2n vrefp vrefn vcmi vcm vbcm3 vbp3 vbpc3 vbnc3 q1 q1b q2 q2b q1a q1ab q2a q2ab
+ d1g d1gb d2 d2b en enb y3p y3n integrator3
xcmp2 vdd2 0 q1 y3p y3n d2 d2b dout2r comparator

* stage 1's phase loads, as in the clock_gen bench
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

* DOUT2's load: 50 fF of wire
xc15 dout2 0 sky130_fd_pr__cap_mim_m3_1 W=4.64 L=4.64 MF=1

.include spice/integrator3.spice

.save i(vdd2) i(vrefp) v(dout2) v(y3p) v(y3n) v(xint3.gp) v(xint3.gn) v(xint3.vcmc)
+ v(vbp3) v(vbpc3) v(vbnc3) v(vbcm3)

.control
set num_threads=1
tran 1n $&tstop 0 $&tmax uic
* the last eight cycles, four periods of D1
meas tran iavg avg i(vdd2) from=$&tfrom to=$&tstop
meas tran imax max i(vdd2) from=$&tfrom to=$&tstop
meas tran imin min i(vdd2) from=$&tfrom to=$&tstop
let stage2_off_current_ua = -iavg * 1e6
let stage2_off_peak_ua = max(abs(imax), abs(imin)) * 1e6
* VREFP's current: only stage 2 loads the references here
meas tran iref avg i(vrefp) from=$&tfrom to=$&tstop
let stage2_off_vrefp_ua = -iref * 1e6
meas tran dmax max v(dout2) from=$&tramp to=$&tstop
let dout2_max_mv = dmax * 1e3
echo "stage2_off_current_ua = $&stage2_off_current_ua"
echo "stage2_off_peak_ua = $&stage2_off_peak_ua"
echo "stage2_off_vrefp_ua = $&stage2_off_vrefp_ua"
echo "dout2_max_mv = $&dout2_max_mv"
* levels at the end
foreach n y3p y3n vbp3 vbpc3 vbnc3 vbcm3
  meas tran lv find v($n) at=$&tstop
  let x = lv * 1e3
  echo "{$n}_end_mv = $&x"
end
foreach n gp gn vcmc
  meas tran lv find v(xint3.$n) at=$&tstop
  let x = lv * 1e3
  echo "{$n}_end_mv = $&x"
end
.endc
.end
