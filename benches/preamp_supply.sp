* pumrix preamp supply coupling: VDD to PRE and OUT9 at the 37 MHz of the aggressor, front end and gain core

.include $ROOT/benches/front_gain.inc

ileak in detector_bias 1u

.control
alter vsupply ac = 1
ac lin 1 37meg 37meg
let pre_gain = mag(v(pre))
let out9_gain = mag(v(out9))
echo "pre_supply_gain = $&pre_gain"
echo "out9_supply_gain = $&out9_gain"
ac dec 5 1meg 100meg
let pre_db = db(v(pre))
print pre_db
.endc
.end
