* baseline servo loop gain

vdd vdd 0 {vdd}
xbias vdd 0 ib_pre ib_srv ib_g9 ib_g3 ib_g1 ib_buf ib_cmp9 ib_cmp3 v_bl v_x9 v_x3 v_x1 v_th vref bias

* unused bias outputs
xd4 ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xd5 ib_cmp9 ib_cmp9 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xd6 ib_cmp3 ib_cmp3 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* front end, loop broken at the servo output
xpreamp vdd 0 in pre ib_pre preamp
xservo vdd 0 pre servo_out v_bl ib_srv servo
vprobe servo_out in dc 0 ac 0
iprobe 0 in dc 0 ac 0
cw_in in 0 0.3p
cw_pre pre 0 0.5p
cw_ib_pre ib_pre 0 0.1p
cw_ib_srv ib_srv 0 0.1p

* gain core and hold capacitors load PRE
xgain vdd 0 pre a9 a3 out9 out3 out1 v_x9 v_x3 v_x1 ib_g9 ib_g3 ib_g1 gain_core
xhold9 out9 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xhold3 out3 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xhold1 out1 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* detector and leakage
cdet in det 50p
vdet det 0 -2
ileak in det dc 10n

.control
let pm = 0
foreach leak 10n 10u
  alter ileak dc=$leak
  alter vprobe ac=1
  alter iprobe ac=0
  ac dec 40 1 100meg
  set voltage_run = $curplot
  alter vprobe ac=0
  alter iprobe ac=1
  ac dec 40 1 100meg
  set current_run = $curplot
  let tv = -{$voltage_run}.servo_out / {$voltage_run}.in
  let ip = {$current_run}.vprobe#branch
  let ti = -ip / (1 + ip)
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let mag = db(loop)
  let phase = 180 / pi * cph(loop)
  let low_gain = mag[0]
  meas ac f_unity when mag=0 fall=1
  meas ac phase_unity find phase when mag=0 fall=1
  let margin = 180 + phase_unity
  echo "leak $leak: gain at 1 Hz $&low_gain dB, crossover $&f_unity Hz, margin $&margin"
  if pm = 0
    let pm = margin
  else
    let pm = min(pm, margin)
  end
  destroy $voltage_run $current_run
end
echo "phase_margin_deg = $&pm"
.endc

.end
