* pumrix ENC estimate at range 9: .noise at OUT9, sampled kT/C and buffer noise, peak gain from a transient

.include $ROOT/benches/front_gain.inc

ileak in detector_bias 1u
icharge in detector_bias dc 0 ac 1 pwl(0 0 200n 0 200.1n 0.1m 201n 0.1m 201.1n 0)

* output buffer holding a flipped 0.5 pF capacitor into the 2 pF ADC load, for its own noise;
* 1 Gohm gives SUM its dc level only, far below the band
xbuffer vdd 0 sum buf vref ib_buf reset reset_n out_buffer
vreset reset 0 0
vreset_n reset_n 0 {vdd}
xflipped buf sum sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
rsum_dc sum buf 1g
cadc buf 0 2p

.control
noise v(out9) icharge dec 40 1k 10g
setplot noise2
let front = onoise_total
echo "noise_out9_v = $&front"

* ngspice current sources are silent, so the shot noise of the leakage, 2 q I at IN,
* is taken to OUT9 through the transfer from icharge that the two spectra give
setplot noise1
let leakage = @ileak[dc]
let transfer = onoise_spectrum / inoise_spectrum
let shot_density = 2 * 1.602177e-19 * leakage * transfer * transfer
let shot_power = integ(shot_density)
let shot = sqrt(shot_power[length(shot_power) - 1])
echo "noise_shot_v = $&shot"

noise v(buf) icharge dec 40 1k 10g
setplot noise4
let buffer = onoise_total
echo "noise_buffer_v = $&buffer"

tran 50p 450n
meas tran base_v find v(out9) at=199n
meas tran low_v min v(out9) from=200n to=450n
let gain = (base_v - low_v) / 0.1
echo "gain_v_per_pc = $&gain"
.endc
.end
