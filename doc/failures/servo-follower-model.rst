Model agreement with the slew follower
======================================

With the slew follower in the servo, model_agreement reads 1.62% at ff_cold against 1%
(0.005% at tt, 0.102% at ss_hot, 0.172% at ss_cold; model bench, schematic, extracted gain core).
The transistor peak of the 0.3 pC run is unchanged (0.5390 V against 0.5390 V with the RC low-pass),
but the model's peak rose from 0.5396 to 0.5478 V. The cause is not yet traced. The model takes
the preamp's transfer from a rational fit to the small-signal PRE response, which includes the
servo's loop, and the follower moves the servo's second pole from the 64 kHz RC to its own
crossover (335 kHz at ff_cold), so the fit is the first suspect. The same bench with the earlier servo gave 0.129% at ff_cold and 0.077% at tt.
Not yet mended. The fit band or orders of the preamp transfer, or a servo term of its own in the
model, would be the route; the servo circuit is kept.
