Pk-1/Pk spread with mismatch, attempt 2
=======================================

With the slices and padding of attempt 1, gain 3 got a compensation part unit (CCX_3, 3.6 um) and the gain-1 part unit went to 3.8 um. Pkratio on the extracted core gave 0.73% at tt (1.48% worst of 10 mismatch samples), 0.56% at ss_hot (0.94%), 0.88% at ss_cold (1.52%) and 2.76% at ff_cold (3.99%). At ff_cold the range-1 output starts about 0.09 ns later than range 9 at 10% of its height while reaching 50% as early, and the sampling phase whose Pk-1 falls near 17% of the peak magnifies that.
