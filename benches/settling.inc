* Shared netlist of the settling benches (settling, settling_leak): clock generator, decision, input,
* references and the second integrator as the load. The deck instantiates the first integrator as xint1.

* Warm-up cycles 1 to 21 hold the input at zero with the decision high in the odd cycles, so y1 steps by
* 0.25 V each cycle and comes back near 0 V after cycle 21. Cycles 22 and 23 set where the largest step
* starts: low then high leaves y1 near 0 V; high twice leaves it near -0.5 V, the worst start, because the
* integration's first kick runs against the step and drives OTA1 past its swing. The run checks the start.
* Cycle 24 takes +FS with D low: y1 steps by 0.5 V. The clock stops after its 24th high phase, so P2 of
* cycle 24 goes on for 300 ns and y1 reaches its own final value there; the 38 ns reading comes from the
* same waveform. The transient runs once from each start and int1_settling takes the worse error.

.param fclk = '5.6448e6 * (1 + speed)'
.param tclk = '1 / fclk'
.param tramp = 0.5u
.param t0 = 1u
.param ncycle = 24
* decision in cycle 22: 0 leaves y1 near 0 V before cycle 24, 1 near -0.5 V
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
vinp vinps 0 pwl(0 0.9 'tm - 0.25 * tclk' 0.9 'tm - 0.25 * tclk + 1n' 1.4)
vinn vinns 0 pwl(0 0.9 'tm - 0.25 * tclk' 0.9 'tm - 0.25 * tclk + 1n' 0.4)
rinp vinps vinp 100
rinn vinns vinn 100

.include benches/references.inc

xint2 vdd 0 y1p y1n vrefp vrefn vcmi vcm vbcm vbp vbpc vbnc
+ p1 p1b p2 p2b p1a p1ab p2a p2ab d db y2p y2n integrator2

.include spice/integrator2.spice
