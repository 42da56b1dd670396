* pumrix baseline under a sustained pulse train: range-9 output between 4 pC pulses against no pulses

.include $ROOT/benches/front_gain.inc

.param charge=4p period=4u periods=12
.csparam charge={charge}
.csparam period={period}
.csparam periods={periods}

.option klu

ileak in detector_bias 1u

* photocurrent out of IN, 10 ns pulses with 1 ns edges
iphoto in detector_bias pulse(0 {charge / 10n} {period} 1n 1n 9n {period})

.control
op
let reference = v(out9)
echo "out9_without_pulses = $&reference"
set reference = "$&reference"

* the train starts from the operating point without pulses, which is the state of a servo
* that ignores them, and the drift over the last three periods shows how far it has moved since
let finish = period * periods
tran 5n $&finish
let last = period * periods - 20e-9
let earlier = last - 3 * period
meas tran out9_last find v(out9) at=$&last
meas tran out9_earlier find v(out9) at=$&earlier
let shift_mv = 1000 * abs(out9_last - $reference)
let drift_mv = 1000 * abs(out9_last - out9_earlier)
let mean_ua = 1e6 * charge / period
echo "mean_photocurrent_ua = $&mean_ua"
echo "drift_mv = $&drift_mv"
if drift_mv < 0.5
  echo "shift_mv = $&shift_mv"
else
  echo "not settled: the baseline still moves by more than 0.5 mV over three periods"
end
.endc
.end
