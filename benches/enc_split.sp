* pumrix ENC estimate split by block: .noise at OUT9 with a total for every device

.include $ROOT/benches/front_gain.inc

ileak in detector_bias 1u
icharge in detector_bias dc 0 ac 1

.control
noise v(out9) icharge dec 40 1k 10g 1
setplot noise2
let front = onoise_total
echo "noise_out9_v = $&front"
set filetype=ascii
write noise_split.raw
.endc
.end
