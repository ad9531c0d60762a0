* spectrum: whole modulator, -3 dBFS sine on an exact FFT bin, 8192 cycles after a 64-cycle warm-up

.param nwarm = 64
.param nfft = 8192
* bin 13 (17.92 kHz in fast mode): the lowest whose Kaiser main lobe, six bins each side, clears DC's;
* its 2nd harmonic (bin 26) lies in the 44.1 kHz band (bins 1 to 32), its 3rd (bin 39) beyond it
.param kbin = 13
.param amp = '10 ** (-3 / 20)'
* stage 2 runs in the fast mode only (CR-2)
.param cascade = speed

.include benches/modulator_sine.inc
.include benches/modulator_solver.inc

.param fsig = 'kbin * fclk / nfft'
.param tstop = 't0 + (nwarm + nfft + 1) * tclk'
.csparam tstop = {tstop}
.csparam t0 = {t0}
.csparam tclk = {tclk}
.csparam nwarm = {nwarm}
.csparam nfft = {nfft}
.csparam kbin = {kbin}
.csparam fsig = {fsig}
.csparam amp = {amp}
.csparam vsupply = {vdd}

* CLK and DOUT at DOUT's load, its Q and the decision D for the capture's check; y1 and y2 for the peaks
.save v(q) v(clk) v(dout) v(xdut.d) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n $&tstop 0 $&tmax uic
let y1 = v(xdut.y1p) - v(xdut.y1n)
let y2 = v(xdut.y2p) - v(xdut.y2n)
wrdata spectrum.txt v(q) y1 y2 v(clk) v(dout) v(xdut.d)
echo "t0_s = $&t0"
echo "tclk_s = $&tclk"
echo "vdd_v = $&vsupply"
echo "nwarm = $&nwarm"
echo "nfft = $&nfft"
echo "kbin = $&kbin"
echo "fsig_hz = $&fsig"
echo "amp_fs = $&amp"
.endc
.end
