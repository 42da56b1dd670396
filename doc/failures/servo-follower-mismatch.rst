Servo follower and the mismatch run
===================================

The slew-limited follower (a 2 uA low-threshold PMOS pair copying PRE onto BASE, about 10 nA pulling BASE up and a 10 pF MIM on it, in place of the RC low-pass ahead of the integrator) went through a whole sign-off run of the CI script on a clean clone together with the Cf trim of Channel charge with the slew-limited servo input. Every row held except one: baseline_train 0.57, 0.73, 0.64 and 0.001 mV at tt, ss_hot, ss_cold and ff_cold against 5 mV, baseline, servo_stability and the loops, channel_charge 3.83% and channel_ranges 0, model_agreement 0.073 to 0.154%, conversion_gain -1.75% and the three planted faults caught. ENC rose to 4122 e at ss_hot, which was already a miss.

pk_spread_mismatch read 2.39% at ff_cold in sample 9 against 2%, where the same sample read 1.23% with the earlier servo. The other 39 samples read 1.43% or less, and the nominal pk_spread did not move (0.17 to 0.56%). The follower's devices take draws of their own from the fixed-seed sequence, so the draws of every device after them, the gain core's included, changed as well, and the run does not separate the follower's own offset from a changed draw of the gain core. The earlier worst sample was 1.55%, so the row's margin under mismatch is smaller than those ten samples showed.

The servo therefore keeps its RC low-pass, and the follower, its baseline_train bench and the Cf trim are out of the design. A run of the pkratio samples with the follower's offset alone (its pair and mirror mismatched, the rest nominal) would show which part moves the spread.
