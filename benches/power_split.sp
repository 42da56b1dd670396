* pumrix supply power by block, clock running, no charge

.param period=25n edge=100p leakage=1u

* supply through the channel bench's 0.5 ohm, then a 1 mohm shunt to each block; with zero-volt
* sources in place of the shunts the KLU run at tt was more than five times slower
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd_dut 0.5
rshunt_bias vdd_dut vdd_bias 1m
rshunt_preamp vdd_dut vdd_preamp 1m
rshunt_servo vdd_dut vdd_servo 1m
rshunt_gain vdd_dut vdd_gain 1m
rshunt_comparators vdd_dut vdd_comparators 1m
rshunt_track vdd_dut vdd_track 1m
rshunt_buffer vdd_dut vdd_buffer 1m
rshunt_clock vdd_dut vdd_clock 1m
rshunt_logic vdd_dut vdd_logic 1m

* clock through 50 ohm, reset released after the operating point, automatic ranging
vclock clock_source 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 20n 0 {20n+edge} {vdd})
rreset reset_source rst_n 1k
vforce force_source 0 0
rforce force_source force 1k
rforce1 force_source force_range1 1k
rforce0 force_source force_range0 1k

* detector: 50 pF to its negative bias, leakage out of IN
vdetector detector_bias 0 -2
cdetector in detector_bias 50p
ileak in detector_bias {leakage}

* adc: 2 pF behind the channel bench's transmission gate
vadc_track adc_track 0 pulse({vdd} 0 {period/2+0.5n} {edge} {edge} {2.4n} {period})
vadc_hold adc_hold 0 pulse(0 {vdd} {period/2+0.5n} {edge} {edge} {2.4n} {period})
xadc_n adc adc_track out 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xadc_p adc adc_hold out vdd_dut sky130_fd_pr__pfet_01v8_lvt l=0.35 w=24 ad=6.96 as=6.96 pd=48.58 ps=48.58
cadc adc 0 2p
crange1 range1 0 20f
crange0 range0 0 20f

* the channel's blocks as in the pumrix subcircuit, with the front and back ends opened up
xbias vdd_bias 0 ib_pre ib_srv ib_g9 ib_g3 ib_g1 ib_buf ib_cmp9 ib_cmp3 v_bl v_x9 v_x3 v_x1 v_th vref bias
xpreamp vdd_preamp 0 in pre ib_pre preamp
xservo vdd_servo 0 pre in v_bl ib_srv servo
xgain vdd_gain 0 pre a9 a3 out9 out3 out1 v_x9 v_x3 v_x1 ib_g9 ib_g3 ib_g1 gain_core
xclock vdd_clock 0 clk bank sel9 sel3 sel1 strobe clk_decide reset reset_n
+ top_a top_a_n top_b top_b_n bottom_a bottom_a_n bottom_b bottom_b_n
+ flip_a9 flip_a9_n flip_a3 flip_a3_n flip_a1 flip_a1_n flip_b9 flip_b9_n flip_b3 flip_b3_n flip_b1 flip_b1_n clock_gen
xlogic vdd_logic 0 clk_decide rst_n cmp9 cmp3 force force_range1 force_range0 range1 range0 sel9 sel3 sel1 bank range_select
xcomparator9 vdd_comparators 0 v_th a9 strobe cmp9 cmp9_n ib_cmp9 comparator
xcomparator3 vdd_comparators 0 v_th a3 strobe cmp3 cmp3_n ib_cmp3 comparator
xtrack vdd_track 0 out9 out3 out1 sum out vref
+ top_a top_a_n bottom_a bottom_a_n top_b top_b_n bottom_b bottom_b_n
+ flip_a9 flip_a9_n flip_a3 flip_a3_n flip_a1 flip_a1_n flip_b9 flip_b9_n flip_b3 flip_b3_n flip_b1 flip_b1_n track_hold
xbuffer vdd_buffer 0 sum out vref ib_buf reset reset_n out_buffer

* wire estimates of the front end, back end and channel
cw_in in 0 0.3p
cw_pre_front pre 0 0.5p
cw_ib_pre ib_pre 0 0.1p
cw_ib_srv ib_srv 0 0.1p
cw_strobe strobe 0 20f
cw_clk_decide clk_decide 0 10f
cw_top_a top_a 0 15f
cw_top_a_n top_a_n 0 15f
cw_top_b top_b 0 15f
cw_top_b_n top_b_n 0 15f
cw_bottom_a bottom_a 0 15f
cw_bottom_a_n bottom_a_n 0 15f
cw_bottom_b bottom_b 0 15f
cw_bottom_b_n bottom_b_n 0 15f
cw_cmp9 cmp9 0 5f
cw_cmp3 cmp3 0 5f
cw_pre pre 0 150f
cw_vref vref 0 100f
cw_v_th v_th 0 50f
cw_a9 a9 0 30f
cw_a3 a3 0 30f
xdecouple_x3 v_x3 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=33 m=33

.option klu

* four whole periods after the first 100 ns, the same state as the channel bench's idle window
.control
save v(vdd_dut) i(vsupply) v(range1) v(range0)
+ v(vdd_bias) v(vdd_preamp) v(vdd_servo) v(vdd_gain) v(vdd_comparators) v(vdd_track) v(vdd_buffer) v(vdd_clock) v(vdd_logic)
tran 0.5n 212.5n 0 2n
let blocks = 0
foreach block bias preamp servo gain comparators track buffer clock logic
  let current = (v(vdd_dut) - v(vdd_$block)) / 1e-3
  let power = v(vdd_dut) * current
  meas tran current_a avg current from=112.5n to=212.5n
  meas tran power_w avg power from=112.5n to=212.5n
  let current_ma = current_a * 1e3
  let power_mw = power_w * 1e3
  let blocks = blocks + power_mw
  echo "current_ma_$block = $&current_ma"
  echo "power_mw_$block = $&power_mw"
end
let supply = -v(vdd_dut) * i(vsupply)
meas tran supply_w avg supply from=112.5n to=212.5n
let supply_mw = supply_w * 1e3
echo "blocks_mw = $&blocks"
echo "supply_mw = $&supply_mw"
.endc
.end
