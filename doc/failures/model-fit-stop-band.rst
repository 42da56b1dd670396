Model fit ruled by the stop band
================================

With equal preamp poles, the model bench missed its 1% row at tt (1.9%), ss_hot (1.76%) and
ss_cold (1.64%) and met it at ff_cold (0.07%) (model bench, schematic). The fit of the PRE transfer
was chosen by its worst relative error, which lies near 300 MHz where the response is 50 dB below
its peak. That picked a fourth-order fit that was 7% off at 10 MHz and 17% off at 30 MHz, where the
pulse still has energy, so the model's pulse rose early and peaked 1.9% low.

Each fit is now judged by its worst error against the largest response in the band. Refitting the
same runs' transfers that way gave 0.03% at tt, 0.10% at ss_hot, 0.16% at ss_cold and 0.07% at
ff_cold.
