* gain stage loop gain, linear and clamped
.include $ROOT/spice/front_end.spice
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 1
vss vss 0 0

xbias vdd vss ib_pre ib_srv ib9 ib3 ib1 ib_buf ib_cmp9 ib_cmp3 v_bl v_x9 v_x3 v_x1 v_th vref bias
rbuf_load ib_buf vss 50k

* detector and front end
vdetector detector_bias 0 -2
cdetector in detector_bias 50p
ileak in detector_bias 1u
xfront vdd vss in pre v_bl ib_pre ib_srv front_end

* bias for the knee copy
ib_core9 vdd ib_core9 10u

* linear stages on the front end, probe from drive to load; the pairs' well bias (PAIR_BULK) comes
* straight from vdd, which carries no ripple here
* gain 1 takes its pair reference from V_X3, as inside gain_core
x9 vdd vss pre v_x9 a9 b9 out9 ib9 pbias_x9 ptail_x9 vdd gain_stage9
x3 vdd vss pre v_x3 a3 b3 out3 ib3 pbias_x3 ptail_x3 vdd gain_stage3
x1 vdd vss pre v_x3 a1 b1 out1 ib1 pbias_x1 ptail_x1 vdd gain_stage1
vi9 b9 a9 dc 0 ac 0
ii9 0 b9 dc 0 ac 0
vi3 b3 a3 dc 0 ac 0
ii3 0 b3 dc 0 ac 0
vi1 b1 a1 dc 0 ac 0
ii1 0 b1 dc 0 ac 0

* clamped copies: the servo cancels any steady input charge, so these are driven
* from the V_BL tap behind the preamp output resistance
eclamp clamp_source 0 v_bl 0 1
vclamp clamp_drive clamp_source 0.8
rclamp clamp_drive pre_clamp 20
vknee knee_drive clamp_source 0.1
rknee knee_drive pre_knee 20
xc9 vdd vss pre_clamp v_x9 ac9 bc9 outc9 ib_cmp9 pbias_xc9 ptail_xc9 vdd gain_stage9
xc3 vdd vss pre_clamp v_x3 ac3 bc3 outc3 ib_cmp3 pbias_xc3 ptail_xc3 vdd gain_stage3
xk9 vdd vss pre_knee v_x9 ak9 bk9 outk9 ib_core9 pbias_xk9 ptail_xk9 vdd gain_stage9
vic9 bc9 ac9 dc 0 ac 0
iic9 0 bc9 dc 0 ac 0
vic3 bc3 ac3 dc 0 ac 0
iic3 0 bc3 dc 0 ac 0
vik9 bk9 ak9 dc 0 ac 0
iik9 0 bk9 dc 0 ac 0

* hold capacitor replicas
xh9 out9 vss sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xh3 out3 vss sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xh1 out1 vss sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xhc9 outc9 vss sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xhc3 outc3 vss sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xhk9 outk9 vss sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1

.control
op
let baseline9 = v(a9)
let baseline3 = v(a3)
let baseline1 = v(a1)
let pre_offset = v(pre) - v(v_bl)
let clamp_out9 = v(ac9)
let clamp_out3 = v(ac3)
let knee_out9 = v(ak9)
echo "baseline9_v = $&baseline9"
echo "baseline3_v = $&baseline3"
echo "baseline1_v = $&baseline1"
echo "pre_offset_v = $&pre_offset"
echo "clamped_out9_v = $&clamp_out9"
echo "clamped_out3_v = $&clamp_out3"
echo "knee_out9_v = $&knee_out9"
set worst = 180
foreach probe 9 3 1 c9 c3 k9

  * middlebrook double injection: voltage run, then current run
  alter vi$probe acmag=1
  ac dec 40 10 3e9
  let tv_run = -v(a$probe)/v(b$probe)
  set voltage_plot = $curplot
  alter vi$probe acmag=0
  alter ii$probe acmag=1
  ac dec 40 10 3e9
  alter ii$probe acmag=0
  let returned = i(vi$probe)
  let ti = returned/(1-returned)
  let tv = {$voltage_plot}.tv_run
  let t = (tv*ti-1)/(tv+ti+2)
  let tdb = db(t)
  let tph = 180*cph(t)/pi
  meas ac dc_gain find tdb at=100
  meas ac peak_gain max tdb
  echo "dc_loop_gain_$probe = $&dc_gain"

  * a fully clamped stage has its input pair cut off, so its loop gain stays
  * below 0 dB and it has no crossover to measure
  if peak_gain > 0
    meas ac crossover when tdb=0
    meas ac phase find tph when tdb=0
    let pm = 180+phase
    echo "crossover_$probe = $&crossover"
    echo "pm_$probe = $&pm"
    if pm < $worst
      set worst = "$&pm"
    end
  else
    echo "peak_loop_gain_$probe = $&peak_gain"
  end
end
echo "phase_margin_deg = $worst"
.endc
.end
