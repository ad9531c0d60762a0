int3_ratio: charge gains of stage 2's capacitor array alone, as in the integration phase

* summing nodes held at 0 V by current probes, each with its side's top plates as P2A joins them
vsn sn 0 0
vsp sp 0 0
vsbp sbp 0 dc 0 ac 0
vsbn sbn 0 dc 0 ac 0
vrbp rbp 0 dc 0 ac 0
vrbn rbn 0 dc 0 ac 0
vrap rap 0 dc 0 ac 0
vran ran 0 dc 0 ac 0
* each plate pair is driven in turn, +-0.5 V at 10 kHz, the others at AC ground
vop op 0 dc 0 ac 0.5
von on 0 dc 0 ac 0.5 180

xdut sn sp sbp sbn rbp rbn rap ran sn sp op on 0 int3_caps

.control
set num_threads=1
* Ci3: OP/ON
ac lin 1 10k 10k
let ici = mag(i(vsn) - i(vsp))
* Cs3: the sampled plates
alter @vop[acmag] = 0
alter @von[acmag] = 0
alter @vsbp[acmag] = 0.5
alter @vsbn[acmag] = 0.5
alter @vsbn[acphase] = 180
ac lin 1 10k 10k
let ics = mag(i(vsn) - i(vsp))
* Cr3b: D2's reference plates
alter @vsbp[acmag] = 0
alter @vsbn[acmag] = 0
alter @vrbp[acmag] = 0.5
alter @vrbn[acmag] = 0.5
alter @vrbn[acphase] = 180
ac lin 1 10k 10k
let icrb = mag(i(vsn) - i(vsp))
* Cr3a: D1's reference plates
alter @vrbp[acmag] = 0
alter @vrbn[acmag] = 0
alter @vrap[acmag] = 0.5
alter @vran[acmag] = 0.5
alter @vran[acphase] = 180
ac lin 1 10k 10k
let icra = mag(i(vsn) - i(vsp))
* charge gains against Ci3's, wiring and couplings between the sides included
let ratio_cs = ac2.ics / ac1.ici
let ratio_crb = ac3.icrb / ac1.ici
let ratio_cra = icra / ac1.ici
* the canceller needs Cs3/Cr3b = 1 and Cr3a/Cr3b = 1/8; Ci3 sets only stage 2's loop gain
let y2_path = ratio_cs / ratio_crb
let y2_path_error_pct = abs(y2_path - 1) * 100
let d1_path_error_pct = (ratio_cra / ratio_crb * 8 - 1) * 100
let cs_ci_error_pct = (ratio_cs / 0.25 - 1) * 100
let crb_ci_error_pct = (ratio_crb / 0.25 - 1) * 100
echo "ratio_cs = $&ratio_cs"
echo "ratio_crb = $&ratio_crb"
echo "ratio_cra = $&ratio_cra"
echo "y2_path_error_pct = $&y2_path_error_pct"
echo "d1_path_error_pct = $&d1_path_error_pct"
echo "cs_ci_error_pct = $&cs_ci_error_pct"
echo "crb_ci_error_pct = $&crb_ci_error_pct"
.endc
.end
