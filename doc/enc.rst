ENC at range 9
==============

ENC is an estimate from .noise, weighted by the shaping that the channel itself applies. The enc bench
integrates the output noise density at OUT9 from 1 kHz to 10 GHz with the front end, the gain core, the
50 pF detector and 1 uA of leakage, adds the shot noise of that leakage, the output buffer's noise
through a flipped 0.5 pF hold capacitor and the sampled kT/C of that capacitor in quadrature, and
divides by the OUT9 peak gain from a transient with a 0.1 pC charge. ngspice current sources are
silent, so the shot noise (2 q I at IN) is taken to OUT9 through the transfer from the charge input,
which the ratio of the output and input-referred noise spectra gives. The servo's loop is the only
high-pass, so its noise below its crossover counts in full. The enc_split bench repeats the OUT9 noise
run with a total for every device and sums them by block. No transient noise is simulated, and every
figure below is an estimate from .noise, on the schematic unless it names the extracted gain core.

Each block's share is given as its rms noise at OUT9 and as the charge that would give that voltage at
the peak. The shares add in quadrature to the ENC. The tables below leave out the shot noise of the
leakage, which the bench took in after them (Shot noise of the leakage).

.. list-table:: ENC estimate and block shares (schematic, enc and enc_split benches)
   :header-rows: 1

   * - Block
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - OUT9 peak gain
     - 1.656 V/pC
     - 1.498 V/pC
     - 1.512 V/pC
     - 1.808 V/pC
   * - preamp
     - 0.525 mV, 1978 e
     - 0.517 mV, 2154 e
     - 0.454 mV, 1874 e
     - 0.552 mV, 1904 e
   * - servo
     - 0.387 mV, 1459 e
     - 0.399 mV, 1663 e
     - 0.365 mV, 1507 e
     - 0.385 mV, 1328 e
   * - gain-9 stage
     - 0.622 mV, 2344 e
     - 0.632 mV, 2632 e
     - 0.543 mV, 2243 e
     - 0.648 mV, 2238 e
   * - gain-3 and gain-1 stages
     - 0.029 mV, 108 e
     - 0.029 mV, 120 e
     - 0.023 mV, 94 e
     - 0.031 mV, 108 e
   * - bias
     - 0.123 mV, 465 e
     - 0.125 mV, 522 e
     - 0.110 mV, 456 e
     - 0.126 mV, 436 e
   * - output buffer
     - 0.435 mV, 1638 e
     - 0.449 mV, 1872 e
     - 0.387 mV, 1600 e
     - 0.445 mV, 1535 e
   * - hold capacitor kT/C
     - 0.091 mV, 343 e
     - 0.099 mV, 414 e
     - 0.087 mV, 359 e
     - 0.087 mV, 300 e
   * - ENC (estimate)
     - 3817 e
     - 4277 e
     - 3704 e
     - 3612 e

The specification allows 4000 e at every corner (stretch 3000 e). In this table, of the schematic before the changes below, ss_hot misses by 6.9%.

Within the preamp at tt, the input device gives 0.30 mV, Rf 0.28 mV (its thermal current, fixed by
the 22.2 kohm that the conversion gain needs), the 4.2 mA fold source 0.19 mV, and the output source,
pull-down and mirror about 0.13 mV each. Within the servo, the 13 kohm degeneration of its PMOS source
gives 0.22 mV and the source itself 0.21 mV, both as current noise into IN at every frequency, and
most of the rest is the amplifier's noise below the loop's crossover, where the servo forces PRE to
follow it. Doubling the integrating capacitor to 68 pF halved that crossover and took the servo from
0.50 to 0.40 mV at tt (scratch .noise, schematic), and the narrower servo source took it to 0.39 mV.

At ss_hot the gain-9 stage and the output buffer alone take 10.4 of the 16.0 million e^2 that 4000 e
allows. The preamp, servo, bias and hold capacitor take 7.9 million, of which Rf and the servo's
degeneration, both set by DC conditions, are about 2.4 million. The row needs the gain-9 stage or the
buffer to become quieter, or the servo's degeneration to take more of the headroom above IN than its
present 0.45 V.

Since then the output buffer's mirror load moved to low-threshold devices and its tail gate got a bypass to VDD, both for the supply aggressor (Supply aggressor, attempt 6). The enc bench with the extracted gain core (signoff sim runs) gives:

.. list-table:: ENC estimate with the present buffer (extracted gain core, enc bench)
   :header-rows: 1

   * - Corner
     - OUT9 peak gain
     - Output buffer
     - ENC (estimate)
   * - tt
     - 1.650 V/pC
     - 0.402 mV, 1520 e
     - 3773 e
   * - ss_hot
     - 1.496 V/pC
     - 0.424 mV, 1767 e
     - 4238 e
   * - ss_cold
     - 1.507 V/pC
     - 0.357 mV, 1477 e
     - 3670 e
   * - ff_cold
     - 1.799 V/pC
     - 0.405 mV, 1406 e
     - 3562 e

ss_hot misses by 5.9 %, and the row needs 2.0 million e^2 less there. Taken from the buffer alone, that is a cut of 39 % in its rms noise. The enc_split bench does not run with the extracted gain core, whose device names carry no block, so the other shares above are still the schematic ones.

The output buffer then got a cascode on its first-stage output branch and 0.8 pF on its reference diode, which filters that diode's noise before the tail and the output source (ENC, attempt 6). That took ss_hot to 4082 e (CI sign-off run of that design). The gain core then changed for the range delays (design failure note "Range delays set by the current limit and the gain-9 pair"): the second-stage limit runs in deep triode, the input pairs have their wells on a filtered VDD and 1 um tails, and the compensation units are 11.4 um. With it the enc bench, still without the shot noise of the leakage, gave 3554, 3993, 3472 and 3347 e at tt, ss_hot, ss_cold and ff_cold (signoff sim runs, extracted gain core). The limit change alone gave 3657 e at tt, so most of the 100 e comes from the pairs' wells, their tails and the compensation, but the share of each was not split out, nor the buffer's own share.

Shot noise of the leakage
-------------------------

The 1 uA of leakage carries a shot noise of 0.57 pA per root hertz at IN, which the noiseless current source of the bench left out (ENC bench without the shot noise of the leakage). It adds 713 e at tt and 789 e at ss_hot in quadrature (signoff sim runs of the enc bench, extracted gain core). With it the bench gives:

.. list-table:: ENC estimate with the shot noise of the leakage (extracted gain core, enc bench)
   :header-rows: 1

   * - Corner
     - ENC (estimate)
   * - tt
     - 3625 e
   * - ss_hot
     - 4070 e
   * - ss_cold
     - 3557 e
   * - ff_cold
     - 3409 e
   * - ff_hot_low_rc_typical (ff, 1.71 V, 85 C)
     - 4058 e
   * - ff_hot_high_rc_typical (ff, 1.89 V, 85 C)
     - 4030 e
   * - ff_hot_low_rc_high (ff, 1.71 V, 85 C, resistors and capacitors high)
     - 4192 e
   * - ff_hot_high_rc_high (ff, 1.89 V, 85 C, resistors and capacitors high)
     - 4161 e
   * - ff_hot_low (ff, 1.71 V, 85 C, resistors and capacitors low)
     - 3938 e
   * - ff_hot_high (ff, 1.89 V, 85 C, resistors and capacitors low)
     - 3913 e
   * - ss_hot_rc_low
     - 3861 e
   * - ff_cold_rc_high
     - 3650 e

The four sign-off corners come from signoff sim runs of signoff/pumrix.toml and the others from tools/crossings.toml. ENC misses 4000 e at ss_hot by 1.8%, and with fast transistors at 85 C it misses at both supplies with typical and with high resistors and capacitors. The high resistors and capacitors lower the OUT9 peak gain to 1.47 V/pC, against 1.62 to 1.63 V/pC with typical ones, and the noise at OUT9 falls less than the gain. The leakage and the shaping that set the shot noise are fixed by the specification, so the row needs about 0.6 million e^2 less from the front end, the gain-9 stage or the buffer at ss_hot, and 1.6 million at the worst fast hot corner.
