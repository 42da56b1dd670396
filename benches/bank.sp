* track-and-hold bank offset at the baseline, each range held by the comparator inputs
.include $ROOT/spice/back_end.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1

* bias cell, unused currents into diode loads
xbias vdd 0 ib_pre ib_srv ib_g9 ib_g3 ib_g1 ib_buf ib_cmp9 ib_cmp3 v_bl v_x9 v_x3 v_x1 v_th vref bias
xload_pre ib_pre ib_pre 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_srv ib_srv ib_srv 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_g9 ib_g9 ib_g9 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_g3 ib_g3 ib_g3 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_g1 ib_g1 ib_g1 0 0 sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the three filter outputs at the baseline, through the filter resistance
vfilter filter_source 0 1.15
rfilter9 filter_source out9 2.1k
rfilter3 filter_source out3 2.1k
rfilter1 filter_source out1 2.1k
cfilter9 out9 0 3.9p
cfilter3 out3 0 3.9p
cfilter1 out1 0 3.9p

* amplifier outputs seen by the comparators: gain 1 from reset, gain 3 from 120 ns, gain 9 from 245 ns
vamp9 amp9 0 pwl(0 0.3 245n 0.3 245.5n 0.65)
vamp3 amp3 0 pwl(0 0.3 120n 0.3 120.5n 0.65)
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

xdut vdd 0 out9 out3 out1 a9 a3 v_th vref ib_buf ib_cmp9 ib_cmp3 clk rst_n force force_range1 force_range0 out range1 range0 back_end

* adc: 2 pF behind a switch that opens 0.5 ns after the edge
vadc adc_clock 0 pulse(0 {vdd} 12.0n 0.1n 0.1n 23.4n 25.0n)
vadc_n adc_clock_n 0 pulse({vdd} 0 12.0n 0.1n 0.1n 23.4n 25.0n)
xadc_n out adc_clock adc 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xadc_p out adc_clock_n adc vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
cadc adc 0 2p
cload_range1 range1 0 50f
cload_range0 range0 0 50f

* a tenth of a millivolt needs tighter tolerance than the default, whose charge error on the hold nodes is near 0.5 mV
.option reltol=1e-4 klu

.control
set num_threads=1
save v(adc) v(clk) v(range1) v(range0)
tran 0.5n 465n 0 2n
set wr_singlescale
set wr_vecnames
wrdata bank.dat v(clk) v(adc) v(range1) v(range0)
.endc
.end
