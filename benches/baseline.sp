* pumrix baseline: range-9 output as detector leakage goes from 10 nA to 10 uA

.include $ROOT/benches/front_gain.inc

ileak in detector_bias 10n

.control
foreach leakage 10n 100n 1u 3u 10u
  alter ileak dc = $leakage
  op
  let out9 = v(out9)
  echo "out9_at_$leakage = $&out9"
end
.endc
.end
