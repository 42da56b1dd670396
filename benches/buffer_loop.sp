* output buffer loop gain through the flipped hold capacitor
vsupply supply 0 {vdd}
rsupply supply vdd 1
vref reference 0 0.75
rref reference vref 10
ibias vdd ib 10u

* bank A range 9 flipped onto the buffer, bank B tracking
vflip_on flip_on 0 {vdd}
vflip_off flip_off 0 0
xtrack vdd 0 out9 out3 out1 sum load vref
+ flip_off flip_on flip_off flip_on flip_on flip_off flip_on flip_off
+ flip_on flip_off flip_off flip_on flip_off flip_on flip_off flip_on flip_off flip_on flip_off flip_on track_hold
xbuffer vdd 0 sum amp vref ib flip_off flip_on out_buffer
vfilter9 out9 0 1.0
vfilter3 out3 0 1.0
vfilter1 out1 0 1.0

* adc input through its closed sampling switch
xadc_n load flip_on adc 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xadc_p load flip_off adc vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
cadc adc 0 2p

* tian probe between the buffer output and its loads
.param injected_voltage=1 injected_current=0
vprobe load amp dc 0 ac {injected_voltage}
iprobe 0 amp dc 0 ac {injected_current}

* dc path for the summing node, far below the loop bandwidth
rdc load sum 1g

.control
set num_threads=1
op
alterparam injected_voltage=1
alterparam injected_current=0
reset
ac dec 40 10k 3g
let voltage_ratio = -v(amp) / v(load)
alterparam injected_voltage=0
alterparam injected_current=1
reset
ac dec 40 10k 3g
let current_ratio = -(1 + i(vprobe)) / i(vprobe)
let loop = (ac1.voltage_ratio * current_ratio - 1) / (ac1.voltage_ratio + current_ratio + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac crossover when loop_db=0
meas ac phase_at_crossover find loop_phase when loop_db=0
meas ac gain_low find loop_db at=100k
* the first pole lies below 100 kHz, so the gain at 10 kHz is the one that sets the hold gain
meas ac gain_dc find loop_db at=10k
let margin = 180 + phase_at_crossover
echo "loop gain $&gain_dc dB at 10 kHz and $&gain_low dB at 100 kHz, crossover $&crossover Hz"
echo "phase_margin_deg = $&margin"
.endc
.end
