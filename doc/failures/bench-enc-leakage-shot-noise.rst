ENC bench without the shot noise of the leakage
===============================================

The enc bench drew the 1 uA of detector leakage from an ngspice current source, which is silent in .noise, so the estimate left out the leakage's shot noise of 0.57 pA per root hertz at IN. Without it the bench gave 3993 e at ss_hot and the enc row passed. The bench now takes 2 q I at IN to OUT9 through the transfer from the charge input, the ratio of its output and input-referred noise spectra, and adds the result in quadrature. A test runs the same lines on a 10 kohm and 1 pF load, whose shot noise at the output is known. The share is 713 e at tt and 789 e at ss_hot, and ss_hot now reads 4070 e against 4000 e (signoff sim runs, extracted gain core). The model's parallel term takes the same shot noise, which moved its range-9 ENC at tt from 3502 to 3574 e.
