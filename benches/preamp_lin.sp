* pumrix preamp linearity: front end with the gain core as load, 1 ns charges of 0.3, 1 and 4 pC

.include $ROOT/benches/front_gain.inc

ileak in detector_bias 1u
icharge in detector_bias pwl(0 0
+ 300n 0 300.1n 0.3m 301n 0.3m 301.1n 0
+ 800n 0 800.1n 1m 801n 1m 801.1n 0
+ 1500n 0 1500.1n 4m 1501n 4m 1501.1n 0)

* copies of Rf and Cf, for the passive time constant at this corner
vrf_copy rf_top 0 1
xrf_copy rf_top 0 0 sky130_fd_pr__res_high_po_0p35 L=21.3 mult=1 m=1
vcf_copy cf_top 0 pwl(0 0 1u 1)
xcf_copy cf_top 0 sky130_fd_pr__cap_mim_m3_1 W=43.2 L=43.2 MF=1 m=1

.control
save v(pre) v(out9) v(out1) v(in) i(vrf_copy) i(vcf_copy)
tran 0.1n 1800n

* range-9 tail of the small charge, 390 ns after it
meas tran out9_base find v(out9) at=299n
meas tran out9_min min v(out9) from=300n to=500n
meas tran out9_late find v(out9) at=690n
let out9_left = 100 * (out9_base - out9_late) / (out9_base - out9_min)

meas tran pre_base1 find v(pre) at=799n
meas tran pre_max1 max v(pre) from=800n to=1000n
meas tran pre_rise1 when v(pre)='pre_base1+0.98*(pre_max1-pre_base1)' rise=1 from=800n to=1000n
meas tran pre_fall1 when v(pre)='pre_base1+0.98*(pre_max1-pre_base1)' fall=1 from=800n to=1000n
meas tran pre_later1 find v(pre) at=1100n
meas tran pre_base4 find v(pre) at=1499n
meas tran pre_max4 max v(pre) from=1500n to=1700n
meas tran pre_rise4 when v(pre)='pre_base4+0.98*(pre_max4-pre_base4)' rise=1 from=1500n to=1700n
meas tran pre_fall4 when v(pre)='pre_base4+0.98*(pre_max4-pre_base4)' fall=1 from=1500n to=1700n
meas tran out1_base1 find v(out1) at=799n
meas tran out1_min1 min v(out1) from=800n to=1000n
meas tran out1_base4 find v(out1) at=1499n
meas tran out1_min4 min v(out1) from=1500n to=1700n
meas tran in_base4 find v(in) at=1499n
meas tran in_min4 min v(in) from=1500n to=1700n

let pre_peak1 = pre_max1 - pre_base1
let pre_peak4 = pre_max4 - pre_base4
let out1_peak1 = out1_base1 - out1_min1
let out1_peak4 = out1_base4 - out1_min4
let pre_dev = 100 * (pre_peak4 / (4 * pre_peak1) - 1)
let out1_dev = 100 * (out1_peak4 / (4 * out1_peak1) - 1)
let in_step4 = 1e3 * (in_base4 - in_min4)

* peak time as the middle of the 98% crossings, which a flat top does not upset
let pre_time1 = (pre_rise1 + pre_fall1) / 2 - 800n
let pre_time4 = (pre_rise4 + pre_fall4) / 2 - 1500n
let pre_shift = 1e9 * (pre_time4 - pre_time1)
let pre_delay1 = 1e9 * pre_time1

* two equal poles of 41.5 ns leave 1.45% at 300 ns
let pre_left = 100 * (pre_later1 - pre_base1) / pre_peak1

meas tran rf_current find i(vrf_copy) at=500n
meas tran cf_current find i(vcf_copy) at=500n
let rf_cf = 1e9 * (1 / abs(rf_current)) * abs(cf_current) * 1u
echo "rf_cf_ns = $&rf_cf"
echo "pre_peak1_v = $&pre_peak1"
echo "pre_peak4_v = $&pre_peak4"
echo "pre_delay1_ns = $&pre_delay1"
echo "pre_left_pct = $&pre_left"
echo "out9_left_pct = $&out9_left"
echo "out1_peak1_v = $&out1_peak1"
echo "out1_peak4_v = $&out1_peak4"
echo "out1_dev_pct = $&out1_dev"
echo "in_step4_mv = $&in_step4"
echo "pre_dev_pct = $&pre_dev"
echo "peak_shift_ns = $&pre_shift"

set wr_singlescale
set wr_vecnames
linearize v(pre) v(out9) v(out1)
wrdata preamp_lin.dat v(pre) v(out9) v(out1)
.endc
.end
