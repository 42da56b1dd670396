import numpy as np
import pytest

from pumrix import measure
from pumrix.waveform import Waveforms, WaveformError, read_figures, read_raw_point, read_wrdata

PERIOD = 25e-9
VDD = 1.8


def square_clock(time):
    phase = np.mod(time - PERIOD / 2, PERIOD)
    return np.where(phase < PERIOD / 2, VDD, 0.0)


def test_charge_formula_known_answers():
    assert measure.charge_pc(1.15, 1.15 - 0.18, 2) == pytest.approx(1.0)
    assert measure.charge_pc(1.15, 1.15 - 0.162, 0) == pytest.approx(0.1)
    assert measure.charge_pc(1.15, 1.15 - 0.54, 1) == pytest.approx(1.0)
    assert measure.charge_pc(1.15, 1.25, 2) < 0
    with pytest.raises(measure.MeasureError):
        measure.charge_pc(1.15, 1.0, 3)


def test_crossings_tell_rising_from_falling():
    time = np.linspace(0, 100e-9, 10001)
    clock = square_clock(time)
    rising = measure.crossings(time, clock, VDD / 2)
    falling = measure.crossings(time, clock, VDD / 2, rising=False)
    assert rising[0] == pytest.approx(12.5e-9, abs=0.02e-9)
    assert falling[0] == pytest.approx(25e-9, abs=0.02e-9)
    assert np.diff(rising) == pytest.approx(PERIOD, abs=0.02e-9)


def test_find_pulses_charges_and_failures():
    time = np.linspace(0, 1e-6, 100001)
    current = np.zeros_like(time)
    current[(time > 100e-9) & (time < 101e-9)] = 1e-3
    current[(time > 500e-9) & (time < 502e-9)] = 0.25e-3
    pulses = measure.find_pulses(time, current)
    assert [start for start, _ in pulses] == pytest.approx([100e-9, 500e-9], abs=0.02e-9)
    assert [charge for _, charge in pulses] == pytest.approx([1.0, 0.5], rel=0.01)

    with pytest.raises(measure.MeasureError):
        measure.find_pulses(time, np.zeros_like(time))
    started = current.copy()
    started[0] = 1e-3
    with pytest.raises(measure.MeasureError):
        measure.find_pulses(time, started)


def synthetic_channel(samples, codes, forced=None, forced_codes=None):
    """A channel whose word k (taken at edge k) carries samples[k] and codes[k]."""
    count = len(samples)
    time = np.linspace(0, PERIOD / 2 + (count - 1) * PERIOD + 4e-9, (count + 1) * 500)
    edges = PERIOD / 2 + PERIOD * np.arange(count + 1)
    index = np.clip(np.searchsorted(edges, time - 0.2e-9) - 1, 0, count - 1)
    bit1 = np.where(np.array(codes)[index] >= 2, VDD, 0.0)
    bit0 = np.where(np.array(codes)[index] % 2 == 1, VDD, 0.0)
    columns = {"time": time, "v(clk)": square_clock(time), "v(adc)": np.array(samples)[index],
               "v(range1)": bit1, "v(range0)": bit0}
    return Waveforms(columns)


def test_adc_words_pair_value_code_and_latency():
    samples = [1.15, 1.10, 0.90, 1.00, 1.15, 1.15]
    codes = [0, 0, 1, 2, 2, 0]
    words = measure.AdcWords(synthetic_channel(samples, codes), VDD)
    assert list(words.value[:4]) == pytest.approx(samples[1:5])
    assert list(words.code[:4]) == codes[1:5]
    assert words.taken[0] - words.sampled[0] == pytest.approx(PERIOD, rel=1e-3)


def test_pedestals_per_code_and_missing_code():
    samples = [1.20] * 6 + [1.10] * 6 + [1.16] * 6
    codes = [0] * 6 + [1] * 6 + [2] * 6
    words = measure.AdcWords(synthetic_channel(samples + [1.16], codes + [2]), VDD)
    forced = np.ones(len(words), dtype=bool)
    forced_code = words.code.copy()
    pedestal = measure.pedestals(words, forced, forced_code, settle_words=2)
    assert pedestal == pytest.approx({0: 1.20, 1: 1.10, 2: 1.16})
    with pytest.raises(measure.MeasureError):
        measure.pedestals(words, forced, np.zeros(len(words), dtype=int), settle_words=2)


def test_pulse_charge_uses_the_peak_and_its_own_pedestal():
    pedestal = {0: 1.20, 1: 1.10, 2: 1.16}
    samples = [1.20, 1.20, 1.20 - 0.3, 1.10 - 0.5, 1.16 - 0.45, 1.16 - 0.3, 1.20]
    codes = [0, 0, 0, 1, 2, 2, 0]
    words = measure.AdcWords(synthetic_channel(samples + [1.2], codes + [0]), VDD)
    start = words.sampled[1] + 1e-9
    charges = measure.pulse_charges(words, pedestal, [(start, 2.5)])
    assert charges[0] == pytest.approx(0.45 / 0.18)
    assert measure.charge_error_pct(charges, [2.5]) == pytest.approx(0.0, abs=1e-9)
    assert measure.charge_error_pct([1.0, 2.2], [1.0, 2.0]) == pytest.approx(10.0)
    assert measure.charge_error_pct([2.2, 1.0], [2.0, 1.0]) == pytest.approx(10.0)


def test_range_errors_catch_a_clipped_high_gain_sample():
    pedestal = {0: 1.15, 1: 1.15, 2: 1.15}
    true_charge = np.array([0.0, 0.3, 1.0, 0.3])
    reference = 1.15 - 0.18 * true_charge
    base = np.full(4, 1.15)
    good = [1.15, 1.15 - 1.62 * 0.3, 1.15 - 0.18 * 1.0, 1.15 - 1.62 * 0.3]
    words = measure.AdcWords(synthetic_channel([1.15] + good, [0, 0, 0, 2, 0]), VDD)
    assert len(words) == 4
    automatic = np.ones(len(words), dtype=bool)
    assert list(words.code) == [0, 0, 2, 0]
    assert measure.range_errors(words, pedestal, reference, base, automatic) == 0

    # range 9 held while the true charge is beyond its 0.44 pC full scale
    words.code[2] = 0
    words.value[2] = 0.40
    assert measure.range_errors(words, pedestal, reference, base, automatic) == 1

    # gain-3 code on a gain-9 sample
    words.code[:] = [0, 1, 2, 0]
    words.value[:] = good
    assert measure.range_errors(words, pedestal, reference, base, automatic) == 1


def test_average_power():
    time = np.linspace(0, 100e-9, 1001)
    vdd = np.full_like(time, 1.8)
    current = np.where(time < 50e-9, 10e-3, 20e-3)
    assert measure.average_power_mw(time, vdd, current, 0, 40e-9) == pytest.approx(18.0)
    assert measure.average_power_mw(time, vdd, current, 60e-9, 100e-9) == pytest.approx(36.0)
    with pytest.raises(measure.MeasureError):
        measure.average_power_mw(time, vdd, current, 50e-9, 50e-9)


def test_inl_of_a_line_and_of_a_bend():
    charges = np.array([0.08, 0.5, 1.0, 2.0, 3.0, 4.0])
    assert measure.inl_pct(charges, 0.18 * charges + 0.01) == pytest.approx(0.0, abs=1e-9)
    bent = 0.18 * charges
    bent[-1] -= 0.0072
    inl = measure.inl_pct(charges, bent)
    assert 0.4 < inl < 1.0
    assert measure.inl_pct(charges, bent * 2) == pytest.approx(inl)
    with pytest.raises(measure.MeasureError):
        measure.inl_pct(charges[:2], bent[:2])
    with pytest.raises(measure.MeasureError):
        measure.inl_pct(charges, -bent)


def test_inl_residuals_sign_and_scale():
    charges = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    peaks = 0.2 * charges
    peaks[2] += 0.004
    residuals = measure.inl_residuals_pct(charges, peaks)

    # the fit through a raised middle point leaves it 0.0032 V high on a 0.8 V full scale
    assert residuals[2] == pytest.approx(0.4, rel=1e-6)
    assert residuals[0] == pytest.approx(-0.1, rel=1e-6)
    assert np.sum(residuals) == pytest.approx(0.0, abs=1e-9)
    assert measure.inl_pct(charges, peaks) == pytest.approx(0.4, rel=1e-6)
    assert measure.inl_residuals_pct(charges, peaks, full_scale=2.0)[2] == pytest.approx(0.8, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.inl_residuals_pct(charges, peaks[:4])


def shaped(grid, start, tau, height):
    t = np.clip(grid - start, 0, None)
    return height * (t / tau) * np.exp(1 - t / tau)


def test_pk_spread_equal_shapes_and_unequal_in_both_orders():
    grid = np.arange(PERIOD, 1e-6, PERIOD)
    starts = [100e-9, 502e-9]
    same = {name: 1.15 - shaped(grid, 100e-9, 40e-9, g) - shaped(grid, 502e-9, 40e-9, g)
            for name, g in (("out9", 0.5), ("out3", 0.17), ("out1", 0.06))}
    assert measure.pk_spread_pct(grid, same, starts) == pytest.approx(0.0, abs=1e-9)

    slow = dict(same)
    slow["out1"] = 1.15 - shaped(grid, 100e-9, 44e-9, 0.06) - shaped(grid, 502e-9, 44e-9, 0.06)
    spread = measure.pk_spread_pct(grid, slow, starts)
    assert 1.0 < spread < 20.0
    swapped = {"out9": slow["out9"], "out3": slow["out1"], "out1": slow["out3"]}
    assert measure.pk_spread_pct(grid, swapped, starts) == pytest.approx(spread)
    with pytest.raises(measure.MeasureError):
        measure.pk_spread_pct(grid, {"out9": same["out9"]}, starts)


def test_enc_known_answer_and_bad_input():
    assert measure.enc_electrons([1e-3], 1.62) == pytest.approx(1e-3 / 1.62 * 6.241509e6)
    assert measure.enc_electrons([3e-4, 4e-4], 1.0) == pytest.approx(5e-4 * 6.241509e6)
    with pytest.raises(measure.MeasureError):
        measure.enc_electrons([-1e-3], 1.62)
    with pytest.raises(measure.MeasureError):
        measure.enc_electrons([1e-3], 0)


def test_aggressor_error_against_the_quiet_twin_in_both_orders():
    count = 30
    drift = list(1.15 + 0.0005 * np.sin(np.arange(count) / 7))
    beat = list(np.array(drift) + np.where(np.arange(count) == 22, 0.001, 0.0))
    for loud_samples, quiet_samples in ((beat, drift), (drift, beat)):
        loud = measure.AdcWords(synthetic_channel(loud_samples, [0] * count), VDD)
        quiet = measure.AdcWords(synthetic_channel(quiet_samples, [0] * count), VDD)
        error = measure.aggressor_error_e(loud, quiet, loud.sampled[5])
        assert error == pytest.approx(measure.electrons_from_volts(0.001), rel=1e-6)
        assert 3000 < error < 5000

    same = measure.AdcWords(synthetic_channel(drift, [0] * count), VDD)
    assert measure.aggressor_error_e(same, same, same.sampled[5]) == 0
    left = measure.AdcWords(synthetic_channel(drift, [0] * 20 + [1] * 10), VDD)
    with pytest.raises(measure.MeasureError):
        measure.aggressor_error_e(left, same, same.sampled[5])
    short = measure.AdcWords(synthetic_channel(drift[:20], [0] * 20), VDD)
    with pytest.raises(measure.MeasureError):
        measure.aggressor_error_e(short, same, same.sampled[5])
    with pytest.raises(measure.MeasureError):
        measure.aggressor_error_e(same, same, same.sampled[-2])


def test_aggressor_difference_keeps_sign_and_time():
    count = 30
    quiet_samples = [1.15] * count
    loud_samples = list(quiet_samples)
    loud_samples[22] += 0.001
    loud_samples[25] -= 0.0005
    loud = measure.AdcWords(synthetic_channel(loud_samples, [0] * count), VDD)
    quiet = measure.AdcWords(synthetic_channel(quiet_samples, [0] * count), VDD)
    instants, difference = measure.aggressor_difference_e(loud, quiet, loud.sampled[5])
    assert len(instants) == len(difference) == len(loud) - 6
    assert instants[0] == pytest.approx(loud.sampled[6])

    # word k carries the sample of edge k + 1
    assert difference[np.argmax(difference)] == pytest.approx(measure.electrons_from_volts(0.001), rel=1e-6)
    assert instants[np.argmax(difference)] == pytest.approx(loud.sampled[21])
    assert instants[np.argmin(difference)] == pytest.approx(loud.sampled[24])
    assert np.min(difference) == pytest.approx(-measure.electrons_from_volts(0.0005), rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.aggressor_difference_e(loud, quiet, loud.sampled[-2])


def test_bank_offsets_by_range_in_both_orders():
    for high, low in ((1.1503, 1.15), (1.15, 1.1503)):
        samples = [1.2] + [0.9, high, low, high, low, high] + [0.5, 0.8, 0.7001, 0.7, 0.7001, 0.7, 0.7001] + [0.4] + [0.6] * 6
        codes = [2] + [0] * 6 + [1] * 7 + [2] * 7
        words = measure.AdcWords(synthetic_channel(samples, codes), VDD)
        offsets = measure.bank_offsets(words)
        assert offsets[0] == pytest.approx(0.0003, abs=1e-7)
        assert offsets[1] == pytest.approx(0.0001, abs=1e-7)
        assert offsets[2] == pytest.approx(0.0, abs=1e-7)

    words = measure.AdcWords(synthetic_channel([1.15] * 8, [0] * 8), VDD)
    with pytest.raises(measure.MeasureError):
        measure.bank_offsets(words)


def test_wrdata_reader(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" time v(a) i(vm)\n 0 0 0\n 1e-9 0.5 1e-6\n 2e-9 1.0 2e-6\n")
    waves = read_wrdata(good)
    assert waves.at("v(a)", [1.5e-9])[0] == pytest.approx(0.75)
    with pytest.raises(WaveformError):
        waves.at("v(a)", [3e-9])
    with pytest.raises(WaveformError):
        waves["v(b)"]

    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time v(a)\n 0 0\n 1e-9 x\n")
    with pytest.raises(WaveformError):
        read_wrdata(garbled)
    short = tmp_path / "short.dat"
    short.write_text(" time v(a)\n 0 0 1\n 1e-9 1\n")
    with pytest.raises(WaveformError):
        read_wrdata(short)
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "missing.dat")


def test_figures_from_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("noise_out9_v = 1.0e-3\nsome text\nbroken = nan\ngain_v_per_pc = 1.6\n")
    assert read_figures(log) == {"noise_out9_v": 1e-3, "gain_v_per_pc": 1.6}


def test_spread_and_kt_c():
    assert measure.spread([1.150, 1.153, 1.149]) == pytest.approx(0.004)
    assert measure.spread([1.149, 1.153, 1.150]) == pytest.approx(0.004)
    with pytest.raises(measure.MeasureError):
        measure.spread([1.15])
    with pytest.raises(measure.MeasureError):
        measure.spread([1.15, float("nan")])
    assert measure.sampled_kt_c_volts(1e-12, 27.0) == pytest.approx(64.37e-6, rel=1e-3)
    assert measure.sampled_kt_c_volts(0.5e-12, 27.0) == pytest.approx(64.37e-6 * 2 ** 0.5, rel=1e-3)


def test_kept_words_stay_paired():
    samples = [1.15, 1.10, 0.90, 1.00, 1.15, 1.15]
    words = measure.AdcWords(synthetic_channel(samples, [0, 0, 1, 2, 2, 0]), VDD)
    words.keep(words.sampled > words.sampled[1])
    assert len(words) == 3
    assert len(words.value) == len(words.code) == len(words.sampled) == 3
    assert list(words.value) == pytest.approx(samples[3:6])


def test_two_pole_pulse_peaks_at_tau():
    tau = 40e-9
    time = np.linspace(0, 400e-9, 40001)
    shape = measure.two_pole_pulse(time, tau)
    assert time[np.argmax(shape)] == pytest.approx(tau, abs=0.02e-9)
    assert shape.max() == pytest.approx(1.0)
    assert measure.two_pole_pulse([390e-9], tau)[0] == pytest.approx(9.75 * np.exp(-8.75), rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.two_pole_pulse(time, 0.0)


def test_normalised_pulse_reads_either_sign_from_its_own_base():
    tau = 40e-9
    time = np.linspace(0, 1e-6, 100001)
    shape = measure.two_pole_pulse(time - 300e-9, tau)
    for sign in (1, -1):
        trace = 1.15 + sign * 0.3 * shape
        after, pulse = measure.normalised_pulse(time, trace, 300e-9)
        assert pulse.max() == pytest.approx(1.0)
        assert after[np.argmax(pulse)] == pytest.approx(tau, abs=0.02e-9)
        assert np.interp(200e-9, after, pulse) == pytest.approx(5 * np.exp(-4), rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.normalised_pulse(time, 1.15 + 0.3 * shape, 800e-9)
    with pytest.raises(measure.MeasureError):
        measure.normalised_pulse(time, np.full_like(time, 1.15), 300e-9)


def noise_totals(total):
    return {
        "onoise_total": total,
        "onoise_total.m.xfront.xpreamp.xm1.msky130_fd_pr__nfet_01v8_lvt": 0.3,
        "onoise_total.m.xfront.xpreamp.xm1.msky130_fd_pr__nfet_01v8_lvt.id": 0.29,
        "onoise_total.m.xfront.xpreamp.xm1.msky130_fd_pr__nfet_01v8_lvt.1overf": 0.05,
        "onoise_total_r.xfront.xservo.xrdeg.x0.rbody": 0.4,
        "onoise_total_r.xfront.xservo.xrdeg.x0.rbody_thermal": 0.4,
        "onoise_total.m.xgain.xs9.xm3_9.msky130_fd_pr__nfet_01v8_lvt": 1.2,
        "onoise_total.m.xbias.xmn1.msky130_fd_pr__nfet_01v8": 0.1,
        "inoise_total": 5.0,
    }


def test_block_noise_groups_device_totals_only():
    blocks = measure.block_noise(noise_totals(np.sqrt(1.7)))
    assert blocks == pytest.approx({"xfront.xpreamp": 0.3, "xfront.xservo": 0.4, "xgain.xs9": 1.2, "xbias": 0.1})


def test_block_noise_refuses_totals_that_do_not_add_up():
    with pytest.raises(measure.MeasureError):
        measure.block_noise(noise_totals(2 * np.sqrt(1.7)))
    missing = noise_totals(1.0)
    del missing["onoise_total"]
    with pytest.raises(measure.MeasureError):
        measure.block_noise(missing)


def test_read_raw_point(tmp_path):
    raw = tmp_path / "noise.raw"
    header = "Title: t\nPlotname: Integrated Noise\nNo. Variables: 3\nNo. Points: 1\nVariables:\n"
    variables = "\t0\tv(onoise_total)\tvoltage\n\t1\ti(inoise_total)\tcurrent\n\t2\tv(onoise_total.m.xa.xm1)\tvoltage\n"
    raw.write_text(header + variables + "Values:\n 0\t1.5e-03\n\t2.0e-15\n\t1.5e-03\n")
    values = read_raw_point(raw)
    assert values == {"onoise_total": 1.5e-3, "inoise_total": 2e-15, "onoise_total.m.xa.xm1": 1.5e-3}
    raw.write_text(header + variables + "Values:\n 0\t1.5e-03\n\t2.0e-15\n")
    with pytest.raises(WaveformError):
        read_raw_point(raw)
    raw.write_text(header + variables + "Values:\n 0\t1.5e-03\n\tnoise\n\t1\n")
    with pytest.raises(WaveformError):
        read_raw_point(raw)
    with pytest.raises(WaveformError):
        read_raw_point(tmp_path / "absent.raw")
