* channel test harness

.include $ROOT/spice/front_end.spice
.include $ROOT/spice/back_end.spice
.include $ROOT/spice/pumrix.spice

.param period=25n charge_width=1n edge=100p leakage=1u

rsupply vdd_source vdd_dut 0.5

* clock through 50 ohm
vclock clock_source 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rclock clock_source clk 50

* reset released after the operating point
vreset reset_source 0 pwl(0 0 20n 0 {20n+edge} {vdd})
rreset reset_source rst_n 1k

* detector: 50 pF to its negative bias, leakage out of IN
vdetector detector_bias 0 -2
cdetector in detector_bias 50p
ileak in detector_bias {leakage}
vcharge charge_node detector_bias 0

* adc: 2 pF behind a kit transmission gate that opens 0.5 ns after the edge and closes with the flip
vadc_track adc_track 0 pulse({vdd} 0 {period/2+0.5n} {edge} {edge} {2.4n} {period})
vadc_hold adc_hold 0 pulse(0 {vdd} {period/2+0.5n} {edge} {edge} {2.4n} {period})
* low-threshold devices, because a standard pair starves near mid-rail at 1.71 V
xadc_n adc adc_track out 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xadc_p adc adc_hold out vdd_dut sky130_fd_pr__pfet_01v8_lvt l=0.35 w=24 ad=6.96 as=6.96 pd=48.58 ps=48.58
cadc adc 0 2p
crange1 range1 0 20f
crange0 range0 0 20f

xdut vdd_dut 0 in out range1 range0 clk rst_n force force_range1 force_range0 pumrix
