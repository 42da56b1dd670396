* pumrix supply aggressor: forced gain 9, no charge, 20 mV square on VDD at 37 MHz, against a quiet twin

.include $ROOT/benches/channel_harness.inc

.param aggressor_start=100n aggressor_period={1/37meg}

* the square is centred on the operating supply: +20 mV steps plus a -10 mV shift from the start
vsupply vdd_source square {vdd}
vsquare square shift pulse(0 20m {aggressor_start} 1n 1n {aggressor_period/2-1n} {aggressor_period})
vshift shift 0 pwl(0 0 {aggressor_start} 0 {aggressor_start+1n} -10m)

vforce force_source 0 {vdd}
vforce1 force1_source 0 0
vforce0 force0_source 0 0
rforce force_source force 1k
rforce1 force1_source force_range1 1k
rforce0 force0_source force_range0 1k
icharge in charge_node 0

* quiet twin on its own steady supply, with the same clock, controls, detector and adc, so that
* the start-up drift of both channels cancels and only what the square adds is left
vquiet quiet_source 0 {vdd}
rquiet quiet_source vdd_quiet 0.5
rclock_quiet clock_source clk_quiet 50
rreset_quiet reset_source rst_n_quiet 1k
rforce_quiet force_source force_quiet 1k
rforce1_quiet force1_source force_range1_quiet 1k
rforce0_quiet force0_source force_range0_quiet 1k
cdetector_quiet in_quiet detector_bias 50p
ileak_quiet in_quiet detector_bias {leakage}
xadc_n_quiet adc_quiet adc_track out_quiet 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xadc_p_quiet adc_quiet adc_hold out_quiet vdd_quiet sky130_fd_pr__pfet_01v8_lvt l=0.35 w=24 ad=6.96 as=6.96 pd=48.58 ps=48.58
cadc_quiet adc_quiet 0 2p
crange1_quiet range1_quiet 0 20f
crange0_quiet range0_quiet 0 20f
xquiet vdd_quiet 0 in_quiet out_quiet range1_quiet range0_quiet clk_quiet rst_n_quiet force_quiet force_range1_quiet force_range0_quiet pumrix

* the error is a fraction of a millivolt, below the charge error of the default tolerance on the hold nodes
.option reltol=1e-4 klu

.control
save v(clk) v(adc) v(range1) v(range0) v(adc_quiet) v(range1_quiet) v(range0_quiet)
tran 0.5n 470n 0 2n
set wr_singlescale
set wr_vecnames
wrdata aggressor.dat v(clk) v(adc) v(range1) v(range0) v(adc_quiet) v(range1_quiet) v(range0_quiet)
let start = 100n
echo "aggressor_start_s = $&start"
.endc
.end
