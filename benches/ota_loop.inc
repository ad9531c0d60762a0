* Shared analysis of the OTA loop benches. The circuit (supply, bias, held phases, probes and DC servos)
* is benches/ota_loop_circuit.inc; the deck around it names the OTA pins as that file says.
* Middlebrook's double injection: T = (Tv Ti - 1) / (Tv + Ti + 2) with Tv = -v(return) / v(forward) from
* voltage injection and Ti = i(return) / i(forward) from current injection, both currents into the circuit.

.include benches/ota_loop_circuit.inc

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
