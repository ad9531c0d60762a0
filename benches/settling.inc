* Settling sequence shared by the settling benches; the deck instantiates the first integrator as xint1.

.param fclk = '5.6448e6 * (1 + speed)'
.param tclk = '1 / fclk'
.param tramp = 0.5u
.param t0 = 1u
* cycle 24 takes +FS with D low, a step of 0.5 V; the clock then stops, so its P2 runs on for 300 ns
* to y1's own final value, and the 38 ns reading comes from the same waveform
.param ncycle = 24
* decision in cycle 22: 0 leaves y1 near 0 V before cycle 24, 1 near -0.5 V, the worst start, where
* the integration's first kick runs against the step and drives OTA1 past its swing
.param d22 = 0
.param tm = 't0 + (ncycle - 1) * tclk'
.param tstop = 'tm + 0.5 * tclk + 300n'
.csparam tclk = {tclk}
.csparam tm = {tm}
.csparam tstop = {tstop}
.csparam vsupply = {vdd}

vdd vdd 0 pwl(0 0 tramp {vdd})
vspeed speed 0 pwl(0 0 tramp 'speed * vdd')
ibias ibias 0 10u
xbias vdd 0 ibias speed vbp vbpc vbnc vbcm bias

* clock through 50 ohm with 1 ns edges, 24 high phases
vclk clks 0 pulse(0 {vdd} t0 1n 1n '0.5 * tclk - 1n' tclk {ncycle})
rclk clks clk 50
xclk vdd 0 clk p1 p1b p2 p2b p1a p1ab p2a p2ab ch chb clock_gen

* decision as the comparator gives it: changes 3 ns into P1, high in the odd cycles 1 to 21 (first source),
* then d22 in cycle 22 and high in cycle 23 (second source, in series), low in cycle 24
.param t22 = 't0 + 21 * tclk + 3n'
vd dd dd2 pulse(0 {vdd} 't0 + 3n' 0.3n 0.3n 'tclk - 0.3n' '2 * tclk' 11)
vd2 dd2 0 pwl(0 0 't22' 0 't22 + 0.3n' 'd22 * vdd' 't22 + tclk' 'd22 * vdd' 't22 + tclk + 0.3n' {vdd}
+ 't22 + 2 * tclk' {vdd} 't22 + 2 * tclk + 0.3n' 0)
vdb ddb ddb2 pulse({vdd} 0 't0 + 3n' 0.3n 0.3n 'tclk - 0.3n' '2 * tclk' 11)
vdb2 ddb2 0 pwl(0 0 't22' 0 't22 + 0.3n' '-d22 * vdd' 't22 + tclk' '-d22 * vdd' 't22 + tclk + 0.3n' '-vdd'
+ 't22 + 2 * tclk' '-vdd' 't22 + 2 * tclk + 0.3n' 0)
rd dd d 1k
rdb ddb db 1k

* input: zero, then +FS from the middle of P2 of cycle 23
vinp vinp0 0 pwl(0 0.9 'tm - 0.25 * tclk' 0.9 'tm - 0.25 * tclk + 1n' 1.4)
vinn vinn0 0 pwl(0 0.9 'tm - 0.25 * tclk' 0.9 'tm - 0.25 * tclk + 1n' 0.4)
* warm-up servo, cycles 1 to 19: the input x = 2 (T - y1), within full scale, halves y1's distance to
* T = 0.25 V before a high decision and 0 V before a low one, so y1 leaves cycle 21 at 0 V whatever
* state the supply's ramp left on Ci1 (the choppers may come up out of step before the first P2A fall)
.param tservo = 't0 + 18.75 * tclk'
vservo servo 0 pwl(0 1 'tservo' 1 'tservo + 1n' 0)
bx servo_x 0 v = 'v(servo) * max(-1, min(1, 2 * (0.25 * v(d) / {vdd} - v(y1p) + v(y1n))))'
bxp vinps vinp0 v = '0.5 * v(servo_x)'
bxn vinns vinn0 v = '-0.5 * v(servo_x)'
rinp vinps vinp 100
rinn vinns vinn 100

.include benches/references.inc

xint2 vdd 0 y1p y1n vrefp vrefn vcmi vcm vbcm vbp vbpc vbnc
+ p1 p1b p2 p2b p1a p1ab p2a p2ab d db y2p y2n integrator2

.include spice/integrator2.spice
