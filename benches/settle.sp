* back end settling after range changes
.include $ROOT/spice/back_end.spice

* supplies through 1 ohm, the back end on its own sense
vsupply supply 0 {vdd}
rsupply supply vdd 1
vsense vdd vdd_back 0
vsense_bias vdd vdd_bias 0

* bias cell, unused currents into diode loads
xbias vdd_bias 0 ib_pre ib_srv ib_g9 ib_g3 ib_g1 ib_buf ib_cmp9 ib_cmp3 v_bl v_x9 v_x3 v_x1 v_th vref bias
xload_pre ib_pre ib_pre 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_srv ib_srv ib_srv 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_g9 ib_g9 ib_g9 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_g3 ib_g3 ib_g3 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_g1 ib_g1 ib_g1 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* filter outputs through the filter resistance, the rest of the 4.5 pF at the node
* the levels read by samples 2 to 6 are held for at least 65 ns, so the gain check sees settled nodes
vfilter9 source9 0 0.4
vfilter3 source3 0 1.15
vfilter1 source1 0 pwl(0n 1.2 65n 1.2 65.5n 0.45 140n 0.45 140.5n 0.9)
rfilter9 source9 out9 2.1k
rfilter3 source3 out3 2.1k
rfilter1 source1 out1 2.1k
cfilter9 out9 0 3.9p
cfilter3 out3 0 3.9p
cfilter1 out1 0 3.9p

* amplifier outputs seen by the comparators, below V_TH when exceeded
* ranges per edge: 2 2 2 while the hold-off after reset runs, 0, 1 (gain 9 exceeded), 2 (gain 3 exceeded), 2 2
vamp9 amp9 0 pwl(0n 0.65 90n 0.65 90.5n 0.3 115n 0.3 115.5n 0.65)
vamp3 amp3 0 pwl(0n 0.65 115n 0.65 115.5n 0.3 140n 0.3 140.5n 0.65)
ramp9 amp9 a9 500
ramp3 amp3 a3 500
camp9 a9 0 0.2p
camp3 a3 0 0.2p

* clock and controls through 50 ohm
vclock clock 0 pulse(0 {vdd} 10.0n 0.1n 0.1n 12.4n 25.0n)
rclock clock clk 50
vreset reset 0 pwl(0 0 4n 0 4.1n {vdd})
rreset reset rst_n 50
rforce force 0 50
rforce1 force_range1 0 50
rforce0 force_range0 0 50

xdut vdd_back 0 out9 out3 out1 a9 a3 v_th vref ib_buf ib_cmp9 ib_cmp3 clk rst_n force force_range1 force_range0 out range1 range0 back_end

* adc: 2 pF behind a switch that opens 0.5 ns after the edge
vadc adc_clock 0 pulse(0 {vdd} 12.0n 0.1n 0.1n 23.4n 25.0n)
vadc_n adc_clock_n 0 pulse({vdd} 0 12.0n 0.1n 0.1n 23.4n 25.0n)
xadc_n out adc_clock adc 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xadc_p out adc_clock_n adc vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
cadc adc 0 2p
cload_range1 range1 0 50f
cload_range0 range0 0 50f

.control
set num_threads=1
save v(out) v(adc) v(clk) v(range1) v(range0) i(vsense) v(out9) v(out3) v(out1) v(xdut.top_a) v(xdut.top_b) v(xdut.clk_decide) v(xdut.sel9) v(xdut.sel3) v(xdut.sel1) v(xdut.flip_a9) v(xdut.flip_a3) v(xdut.flip_a1) v(xdut.flip_b9) v(xdut.flip_b3) v(xdut.flip_b1) v(xdut.bank)
tran 0.1n 212n
let flips = v(xdut.flip_a9) + v(xdut.flip_a3) + v(xdut.flip_a1) + v(xdut.flip_b9) + v(xdut.flip_b3) + v(xdut.flip_b1)
let half = vecmax(v(clk)) / 2
let worst = 0
let levels = vector(9)
let outputs = vector(9)
let k = 2
while k <= 8
  let edge = 10.0e-9 + (k - 1) * 25.0e-9
  let from = edge + 0.05e-9
  meas tran flip when flips=half rise=1 from=$&from
  let early = flip + 15e-9
  let late = edge + 24.9e-9
  meas tran early_value find v(out) at=$&early
  meas tran late_value find v(out) at=$&late
  meas tran range_high find v(range1) at=$&late
  meas tran range_low find v(range0) at=$&late
  let code = 2 * (range_high gt half) + (range_low gt half)
  let error = abs(early_value - late_value) / 0.72 * 100

  * sampling instant, where the top plate of the sampled bank opens
  let top_a_open = 1
  let top_b_open = 1
  meas tran top_a_open when v(xdut.top_a)=half fall=1 from=$&from
  meas tran top_b_open when v(xdut.top_b)=half fall=1 from=$&from
  let sampled_at = top_a_open
  if top_b_open < top_a_open
    let sampled_at = top_b_open
  end
  meas tran level9 find v(out9) at=$&sampled_at
  meas tran level3 find v(out3) at=$&sampled_at
  meas tran level1 find v(out1) at=$&sampled_at
  let level = level9
  if code = 1
    let level = level3
  end
  if code = 2
    let level = level1
  end
  echo "sample $&k range $&code flip at $&flip out $&late_value level $&level error $&error %"
  if error > worst
    let worst = error
  end

  let levels[k] = level
  let outputs[k] = late_value
  let k = k + 1
end
* held-sample gain from samples 2 to 6, whose levels have settled, fitted with one offset per bank
* because the two banks differ by a millivolt or two of charge injection
let mean_even = (levels[2] + levels[4] + levels[6]) / 3
let mean_odd = (levels[3] + levels[5]) / 2
let out_even = (outputs[2] + outputs[4] + outputs[6]) / 3
let out_odd = (outputs[3] + outputs[5]) / 2
let product = 0
let square = 0
let k = 2
while k <= 6
  let level_mean = mean_even
  let out_mean = out_even
  if k = 3
    let level_mean = mean_odd
    let out_mean = out_odd
  end
  if k = 5
    let level_mean = mean_odd
    let out_mean = out_odd
  end
  let product = product + (levels[k] - level_mean) * (outputs[k] - out_mean)
  let square = square + (levels[k] - level_mean) * (levels[k] - level_mean)
  let k = k + 1
end
let gain_error = 100 * (product / square - 1)

* change to gain 1 at edge 6
meas tran clock_edge when v(clk)=half rise=6
let from = clock_edge + 0.05e-9
meas tran select_valid when v(xdut.sel1)=half rise=1 from=$&from
meas tran flip_valid when flips=half rise=1 from=$&from
let select_delay = select_valid - clock_edge
let flip_delay = flip_valid - clock_edge
let from = 10.0e-9 + 6 * 25.0e-9
let to = from + 2 * 25.0e-9
meas tran supply_current avg i(vsense) from=$&from to=$&to
let supply_ma = supply_current * 1000
echo "select delay $&select_delay s, flip delay $&flip_delay s, back end supply $&supply_ma mA"
echo "error_pct = $&worst"
echo "gain_error_pct = $&gain_error"
.endc
.end
