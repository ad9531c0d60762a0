* spectrum: whole modulator, -3 dBFS sine on an exact FFT bin, 8192 cycles after a 64-cycle warm-up
* (make spectrum, outside CI). The tone sits on bin 13 of 8192 (17.92 kHz in fast mode): the SNDR code
* gives the tone and DC six bins each side (the Kaiser window's main lobe), so bin 13 is the lowest whose
* lobe clears DC's. Its 2nd harmonic (bin 26) lies in the 44.1 kHz band (bins 1 to 32); the 3rd (bin 39)
* does not, and is read from the spectrum beyond the band, where quantization noise is high.

.param nwarm = 64
.param nfft = 8192
.param kbin = 13
.param amp = '10 ** (-3 / 20)'

.include benches/modulator_sine.inc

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

.save v(q) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1n $&tstop uic
let y1 = v(xdut.y1p) - v(xdut.y1n)
let y2 = v(xdut.y2p) - v(xdut.y2n)
wrdata spectrum.txt v(q) y1 y2
echo "t0_s = $&t0"
echo "tclk_s = $&tclk"
echo "nwarm = $&nwarm"
echo "nfft = $&nfft"
echo "kbin = $&kbin"
echo "fsig_hz = $&fsig"
echo "amp_fs = $&amp"
.endc
.end
