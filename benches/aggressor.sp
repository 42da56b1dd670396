* pumrix supply aggressor: forced gain 9, no charge, 20 mV square on VDD at 37 MHz

.include $ROOT/benches/channel_harness.inc

.param aggressor_start=250n aggressor_period={1/37meg}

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

.control
save v(clk) v(adc) v(range1) v(range0)
tran 0.5n 800n
set wr_singlescale
set wr_vecnames
wrdata aggressor.dat v(clk) v(adc) v(range1) v(range0)
let start = 250n
echo "aggressor_start_s = $&start"
.endc
.end
