* bias start-up from fast and slow supply ramps

* 10n supply ramp
vsup_f sup_f 0 pwl(0 0 10n {vdd})
rsup_f sup_f vdd_f 1
xbias_f vdd_f 0 ibf1 ibf2 ibf3 ibf4 ibf5 ibf6 ibf7 ibf8 f_bl f_x9 f_x3 f_x1 f_th f_vref bias
vmf1 ibf1 df1 0
xdf1 df1 df1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vmf2 ibf2 df2 0
xdf2 df2 df2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vmf3 ibf3 df3 0
xdf3 df3 df3 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vmf4 ibf4 df4 0
xdf4 df4 df4 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vmf5 ibf5 df5 0
xdf5 df5 df5 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vmf6 ibf6 df6 0
xdf6 df6 df6 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vmf7 ibf7 df7 0
xdf7 df7 df7 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vmf8 ibf8 df8 0
xdf8 df8 df8 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* 100u supply ramp
vsup_s sup_s 0 pwl(0 0 100u {vdd})
rsup_s sup_s vdd_s 1
xbias_s vdd_s 0 ibs1 ibs2 ibs3 ibs4 ibs5 ibs6 ibs7 ibs8 s_bl s_x9 s_x3 s_x1 s_th s_vref bias
vms1 ibs1 ds1 0
xds1 ds1 ds1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vms2 ibs2 ds2 0
xds2 ds2 ds2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vms3 ibs3 ds3 0
xds3 ds3 ds3 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vms4 ibs4 ds4 0
xds4 ds4 ds4 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vms5 ibs5 ds5 0
xds5 ds5 ds5 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vms6 ibs6 ds6 0
xds6 ds6 ds6 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vms7 ibs7 ds7 0
xds7 ds7 ds7 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vms8 ibs8 ds8 0
xds8 ds8 ds8 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

.option method=gear

.control
save i(vmf1) i(vmf2) i(vmf3) i(vmf4) i(vmf5) i(vmf6) i(vmf7) i(vmf8) i(vms1) i(vms2) i(vms3) i(vms4) i(vms5) i(vms6) i(vms7) i(vms8) f_bl f_x9 f_x3 f_x1 f_th f_vref s_bl s_x9 s_x3 s_x1 s_th s_vref
tran 5n 160u 0 200n
let last = length(time) - 1

* bias currents within 5 %
let start_f = 0
let start_s = 0
let err_f1 = abs(i(vmf1) / i(vmf1)[last] - 1)
meas tran settle_f1 when err_f1=0.05 cross=last
let start_f = max(start_f, settle_f1 - 10n)
let err_s1 = abs(i(vms1) / i(vms1)[last] - 1)
meas tran settle_s1 when err_s1=0.05 cross=last
let start_s = max(start_s, settle_s1 - 100u)
let err_f2 = abs(i(vmf2) / i(vmf2)[last] - 1)
meas tran settle_f2 when err_f2=0.05 cross=last
let start_f = max(start_f, settle_f2 - 10n)
let err_s2 = abs(i(vms2) / i(vms2)[last] - 1)
meas tran settle_s2 when err_s2=0.05 cross=last
let start_s = max(start_s, settle_s2 - 100u)
let err_f3 = abs(i(vmf3) / i(vmf3)[last] - 1)
meas tran settle_f3 when err_f3=0.05 cross=last
let start_f = max(start_f, settle_f3 - 10n)
let err_s3 = abs(i(vms3) / i(vms3)[last] - 1)
meas tran settle_s3 when err_s3=0.05 cross=last
let start_s = max(start_s, settle_s3 - 100u)
let err_f4 = abs(i(vmf4) / i(vmf4)[last] - 1)
meas tran settle_f4 when err_f4=0.05 cross=last
let start_f = max(start_f, settle_f4 - 10n)
let err_s4 = abs(i(vms4) / i(vms4)[last] - 1)
meas tran settle_s4 when err_s4=0.05 cross=last
let start_s = max(start_s, settle_s4 - 100u)
let err_f5 = abs(i(vmf5) / i(vmf5)[last] - 1)
meas tran settle_f5 when err_f5=0.05 cross=last
let start_f = max(start_f, settle_f5 - 10n)
let err_s5 = abs(i(vms5) / i(vms5)[last] - 1)
meas tran settle_s5 when err_s5=0.05 cross=last
let start_s = max(start_s, settle_s5 - 100u)
let err_f6 = abs(i(vmf6) / i(vmf6)[last] - 1)
meas tran settle_f6 when err_f6=0.05 cross=last
let start_f = max(start_f, settle_f6 - 10n)
let err_s6 = abs(i(vms6) / i(vms6)[last] - 1)
meas tran settle_s6 when err_s6=0.05 cross=last
let start_s = max(start_s, settle_s6 - 100u)
let err_f7 = abs(i(vmf7) / i(vmf7)[last] - 1)
meas tran settle_f7 when err_f7=0.05 cross=last
let start_f = max(start_f, settle_f7 - 10n)
let err_s7 = abs(i(vms7) / i(vms7)[last] - 1)
meas tran settle_s7 when err_s7=0.05 cross=last
let start_s = max(start_s, settle_s7 - 100u)
let err_f8 = abs(i(vmf8) / i(vmf8)[last] - 1)
meas tran settle_f8 when err_f8=0.05 cross=last
let start_f = max(start_f, settle_f8 - 10n)
let err_s8 = abs(i(vms8) / i(vms8)[last] - 1)
meas tran settle_s8 when err_s8=0.05 cross=last
let start_s = max(start_s, settle_s8 - 100u)
let start_us = max(start_f, start_s) * 1e6

* references within 1 %
let taps_f = 0
let taps_s = 0
let tap_f_bl = abs(f_bl / f_bl[last] - 1)
meas tran ready_f_bl when tap_f_bl=0.01 cross=last
let taps_f = max(taps_f, ready_f_bl - 10n)
let tap_s_bl = abs(s_bl / s_bl[last] - 1)
meas tran ready_s_bl when tap_s_bl=0.01 cross=last
let taps_s = max(taps_s, ready_s_bl - 100u)
let tap_f_x9 = abs(f_x9 / f_x9[last] - 1)
meas tran ready_f_x9 when tap_f_x9=0.01 cross=last
let taps_f = max(taps_f, ready_f_x9 - 10n)
let tap_s_x9 = abs(s_x9 / s_x9[last] - 1)
meas tran ready_s_x9 when tap_s_x9=0.01 cross=last
let taps_s = max(taps_s, ready_s_x9 - 100u)
let tap_f_x3 = abs(f_x3 / f_x3[last] - 1)
meas tran ready_f_x3 when tap_f_x3=0.01 cross=last
let taps_f = max(taps_f, ready_f_x3 - 10n)
let tap_s_x3 = abs(s_x3 / s_x3[last] - 1)
meas tran ready_s_x3 when tap_s_x3=0.01 cross=last
let taps_s = max(taps_s, ready_s_x3 - 100u)
let tap_f_x1 = abs(f_x1 / f_x1[last] - 1)
meas tran ready_f_x1 when tap_f_x1=0.01 cross=last
let taps_f = max(taps_f, ready_f_x1 - 10n)
let tap_s_x1 = abs(s_x1 / s_x1[last] - 1)
meas tran ready_s_x1 when tap_s_x1=0.01 cross=last
let taps_s = max(taps_s, ready_s_x1 - 100u)
let tap_f_th = abs(f_th / f_th[last] - 1)
meas tran ready_f_th when tap_f_th=0.01 cross=last
let taps_f = max(taps_f, ready_f_th - 10n)
let tap_s_th = abs(s_th / s_th[last] - 1)
meas tran ready_s_th when tap_s_th=0.01 cross=last
let taps_s = max(taps_s, ready_s_th - 100u)
let tap_f_vref = abs(f_vref / f_vref[last] - 1)
meas tran ready_f_vref when tap_f_vref=0.01 cross=last
let taps_f = max(taps_f, ready_f_vref - 10n)
let tap_s_vref = abs(s_vref / s_vref[last] - 1)
meas tran ready_s_vref when tap_s_vref=0.01 cross=last
let taps_s = max(taps_s, ready_s_vref - 100u)
let taps_us = max(taps_f, taps_s) * 1e6
let start_fast_us = start_f * 1e6
let start_slow_us = start_s * 1e6
let taps_fast_us = taps_f * 1e6
let taps_slow_us = taps_s * 1e6
let ib_ua = i(vms1)[last] * 1e6

echo "start_us = $&start_us"
echo "start_fast_us = $&start_fast_us"
echo "start_slow_us = $&start_slow_us"
echo "taps_fast_us = $&taps_fast_us"
echo "taps_slow_us = $&taps_slow_us"
echo "ib_final_ua = $&ib_ua"
.endc

.end
