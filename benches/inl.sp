* pumrix range-1 linearity: forced gain 1, 1 ns charges from 2% to 100% of 4 pC

.include $ROOT/benches/channel_harness.inc

vsupply vdd_source 0 {vdd}

vforce force_source 0 {vdd}
vforce1 force1_source 0 {vdd}
vforce0 force0_source 0 0
rforce force_source force 1k
rforce1 force1_source force_range1 1k
rforce0 force0_source force_range0 1k

* 400 ns is 16 clock periods, so all charges share one sampling phase, set by phase
.param phase = 0
icharge in charge_node pwl(0 0
+ {150n+phase} 0 {150n+phase+edge} {0.08p/charge_width} {150n+phase+charge_width} {0.08p/charge_width} {150n+phase+charge_width+edge} 0
+ {550n+phase} 0 {550n+phase+edge} {0.5p/charge_width} {550n+phase+charge_width} {0.5p/charge_width} {550n+phase+charge_width+edge} 0
+ {950n+phase} 0 {950n+phase+edge} {1.2p/charge_width} {950n+phase+charge_width} {1.2p/charge_width} {950n+phase+charge_width+edge} 0
+ {1350n+phase} 0 {1350n+phase+edge} {2.0p/charge_width} {1350n+phase+charge_width} {2.0p/charge_width} {1350n+phase+charge_width+edge} 0
+ {1750n+phase} 0 {1750n+phase+edge} {3.0p/charge_width} {1750n+phase+charge_width} {3.0p/charge_width} {1750n+phase+charge_width+edge} 0
+ {2150n+phase} 0 {2150n+phase+edge} {4.0p/charge_width} {2150n+phase+charge_width} {4.0p/charge_width} {2150n+phase+charge_width+edge} 0)

* the sparse KLU solver gives the same waveforms in about 60% of the time of the default one
.option klu

.control
save v(clk) v(adc) v(range1) v(range0) i(vcharge)
* runs 300 ns past the last charge so that its peak word is taken at every corner
tran 0.5n 2500n 0 2n
set wr_singlescale
set wr_vecnames
wrdata inl.dat v(clk) v(adc) v(range1) v(range0) i(vcharge)
.endc
.end
