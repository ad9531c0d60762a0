int1_ratio: charge gain Cs1/Ci1 of the first integrator's integration phase, on int1_network alone
* Phases held as in the integration phase: P2, P2A high, P1, P1A low; CH and CHI high (sp onto GN), D high
* (bp on VREFP, bn on VREFN). OTA1's side is held by sources: GP and GN at VCMI through 0 V sources
* that read the summing-node currents, OP and ON driven at VCM, VCMC held at VCM.
* Small-signal runs at 10 kHz, where every switch is a short against the 0.5 pF units:
*   1. +-0.5 V on VREFP/VREFN: the differential current GN - GP is j w (Cs1 and the couplings of the
*      bottom plates to the top plates and summing nodes, the other side's included);
*   2. +-0.5 V on OP/ON: the same current is j w (Ci1 and the couplings of the outputs to sp, sn).
*   3. and 4. the same with VREFP and OP alone, read at GN: the positive side by itself.
* ratio = |I1| / |I2| (differential) is Cs1/Ci1 with the wiring, ideally 4 units / 16 units = 0.25;
* ratio_se is the positive side alone. ratio_error_pct is the larger of the two errors.

vdd vdd 0 {vdd}
* clocks held for the integration phase
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0
vp1a p1a 0 0
vp1ab p1ab 0 {vdd}
vp2a p2a 0 {vdd}
vp2ab p2ab 0 0
vch ch 0 {vdd}
vchb chb 0 0
vd d 0 {vdd}
vdb db 0 0
* references and common-mode levels
vrefp vrefp 0 dc 1.4 ac 0.5
vrefn vrefn 0 dc 0.4 ac 0.5 180
vcmi vcmi 0 0.45
vcm vcm 0 0.9
vbcm vbcm 0 0.9
vinp vinp 0 0.45
vinn vinn 0 0.45
* OTA side: inputs at VCMI through 0 V current probes, outputs driven
vgn gn vcmi 0
vgp gp vcmi 0
vop op 0 dc 0.9 ac 0
von on 0 dc 0.9 ac 0 180
vvcmc vcmc 0 0.9

xdut vdd 0 vinp vinn vrefp vrefn vcmi vcm vbcm p1 p1b p2 p2b p1a p1ab p2a p2ab ch chb ch chb d db
+ y1p y1n gp gn op on vcmc int1_network

.control
set num_threads=1
* 1: differential reference step, charge through Cs1
ac lin 1 10k 10k
let i1 = mag(i(vgn) - i(vgp))
* 2: differential output step, charge through Ci1
alter @vrefp[acmag] = 0
alter @vrefn[acmag] = 0
alter @vop[acmag] = 0.5
alter @von[acmag] = 0.5
ac lin 1 10k 10k
let i2 = mag(i(vgn) - i(vgp))
* 3: VREFP alone, read at GN
alter @vop[acmag] = 0
alter @von[acmag] = 0
alter @vrefp[acmag] = 1
ac lin 1 10k 10k
let i3 = mag(i(vgn))
* 4: OP alone, read at GN
alter @vrefp[acmag] = 0
alter @vop[acmag] = 1
ac lin 1 10k 10k
let i4 = mag(i(vgn))
let ratio = ac1.i1 / ac2.i2
let ratio_se = ac3.i3 / i4
let err_d = abs(ratio / 0.25 - 1) * 100
let err_se = abs(ratio_se / 0.25 - 1) * 100
let ratio_error_pct = err_d
if err_se > err_d
  let ratio_error_pct = err_se
end
echo "ratio = $&ratio"
echo "ratio_se = $&ratio_se"
echo "ratio_diff_error_pct = $&err_d"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
