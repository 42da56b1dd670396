* double-injection probe on an amplifier of known loop gain
e1 n1 0 fb 0 -100
ro n1 amp 1k
r1 load fb 1k
r2 fb 0 1k
cl load 0 100p
.param injected_voltage=1 injected_current=0
vprobe load amp dc 0 ac {injected_voltage}
iprobe 0 amp dc 0 ac {injected_current}
.control
op
ac lin 1 1meg 1meg
let voltage_ratio = -v(amp) / v(load)
alterparam injected_voltage=0
alterparam injected_current=1
reset
ac lin 1 1meg 1meg
PROBE_FORMULA
print real(loop) imag(loop)
.endc
.end
