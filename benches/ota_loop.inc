* Shared part of the OTA loop benches: probes, DC servos and the analysis. The deck around it names the
* OTA pins op, on (outputs), gpo, gn (inputs), vcmco (slice gates) and the network side opn, onn, vcmcn.
* Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2) with Tv = -v(return) / v(forward) from
* voltage injection and Ti = i(return) / i(forward) from current injection, both currents into the circuit.
* The held loop has no DC path at the OTA inputs and VCMC (DR-5). Each gets 1 Gohm from a DC servo whose
* sense nodes sit behind 1 F, so the servos set the operating point and vanish from every AC run.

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
bdm dmset 0 v = v(vcmi) + 100 * (v(outpf) - v(outnf) - vod)
rdp dmset gn 1e9 noisy=0
bdn dmsetn 0 v = v(vcmi) - 100 * (v(outpf) - v(outnf) - vod)
rdn dmsetn gp 1e9 noisy=0
bcm cmset 0 v = v(vbcm) + 100 * ((v(outpf) + v(outnf)) / 2 - v(vcm))
rcm1 cmset vcmco 1e9 noisy=0

.control
set num_threads=1

foreach config 1 0
  alterparam s2 = $config
  reset
  op
  let incm = (v(gpo) + v(gn)) / 2
  let outcm = (v(op) + v(on)) / 2
  let vcmc = v(vcmco)
  echo "config $config: in_cm_v = $&incm, out_cm_v = $&outcm, vcmc_v = $&vcmc"
  if abs(incm - 0.45) > 0.05
    echo "loop bench: input common mode off VCMI by over 50 mV (DR-5), no figures"
    quit 1
  end
  if abs(outcm - 0.9) > 0.05
    echo "loop bench: output common mode off VCM by over 50 mV (DR-5), no figures"
    quit 1
  end

  * differential: voltage injection, then current injection
  alter @vprp[acmag] = 1
  alter @vprn[acmag] = 1
  alter @vprn[acphase] = 180
  ac dec 40 1e3 3e9
  let tv = -(v(op) - v(on)) / (v(opn) - v(onn))
  set vplot = $curplot
  alter @vprp[acmag] = 0
  alter @vprn[acmag] = 0
  alter @iinp[acmag] = 1
  alter @iinn[acmag] = 1
  alter @iinn[acphase] = 180
  ac dec 40 1e3 3e9
  let ti = -(vprp#branch - vprn#branch) / (2 + vprp#branch - vprn#branch)
  let t = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  meas ac fc when tdb = 0 fall = 1
  meas ac phc find tph when tdb = 0 fall = 1
  meas ac g0 find tdb at = 1e3
  let pm = 180 + phc
  let fcm = fc / 1e6
  set pm_dm_$config = "$&pm"
  set fc_dm_$config = "$&fcm"
  set gain_0_$config = "$&g0"
  alter @iinp[acmag] = 0
  alter @iinn[acmag] = 0

  * common mode: the same at VCMC
  alter @vprc[acmag] = 1
  ac dec 40 1e3 3e9
  let tv = -v(vcmcn) / v(vcmco)
  set vplot = $curplot
  alter @vprc[acmag] = 0
  alter @iinc[acmag] = 1
  ac dec 40 1e3 3e9
  let ti = -vprc#branch / (1 + vprc#branch)
  let t = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  meas ac fc when tdb = 0 fall = 1
  meas ac phc find tph when tdb = 0 fall = 1
  let pm = 180 + phc
  let fcm = fc / 1e6
  set pm_cm_$config = "$&pm"
  set fc_cm_$config = "$&fcm"
end

let cm_worst = $pm_cm_1
if $pm_cm_0 < $pm_cm_1
  let cm_worst = $pm_cm_0
end
echo "pm_integration_deg = $pm_dm_1"
echo "fc_integration_mhz = $fc_dm_1"
echo "pm_sampling_deg = $pm_dm_0"
echo "fc_sampling_mhz = $fc_dm_0"
echo "cm_pm_deg = $&cm_worst"
echo "cm_pm_integration_deg = $pm_cm_1"
echo "cm_fc_integration_mhz = $fc_cm_1"
echo "cm_pm_sampling_deg = $pm_cm_0"
echo "cm_fc_sampling_mhz = $fc_cm_0"
echo "loop_gain_0v_db = $gain_0_1"

* DC loop gain with the output held at +-0.4 V differential (DR-4), integration configuration
alterparam s2 = 1
foreach level 0.4 -0.4
  alterparam vod = $level
  reset
  op
  let vodm = v(op) - v(on)
  set vod_dc = "$&vodm"
  alter @vprp[acmag] = 1
  alter @vprn[acmag] = 1
  alter @vprn[acphase] = 180
  ac lin 1 1e3 1e3
  let tv = -(v(op) - v(on)) / (v(opn) - v(onn))
  set vplot = $curplot
  alter @vprp[acmag] = 0
  alter @vprn[acmag] = 0
  alter @iinp[acmag] = 1
  alter @iinn[acmag] = 1
  alter @iinn[acphase] = 180
  ac lin 1 1e3 1e3
  let ti = -(vprp#branch - vprn#branch) / (2 + vprp#branch - vprn#branch)
  let t = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
  let g = db(t)
  echo "output at $vod_dc V differential: loop gain $&g dB"
  if $level > 0
    set gain_p = "$&g"
  else
    set gain_m = "$&g"
  end
end
echo "loop_gain_p04_db = $gain_p"
echo "loop_gain_m04_db = $gain_m"

* unchopped input-referred noise of the OTA in the integration loop (an estimate: .noise, clocks held)
alterparam vod = 0
reset
alter @vnoise[acmag] = 1
noise v(op, on) vnoise dec 10 100 1e8
setplot previous
* ngspice gives V/rtHz; points fall on 1 kHz and 1 MHz exactly, 10 a decade from 100 Hz
let nd = inoise_spectrum * 1e9
let f1k = frequency[10]
let f1meg = frequency[40]
if abs(f1k / 1e3 - 1) > 1e-3 or abs(f1meg / 1e6 - 1) > 1e-3
  echo "loop bench: noise points missed 1 kHz or 1 MHz"
  quit 1
end
let n1k = nd[10]
let n1meg = nd[40]
echo "noise_1k_nv_per_rthz_estimate = $&n1k"
echo "noise_1meg_nv_per_rthz_estimate = $&n1meg"

* In-band noise of the chopped OTA, an estimate from .noise (clocks held): chopping at fs/2 moves the
* noise that the sampling folds from the odd multiples of fs/2 into the band, so the in-band power is
* 2 fB sum over odd k of S(k fs/2). S is the output noise density referred to the input by the
* closed-loop gain at 1 kHz, so the sum falls off with the closed loop's own bandwidth. The lin sweep
* puts its points on fs/2, 3 fs/2, ... up to 300 MHz. pV^2 is 1e-12 V^2, as in the noise budget.
let h0 = onoise_spectrum[10] / inoise_spectrum[10]
set h0v = "$&h0"
let nodd = floor(3e8 / $&fsamp + 0.5)
let fodd_first = $&fsamp / 2
let fodd_last = (2 * nodd - 1) * $&fsamp / 2
noise v(op, on) vnoise lin $&nodd $&fodd_first $&fodd_last
setplot previous
let sodd = (onoise_spectrum / $h0v) * (onoise_spectrum / $h0v)
let inband = 2 * $&fband * mean(sodd) * length(sodd) * 1e12
let s_half = sqrt(sodd[0]) * 1e9
echo "noise at fs/2, referred to the input: $&s_half nV/rtHz"
echo "inband_noise_pv2_estimate = $&inband"
.endc
