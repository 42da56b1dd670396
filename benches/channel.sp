* pumrix channel: forced pedestals, then a pulse train through all three ranges

.include $ROOT/benches/channel_harness.inc

vsupply vdd_source 0 {vdd}

* force each range in turn with no charge, then automatic; FORCE_RANGE is taken while FORCE is low
vforce force_source 0 pwl(0 {vdd} 150n {vdd} {150n+edge} 0 180n 0 {180n+edge} {vdd}
+ 325n {vdd} {325n+edge} 0 355n 0 {355n+edge} {vdd} 500n {vdd} {500n+edge} 0)
vforce1 force1_source 0 pwl(0 0 325n 0 {325n+edge} {vdd})
vforce0 force0_source 0 pwl(0 0 150n 0 {150n+edge} {vdd} 325n {vdd} {325n+edge} 0)
rforce force_source force 1k
rforce1 force1_source force_range1 1k
rforce0 force0_source force_range0 1k

* five charges 405 ns apart, so the phase steps 5 ns against the clock
icharge in charge_node pwl(0 0
+ 600n 0 {600n+edge} {0.15p/charge_width} {600n+charge_width} {0.15p/charge_width} {600n+charge_width+edge} 0
+ 1005n 0 {1005n+edge} {0.8p/charge_width} {1005n+charge_width} {0.8p/charge_width} {1005n+charge_width+edge} 0
+ 1410n 0 {1410n+edge} {3.0p/charge_width} {1410n+charge_width} {3.0p/charge_width} {1410n+charge_width+edge} 0
+ 1815n 0 {1815n+edge} {0.35p/charge_width} {1815n+charge_width} {0.35p/charge_width} {1815n+charge_width+edge} 0
+ 2220n 0 {2220n+edge} {2.0p/charge_width} {2220n+charge_width} {2.0p/charge_width} {2220n+charge_width+edge} 0)

* the sparse KLU solver gives the same waveforms in about 60% of the time of the default one
.option klu

.control
save v(clk) v(adc) v(range1) v(range0) v(force) v(force_range1) v(force_range0) i(vcharge) v(xdut.out1) i(vsupply) v(vdd_dut)
tran 0.5n 2350n 0 2n
let out1ref = v(xdut.out1)
set wr_singlescale
set wr_vecnames
wrdata channel.dat v(clk) v(adc) v(range1) v(range0) v(force) v(force_range1) v(force_range0) i(vcharge) out1ref i(vsupply) v(vdd_dut)
.endc
.end
