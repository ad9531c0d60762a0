* Whole-modulator stimulus shared by the bitstream and power benches. The deck sets xin (DC input in
* units of full scale) and cascade, and takes fclk, tclk and t0 from here; cycle 1 starts at t0.

.param fclk = '5.6448e6 * (1 + speed)'
.param tclk = '1 / fclk'
.param tramp = 0.5u
.param t0 = 1u

* supply ramp: bias and both CMFB loops start from zero
vdd vdd 0 pwl(0 0 tramp {vdd})
vss vss 0 0
vspeed speed 0 pwl(0 0 tramp 'speed * vdd')
* CASCADE from the supply ramp, at the level the deck sets (cascade 0 or 1)
vcascade cascade 0 pwl(0 0 tramp 'cascade * vdd')

* clock through 50 ohm with 1 ns edges
vclk clks 0 pulse(0 {vdd} t0 1n 1n '0.5 * tclk - 1n' tclk)
rclk clks clk 50

* DC input at 0.9 V common mode, 100 ohm a side; full scale is 1 V peak differential
vinp vinps 0 '0.9 + 0.5 * xin'
vinn vinns 0 '0.9 - 0.5 * xin'
rinp vinps vinp 100
rinn vinns vinn 100

.include benches/references.inc

* IBIAS is sunk from the bias block's pMOS diode, so it counts in the supply current
ibias ibias 0 10u

xdut vdd vss clk speed cascade vinp vinn vrefp vrefn vcm vcmi ibias dout dout2 modulator

* DOUT load: a kit flip-flop that takes DOUT at CLK's falling edge, half a cycle from each change of
* DOUT (which follows CLK's rise), reset input tied off
xff clk dout vdd vss vss vdd vdd q sky130_fd_sc_hd__dfrtn_1
* DOUT2 takes the same load
xff2 clk dout2 vdd vss vss vdd vdd q2 sky130_fd_sc_hd__dfrtn_1

.include spice/integrator1.spice
.include spice/integrator2.spice
.include spice/integrator3.spice
.include spice/modulator.spice
