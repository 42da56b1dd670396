Model agreement with the slew follower
======================================

With the slew follower in the servo, model_agreement read 1.62% at ff_cold against 1% (0.005% at tt, 0.102% at ss_hot, 0.172% at ss_cold; model bench, schematic, extracted gain core). The transistor peak of the 0.3 pC run was unchanged (0.5390 V against 0.5390 V with the RC low-pass), but the model's peak rose from 0.5396 to 0.5478 V.

The model takes the preamp's transfer from a rational fit to the small-signal PRE response from 1 kHz to 300 MHz, which includes the servo's loop. The follower moves the servo's second pole from the 64 kHz RC to its own crossover (335 kHz at ff_cold), and at ff_cold the fit of three zeros and five poles then put a pole in the right half-plane. The bench fell back to two zeros and four poles, whose worst error was 2.9% of the largest response against 0.2% for the others, and that fit carried the 1.6% into the peak.

With the follower the bench also tried four zeros over six poles, three over six and four over five, and kept the stable fit of lowest worst-case error as before. Refitting the transfer of the failing run gave 0.08% at ff_cold, and the model bench gave 0.160, 0.114, 0.069 and 0.077% at tt, ss_hot, ss_cold and ff_cold (signoff sim signoff/pumrix.toml model --corner tt,ss_hot,ss_cold,ff_cold, extracted gain core). The follower did not land (Servo follower and the mismatch run), and the bench keeps its earlier orders, which the earlier servo fits at every corner.
