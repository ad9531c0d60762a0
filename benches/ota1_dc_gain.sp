* ota1_dc_gain: OTA1 alone, open-loop differential DC gain with its output at 0 V and +-0.4 V differential

* The architecture's budget for OTA1 is a DC gain of at least 60 dB within +-0.4 V. The OTA is biased by
* the bias block from 10 uA and loaded by 2 pF a side. A DC servo on the inverting input holds the output
* at vod and another on VCMC holds its common mode at VCM, each through 1 Gohm from sense nodes behind 1 F,
* so they set the operating point and vanish at 1 kHz, where a 1 V AC source in series with the
* non-inverting input gives the gain. The servos are clamped within the supply (the input one to 0.9 V),
* so that the operating point has no second solution with an input far outside the rails.

.param vod = 0
vdd vdd 0 {vdd}
vspeed speed 0 '{speed} * {vdd}'
ibias ibias 0 10u
xbias vdd 0 ibias speed vbp vbpc vbnc vbcm bias
.include build/netlists/bias.spice

vcmi vcmi 0 0.45
vcm vcm 0 0.9
vac inpa inp dc 0 ac 1
rinp vcmi inpa 1k
xota vdd 0 inp inn outp outn vcmc vbp vbpc vbnc ota1
clp outp 0 2p
cln outn 0 2p

rsp outp outpf 1e9 noisy=0
rsn outn outnf 1e9 noisy=0
csp outpf 0 1
csn outnf 0 1
bdm dmset 0 v = max(0, min(0.9, v(vcmi) + 100 * (v(outpf) - v(outnf) - vod)))
rdm dmset inn 1e9 noisy=0
bcm cmset 0 v = max(0, min(vdd, v(vbcm) + 100 * ((v(outpf) + v(outnf)) / 2 - v(vcm))))
rcm cmset vcmc 1e9 noisy=0

.control
set num_threads=1
foreach level 0 0.4 -0.4
  alterparam vod = $level
  reset
  op
  let vodm = v(outp) - v(outn)
  let cm = (v(outp) + v(outn)) / 2
  echo "op at $level: vodm $&vodm cm $&cm"
  if abs(vodm - $level) > 0.01 or abs(cm - 0.9) > 0.02
    echo "ota1_dc_gain: the servos missed the operating point at $level V: no figures"
    quit 1
  end
  set at = "output $&vodm V differential, common mode $&cm V"
  ac lin 1 1e3 1e3
  let g = db(v(outp) - v(outn))
  echo "$at: gain $&g dB"
  set g_$level = "$&g"
end
let gains = vector(3)
let gains[0] = $g_0
let gains[1] = $g_0.4
let gains[2] = $g_-0.4
let gmin = vecmin(gains)
echo "gain_0v_db = $g_0"
echo "gain_p04_db = $g_0.4"
echo "gain_m04_db = $g_-0.4"
echo "gain_min_db = $&gmin"
.endc
.end
