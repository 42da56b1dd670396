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
vfilter9 source9 0 pwl(0n 0.75 15n 0.75 15.5n 0.4 40n 0.4 40.5n 0.4 65n 0.4 65.5n 1.1 90n 1.1 90.5n 1.23 115n 1.23 115.5n 0.4 140n 0.4 140.5n 1.1 165n 1.1 165.5n 0.35)
vfilter3 source3 0 pwl(0n 0.75 15n 0.75 15.5n 0.35 40n 0.35 40.5n 0.4 65n 0.4 65.5n 1.1 90n 1.1 90.5n 1.1 115n 1.1 115.5n 0.35 140n 0.35 140.5n 1.23 165n 1.23 165.5n 0.8)
vfilter1 source1 0 pwl(0n 0.75 15n 0.75 15.5n 0.7 40n 0.7 40.5n 1.23 65n 1.23 65.5n 0.4 90n 0.4 90.5n 0.9 115n 0.9 115.5n 0.8 140n 0.8 140.5n 0.8 165n 0.8 165.5n 0.8)
rfilter9 source9 out9 2.1k
rfilter3 source3 out3 2.1k
rfilter1 source1 out1 2.1k
cfilter9 out9 0 3.9p
cfilter3 out3 0 3.9p
cfilter1 out1 0 3.9p

* amplifier outputs seen by the comparators, below V_TH when exceeded
vamp9 amp9 0 pwl(0n 0.65 15n 0.65 15.5n 0.3 40n 0.3 40.5n 0.3 65n 0.3 65.5n 0.65 90n 0.65 90.5n 0.65 115n 0.65 115.5n 0.3 140n 0.3 140.5n 0.65 165n 0.65 165.5n 0.65)
vamp3 amp3 0 pwl(0n 0.65 15n 0.65 15.5n 0.65 40n 0.65 40.5n 0.3 65n 0.3 65.5n 0.65 90n 0.65 90.5n 0.65 115n 0.65 115.5n 0.65 140n 0.65 140.5n 0.65 165n 0.65 165.5n 0.65)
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
save v(out) v(adc) v(clk) v(range1) v(range0) i(vsense) v(xdut.clk_decide) v(xdut.sel9) v(xdut.sel3) v(xdut.sel1) v(xdut.flip_a9) v(xdut.flip_a3) v(xdut.flip_a1) v(xdut.flip_b9) v(xdut.flip_b3) v(xdut.flip_b1) v(xdut.bank)
tran 0.1n 212n
let flips = v(xdut.flip_a9) + v(xdut.flip_a3) + v(xdut.flip_a1) + v(xdut.flip_b9) + v(xdut.flip_b3) + v(xdut.flip_b1)
let half = vecmax(v(clk)) / 2
let worst = 0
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
  echo "sample $&k range $&code flip at $&flip out $&late_value error $&error %"
  if error > worst
    let worst = error
  end
  let k = k + 1
end

* change to range 1 at edge 3
meas tran clock_edge when v(clk)=half rise=3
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
.endc
.end
