* front end and gain core with their bias, detector and hold-capacitor loads

.include $ROOT/spice/front_end.spice

vsupply vdd 0 {vdd}
xbias vdd 0 ib_pre ib_srv ib_g9 ib_g3 ib_g1 ib_buf ib_cmp9 ib_cmp3 v_bl v_x9 v_x3 v_x1 v_th vref bias
xfront vdd 0 in pre v_bl ib_pre ib_srv front_end
xgain vdd 0 pre a9 a3 out9 out3 out1 v_x9 v_x3 v_x1 ib_g9 ib_g3 ib_g1 gain_core

* tracking hold capacitors, 0.5 pF each
xhold9 out9 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xhold3 out3 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xhold1 out1 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* detector: 50 pF to its negative bias, leakage out of IN
vdetector detector_bias 0 -2
cdetector in detector_bias 50p
