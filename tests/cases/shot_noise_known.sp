* shot noise of a leakage through a known transimpedance, 10 kohm with 1 pF
ileak in 0 1u
icharge in 0 dc 0 ac 1
rload in 0 10k
cload in 0 1p
.control
noise v(in) icharge dec 40 1k 10g
setplot noise1
SHOT_FORMULA
print shot
.endc
.end
