comparator_offset: input offset of one mismatch sample from an up and a down differential ramp

.param fclk = 11.2896e6
.param tp = {1/fclk}
.param vcm = 0.9
* edges of clock_gen's loaded P1 at tt (10-90 % 0.65 ns rising, 0.50 ns falling)
.param trr = 0.81n
.param trf = 0.63n
* +-10 mV at 0.5 mV a cycle: about twice the largest of the 30 samples' offsets (5.25 mV at tt)
.param vlo = -10m
.param vhi = 10m
.param nramp = 40

xdut vdd 0 clk inp inn d db dout comparator

vvdd vdd 0 {vdd}
* CLK through 50 ohm, strobe at each rise
vclk clks 0 pulse(0 {vdd} {tp/2} {trr} {trf} {tp/2-trr} {tp})
rclk clks clk 50

* two cycles at vlo, up to vhi over nramp cycles, back over nramp cycles
vsp sp 0 pwl(0 {vcm+vlo/2} {(2.25)*tp} {vcm+vlo/2} {(2.25+nramp)*tp} {vcm+vhi/2} {(2.25+2*nramp)*tp} {vcm+vlo/2})
vsn sn 0 pwl(0 {vcm-vlo/2} {(2.25)*tp} {vcm-vlo/2} {(2.25+nramp)*tp} {vcm-vhi/2} {(2.25+2*nramp)*tp} {vcm-vlo/2})
* OTA2's output in P1, as in the comparator bench
rsp sp inp 2.2k
rsn sn inn 2.2k
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 W=26.08 L=26.08 MF=1 m=1
xcn inn 0 sky130_fd_pr__cap_mim_m3_1 W=26.08 L=26.08 MF=1 m=1

* loads: D and DB four NAND2 inputs with wiring (60 fF), DOUT a kit flip-flop's D input with wiring (30 fF)
xcd d 0 sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33 MF=1 m=1
xcdb db 0 sky130_fd_pr__cap_mim_m3_1 W=5.33 L=5.33 MF=1 m=1
xcdout dout 0 sky130_fd_pr__cap_mim_m3_1 W=3.72 L=3.72 MF=1 m=1

.csparam tpc = {tp}
.csparam nr = {nramp}

.control
set num_threads=1
save v(clk) v(inp) v(inn) v(d) v(vdd)
let tstop = (2 + 2*nr + 1)*tpc
tran 10p $&tstop 0 0.05n
let vh = v(vdd)[0]/2
let vin = v(inp) - v(inn)
* strobe k starts at (k + 1/2) tp; D is read at the end of P1 of the cycle
let tchk0 = 1.5*tpc - 0.2e-9
let tchk1 = (2 + nr - 0.5)*tpc - 0.2e-9
let tchk2 = (2 + 2*nr - 0.5)*tpc - 0.2e-9
meas tran dstart find v(d) at=$&tchk0
meas tran dtop find v(d) at=$&tchk1
meas tran dend find v(d) at=$&tchk2
let tup0 = 2*tpc
let tdn0 = (2 + nr)*tpc
* a failed measure leaves the preset value, which the checks below reject
let tflipup = 0
let tflipdn = 0
meas tran tflipup when v(d)=$&vh rise=1 td=$&tup0
meas tran tflipdn when v(d)=$&vh fall=1 td=$&tdn0
let valid = 1
if dstart > vh
  let valid = 0
  echo "D is not low at the start of the up ramp"
end
if dtop < vh
  let valid = 0
  echo "D is not high at the top of the ramp"
end
if dend > vh
  let valid = 0
  echo "D is not low at the end of the down ramp"
end
if tflipup < tup0
  let valid = 0
  echo "no flip on the up ramp"
end
if tflipup > tdn0
  let valid = 0
  echo "no flip on the up ramp"
end
if tflipdn < tdn0
  let valid = 0
  echo "no flip on the down ramp"
end
if valid > 0
  let kup = floor(tflipup/tpc - 0.5)
  let kdn = floor(tflipdn/tpc - 0.5)
  let tsa = (kup + 0.5)*tpc
  let tsb = (kup - 0.5)*tpc
  let tsc = (kdn + 0.5)*tpc
  let tsd = (kdn - 0.5)*tpc
  meas tran vupa find vin at=$&tsa
  meas tran vupb find vin at=$&tsb
  meas tran vdna find vin at=$&tsc
  meas tran vdnb find vin at=$&tsd
  * each threshold midway between the strobes either side of the flip; their mean cancels hysteresis
  * and the input RC's lag
  let thup = (vupa + vupb)/2
  let thdn = (vdna + vdnb)/2
  let threshold_up_mv = thup*1e3
  let threshold_down_mv = thdn*1e3
  let hysteresis_mv = (thup - thdn)*1e3
  let offset_mv = (thup + thdn)/2*1e3
  echo "threshold_up_mv = $&threshold_up_mv"
  echo "threshold_down_mv = $&threshold_down_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "offset_mv = $&offset_mv"
else
  echo "no offset: the ramps found no valid flip"
end
.endc
.end
