* preamp loop gain

vdd vdd 0 {vdd}
xbias vdd 0 ib_pre ib_srv ib_g9 ib_g3 ib_g1 ib_buf ib_cmp9 ib_cmp3 v_bl v_x9 v_x3 v_x1 v_th vref bias

* unused bias outputs
xd4 ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xd5 ib_cmp9 ib_cmp9 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xd6 ib_cmp3 ib_cmp3 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* front end, detector and servo on det, preamp input on in
xpreamp vdd 0 in pre ib_pre preamp
xservo vdd 0 pre det v_bl ib_srv servo
vprobe det in dc 0 ac 0
iprobe 0 in dc 0 ac 0
cw_in det 0 0.3p
cw_pre pre 0 0.5p
cw_ib_pre ib_pre 0 0.1p
cw_ib_srv ib_srv 0 0.1p

* Rf and Cf sit inside the preamp on its IN pin, so no wire outside the cell carries the loop.
* Copies driven from PRE and IN return their current to those nodes and cancel them, and a
* third pair closes the loop through det, so the whole loop passes the probe. Sizes follow the preamp.
xrf_outer det pre 0 sky130_fd_pr__res_high_po_0p35 L=21.3 mult=1 m=1
xcf_outer pre det sky130_fd_pr__cap_mim_m3_1 W=43.2 L=43.2 MF=1 m=1
ein_copy in_copy 0 in 0 1
epre_copy pre_copy 0 pre 0 1
vrf_in in_copy rf_in 0
vrf_pre pre_copy rf_pre 0
vcf_in in_copy cf_in 0
vcf_pre pre_copy cf_pre 0
xrf_copy rf_in rf_pre 0 sky130_fd_pr__res_high_po_0p35 L=21.3 mult=1 m=1
xcf_copy cf_pre cf_in sky130_fd_pr__cap_mim_m3_1 W=43.2 L=43.2 MF=1 m=1
frf_in 0 in vrf_in 1
frf_pre 0 pre vrf_pre 1
fcf_in 0 in vcf_in 1
fcf_pre 0 pre vcf_pre 1

* gain core and hold capacitors load PRE
xgain vdd 0 pre a9 a3 out9 out3 out1 v_x9 v_x3 v_x1 ib_g9 ib_g3 ib_g1 gain_core
xhold9 out9 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xhold3 out3 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xhold1 out1 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* detector and leakage
vdet detector_bias 0 -2
cdet det detector_bias 50p
ileak det detector_bias dc 10n
itest 0 det dc 0 ac 0

* untouched front end for the closed-loop check
xbias_check vdd 0 ib_pre_check ib_srv_check ib_g9_check ib_g3_check ib_g1_check ib_buf_check ib_cmp9_check ib_cmp3_check v_bl_check v_x9_check v_x3_check v_x1_check v_th_check vref_check bias
xd4_check ib_buf_check ib_buf_check 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xd5_check ib_cmp9_check ib_cmp9_check 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xd6_check ib_cmp3_check ib_cmp3_check 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xpreamp_check vdd 0 in_check pre_check ib_pre_check preamp
xservo_check vdd 0 pre_check in_check v_bl_check ib_srv_check servo
cw_in_check in_check 0 0.3p
cw_pre_check pre_check 0 0.5p
cw_ib_pre_check ib_pre_check 0 0.1p
cw_ib_srv_check ib_srv_check 0 0.1p
xgain_check vdd 0 pre_check a9_check a3_check out9_check out3_check out1_check v_x9_check v_x3_check v_x1_check ib_g9_check ib_g3_check ib_g1_check gain_core
xhold9_check out9_check 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xhold3_check out3_check 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xhold1_check out1_check 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
cdet_check in_check detector_bias 50p
ileak_check in_check detector_bias dc 10n
itest_check 0 in_check dc 0 ac 0

.control
let pm = 0
let worst_error = 0
foreach leak 10n 10u
  alter ileak dc=$leak
  alter ileak_check dc=$leak

  * closed loops must match, else the copies do not cancel Rf and Cf
  alter itest ac=1
  alter itest_check ac=1
  ac dec 20 1k 1g
  let check_error = vecmax(abs(pre / pre_check - 1))
  let worst_error = max(worst_error, check_error)
  echo "leak $leak: closed-loop mismatch $&check_error"
  alter itest ac=0
  alter itest_check ac=0

  alter vprobe ac=1
  ac dec 40 1k 1g
  set voltage_run = $curplot
  alter vprobe ac=0
  alter iprobe ac=1
  ac dec 40 1k 1g
  set current_run = $curplot
  alter iprobe ac=0
  let tv = -{$voltage_run}.det / {$voltage_run}.in
  let ip = {$current_run}.vprobe#branch
  let ti = -ip / (1 + ip)
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let mag = db(loop)
  let phase = 180 / pi * cph(loop)
  meas ac f_unity when mag=0 fall=1
  meas ac phase_unity find phase when mag=0 fall=1
  let margin = 180 + phase_unity
  echo "leak $leak: crossover $&f_unity Hz, margin $&margin"
  if pm = 0
    let pm = margin
  else
    let pm = min(pm, margin)
  end
end
echo "closed_loop_error = $&worst_error"
if worst_error < 1e-3
  echo "phase_margin_deg = $&pm"
else
  echo "copies of Rf and Cf do not match the preamp, no phase margin"
end
.endc

.end
