* Circuit part of the OTA loop benches and of the model's OTA deck: supply, bias, held phases, sources,
* Middlebrook probes and DC servos. The deck around it names the OTA pins op, on (outputs), gpo, gn
* (inputs), vcmco (slice gates) and the network side opn, onn, vcmcn.
* The held loop has no DC path at the OTA inputs and VCMC (DR-5). Each gets 1 Gohm from a DC servo whose
* sense nodes sit behind 1 F, so the servos set the operating point and vanish from every AC run. The
* input servos are clamped 0.25 V either side of VCMI, so that a target beyond the OTA's swing (the
* model's clip levels) leaves the inputs overdriven within their range instead of far outside the rails.

.param s2 = 1
.param vod = 0
* clock and signal band of the mode: fast 11.2896 MHz and 44.1 kHz, slow 5.6448 MHz and 22.05 kHz
.param fsamp = '5.6448e6 * (1 + speed)'
.param fband = '22.05e3 * (1 + speed)'
.csparam fsamp = {fsamp}
.csparam fband = {fband}

vdd vdd 0 {vdd}
vspeed speed 0 '{speed} * {vdd}'
ibias ibias 0 10u
xbias vdd 0 ibias speed vbp vbpc vbnc vbcm bias

* held phases: s2 = 1 integrates (P2, P2A), s2 = 0 samples (P1, P1A); chopper and decision held
vp1 p1 0 '(1 - s2) * vdd'
vp1b p1b 0 's2 * vdd'
vp1a p1a 0 '(1 - s2) * vdd'
vp1ab p1ab 0 's2 * vdd'
vp2 p2 0 's2 * vdd'
vp2b p2b 0 '(1 - s2) * vdd'
vp2a p2a 0 's2 * vdd'
vp2ab p2ab 0 '(1 - s2) * vdd'
vch ch 0 {vdd}
vchb chb 0 0
vd d 0 {vdd}
vdb db 0 0

* sources with their real impedances
vinp vinps 0 0.9
vinn vinns 0 0.9
rinp vinps vinp 100
rinn vinns vinn 100
.include benches/references.inc

* probes: OTA outputs (return) to network (forward); CMFB control (return) to the slices (forward)
vprp op opn dc 0 ac 0
vprn on onn dc 0 ac 0
iinp 0 opn dc 0 ac 0
iinn 0 onn dc 0 ac 0
vprc vcmcn vcmco dc 0 ac 0
iinc 0 vcmco dc 0 ac 0

* DC servos
rsp opn outpf 1e9 noisy=0
rsn onn outnf 1e9 noisy=0
csp outpf 0 1
csn outnf 0 1
bdm dmset 0 v = v(vcmi) + max(-0.25, min(0.25, 100 * (v(outpf) - v(outnf) - vod)))
rdp dmset gn 1e9 noisy=0
bdn dmsetn 0 v = v(vcmi) - max(-0.25, min(0.25, 100 * (v(outpf) - v(outnf) - vod)))
rdn dmsetn gp 1e9 noisy=0
bcm cmset 0 v = v(vbcm) + 100 * ((v(outpf) + v(outnf)) / 2 - v(vcm))
rcm1 cmset vcmco 1e9 noisy=0
