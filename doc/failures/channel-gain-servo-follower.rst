Channel charge with the slew-limited servo input
================================================

With the slew follower in the servo, channel_charge at tt read 5.25% against 5% (4.91% in the CI sign-off run before it), with channel_ranges 0 and 19.27 mW (``signoff sim signoff/pumrix.toml channel --corner tt``, extracted gain core). The worst word was again the 2 pC charge in range 1, which read 2.105 pC against 2.098 pC before, and the pedestals did not move.

The earlier servo saw the whole area of each charge through its RC low-pass and lowered the baseline after it by a few millivolts, decaying over the servo's time constant. The charges of the channel bench come 400 to 600 ns apart, so each later charge read slightly low, and that droop had hidden part of the range-1 gain, which stands about 4% above range 9 at the sampled peak (the model bench's range-9 conversion gain is -0.4% at tt). The follower keeps the pulses out of the servo, so the droop went and the range-1 excess showed.

Two trims of the preamp's charge gain were run. Rf 2.3% lower moved the range-9 conversion gain by only -0.32% and raised ENC by 11 e at tt, because the sampled peak rests mostly on Cf. Cf 2.3% larger (43.7 um instead of 43.2 um) put channel_charge at 3.83% at tt, with 2 pC reading 2.077 pC and the range-9 words within 1.6%, and ENC rose from 3647 to 3685 e at tt and from 4077 to 4122 e at ss_hot (enc bench), because the back-end noise does not fall with the gain. The Cf trim went in with the follower and came out with it (Servo follower and the mismatch run). The range-1 stage gain, which is the cause, sits in the drawn gain core and was not changed.
