* Analysis of the model's OTA decks (ota1.sp, ota2.sp, ota3.sp): the loop benches' circuit, and around
* the second OTA instance its held outputs and inputs. Every figure is printed as "name = value" for
* model/blocks.py.
*
* Printed: the operating point and the OTA's offset; the loop gain at 1 kHz in the integration
* configuration with the output at 0 and +-0.4 V differential and in the sampling configuration at 0 V
* (Middlebrook's double injection, as in the loop benches); both crossings; the output that the OTA
* reaches with its inputs overdriven (the clip levels); the transconductance and largest output current
* of the held copy; the MIM capacitance per area at the corner; and, to noise.txt, the input-referred
* and output noise densities from .noise in the integration configuration (clocks held: an estimate).

.include benches/ota_loop_circuit.inc

vhop hop 0 0.9
vhon hon 0 0.9
vhinp hinp 0 0.45
vhinn hinn 0 0.45
vhvc hvcmc 0 0.6

.csparam mim_ca = {sw_cap_mim_ca}
.csparam mim_dw = {sw_cap_mim_dw}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

let ca_ff_um2 = mim_ca * 1e15
let dw_um = mim_dw * 1e6
echo "mim_ca_ff_per_um2 = $&ca_ff_um2"
echo "mim_dw_um = $&dw_um"

* cases: 0 integration at 0 V, 1 at +0.4 V, 2 at -0.4 V, 3 sampling at 0 V
foreach case 0 1 2 3
  set cs2 = 1
  set cvod = 0
  if $case = 1
    set cvod = 0.4
  end
  if $case = 2
    set cvod = -0.4
  end
  if $case = 3
    set cs2 = 0
  end
  alterparam s2 = $cs2
  alterparam vod = $cvod
  reset
  op
  let incm = (v(gpo) + v(gn)) / 2
  let outcm = (v(op) + v(on)) / 2
  let vodm = v(op) - v(on)
  echo "case $case: s2 $cs2, in_cm_v $&incm, out_cm_v $&outcm, output $&vodm V"
  if abs(incm - 0.45) > 0.05 or abs(outcm - 0.9) > 0.05 or abs(vodm - $cvod) > 0.01
    echo "model OTA deck: the servos missed the operating point in case $case: no figures"
    quit 1
  end
  if $case = 0
    let offset = v(gn) - v(gpo)
    let offset_mv = offset * 1e3
    echo "offset_mv = $&offset_mv"
    let vcmc0 = v(vcmco)
    let inp0 = v(gpo)
    let inn0 = v(gn)
    set vcmc0v = "$&vcmc0"
    set inp0v = "$&inp0"
    set inn0v = "$&inn0"
  end
  alter @vprp[acmag] = 1
  alter @vprn[acmag] = 1
  alter @vprn[acphase] = 180
  ac dec 20 1e3 3e9
  let tv = -(v(op) - v(on)) / (v(opn) - v(onn))
  set vplot = $curplot
  alter @vprp[acmag] = 0
  alter @vprn[acmag] = 0
  alter @iinp[acmag] = 1
  alter @iinn[acmag] = 1
  alter @iinn[acphase] = 180
  ac dec 20 1e3 3e9
  let ti = -(vprp#branch - vprn#branch) / (2 + vprp#branch - vprn#branch)
  let t = ({$vplot}.tv * ti - 1) / ({$vplot}.tv + ti + 2)
  let tdb = db(t)
  alter @iinp[acmag] = 0
  alter @iinn[acmag] = 0
  let g1k = tdb[0]
  echo "loop_gain_db_case$case = $&g1k"
  if $case = 0 or $case = 3
    meas ac fc when tdb = 0 fall = 1
    let fcm = fc / 1e6
    echo "fc_mhz_case$case = $&fcm"
  end
end

* clip levels: targets beyond the swing, the clamped input servos overdrive the inputs
alterparam s2 = 1
foreach target 3.4 -3.4
  alterparam vod = $target
  reset
  op
  let vodm = v(op) - v(on)
  let outcm = (v(op) + v(on)) / 2
  echo "clip target $target V: output $&vodm V, common mode $&outcm V"
  if $target > 0
    echo "clip_high_v = $&vodm"
  else
    echo "clip_low_v = $&vodm"
  end
end

* noise in the integration configuration at 0 V
alterparam vod = 0
reset
alter @vnoise[acmag] = 1
noise v(op, on) vnoise dec 10 10 1e9
setplot previous
wrdata noise.txt inoise_spectrum onoise_spectrum
alter @vnoise[acmag] = 0

* the held copy at the loop's operating point: transconductance from +-0.5 mV, largest current from
* +-0.25 V a side; the current is each output source's, half the difference of the two sides
alter @vhvc[dc] = $vcmc0v
foreach dv 0.5e-3 -0.5e-3 0.5 -0.5
  let vp = $inp0v + $dv / 2
  let vn = $inn0v - $dv / 2
  alter @vhinp[dc] = $&vp
  alter @vhinn[dc] = $&vn
  op
  let iout = (i(vhop) - i(vhon)) / 2
  set iout_$dv = "$&iout"
end
let gm_half = ($iout_0.5e-3 - $iout_-0.5e-3) / 0.5e-3
let gm_ms = abs(gm_half) * 1e3
let imax_ua = (abs($iout_0.5) + abs($iout_-0.5)) / 2 * 1e6
echo "gm_half_ms = $&gm_ms"
echo "imax_ua = $&imax_ua"
.endc
