* model: integrator3's coefficients on y2, D1 and D2 from y3's steps, fast mode

.param fclk = '5.6448e6 * (1 + speed)'
.param tclk = '1 / fclk'
.param tramp = 0.5u
.param t0 = 1u
* warm-up cycles, then four periods of the 8-cycle pattern
.param nservo = 16
.param ncycle = 50
.param tstop = 't0 + ncycle * tclk + 10n'
.param y2amp = 0.3
.csparam tstop = {tstop}
.csparam t0 = {t0}
.csparam tclk = {tclk}
.csparam ncycle = {ncycle}
.csparam nservo = {nservo}

* supply ramp: bias and the CMFB start from zero
vdd vdd 0 pwl(0 0 tramp {vdd})
vspeed speed 0 pwl(0 0 tramp 'speed * vdd')
ibias ibias 0 10u
xbias vdd 0 ibias speed vbp vbpc vbnc vbcm bias

* clock through 50 ohm with 1 ns edges
vclk clks 0 pulse(0 {vdd} t0 1n 1n '0.5 * tclk - 1n' tclk)
rclk clks clk 50
xclk vdd 0 clk p1 p1b p2 p2b p1a p1ab p2a p2ab ch chb clock_gen

.include benches/references.inc

* stage on
ven en 0 {vdd}
venb enb 0 0

* decisions change 3 ns into P1, as the comparators give them: D2 high in odd cycles, D1 high in
* cycles 1 and 2 of every 4, so each 8 cycles take every combination with both levels of y2
vd2 d2s 0 pulse(0 {vdd} 't0 + 3n' 0.3n 0.3n 'tclk - 0.3n' '2 * tclk')
vd2b d2bs 0 pulse({vdd} 0 't0 + 3n' 0.3n 0.3n 'tclk - 0.3n' '2 * tclk')
vd1 d1s 0 pulse(0 {vdd} 't0 + 3n' 0.3n 0.3n '2 * tclk - 0.3n' '4 * tclk')
vd1b d1bs 0 pulse({vdd} 0 't0 + 3n' 0.3n 0.3n '2 * tclk - 0.3n' '4 * tclk')
rd2 d2s d2 1k
rd2b d2bs d2b 1k
rd1 d1s d1 1k
rd1b d1bs d1b 1k

* y2: +y2amp in cycles 1 to 4 of every 8, -y2amp in 5 to 8, changing in the middle of P2, while
* Cs3's bottom plates sit at VCM
vpat pat 0 pulse('-y2amp' 'y2amp' 't0 - 0.25 * tclk' 1n 1n '4 * tclk - 1n' '8 * tclk')
* warm-up servo until the middle of P2 of cycle nservo: it brings the pattern's orbit of y3 to about
* +-0.25 V around zero, whatever the supply's ramp left on Ci3
vservo servo 0 pwl(0 1 't0 + (nservo - 0.25) * tclk' 1 't0 + (nservo - 0.25) * tclk + 1n' 0)
* smooth limit: a clipped servo stalled the solver at ss_hot (about 20 iterations a time point)
by2 y2d 0 v = 'v(pat) + v(servo) * 0.5 * tanh(-4 * (v(y3p) - v(y3n) + 0.12))'
by2p y2ps 0 v = '0.9 + 0.5 * v(y2d)'
by2n y2ns 0 v = '0.9 - 0.5 * v(y2d)'
ry2p y2ps y2p 200
ry2n y2ns y2n 200

xint3 vdd 0 y2p y2n vrefp vrefn vcmi vcm vbcm vbp vbpc vbnc p1 p1b p2 p2b p1a p1ab p2a p2ab
+ d1 d1b d2 d2b en enb y3p y3n integrator3
* comparator 2, strobed by P1, as y3's load in the loop
xcmp vdd 0 p1 y3p y3n d2c d2bc dout2c comparator
.include spice/integrator3.spice

* Sparse 1.3: with the array's coupling capacitors KLU took four times the Newton iterations
.save v(y2p) v(y2n) v(y3p) v(y3n) v(d1) v(d2) v(p1a) v(p2a)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n $&tstop 0 1n uic
let y2 = v(y2p) - v(y2n)
let y3 = v(y3p) - v(y3n)
let d1 = v(d1)
let d2 = v(d2)
let p1a = v(p1a)
let p2a = v(p2a)
wrdata int3_coeffs.txt y2 y3 d1 d2 p1a p2a
echo "t0_s = $&t0"
echo "tclk_s = $&tclk"
echo "ncycle = $&ncycle"
echo "nservo = $&nservo"
.endc
.end
