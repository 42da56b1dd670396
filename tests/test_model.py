import json
import math

import numpy as np
import pytest

from pumrix import model

TAU = 40e-9
R_F = 21e3


def second_order_parameters(**changes):
    values = dict(
        preamp_numerator=[R_F],
        preamp_denominator=[1.0, 2 * TAU, TAU ** 2],
        stage_numerator=[9.0],
        stage_denominator=[1.0],
        detector_capacitance_f=50e-12,
        series_noise_v_per_rthz=0.0,
        parallel_noise_a_per_rthz=0.0,
        stage_noise_v_per_rthz=0.0,
        hold_capacitance_f=0.5e-12,
        buffer_noise_v=0.0,
        supply_gain=0.0,
        temperature_c=27.0,
        charge_width_s=1e-12,
    )
    values.update(changes)
    return model.Parameters(**values)


def test_first_order_step():
    step = 1e-9
    drive = np.ones(200)
    output = model.cascade_response([([1.0], [1.0, 20e-9])], drive, step)
    time = np.arange(200) * step
    assert output == pytest.approx(1 - np.exp(-time / 20e-9), abs=1e-9)


def test_rc_squared_peak_is_q_r_over_tau_e():
    parameters = second_order_parameters()
    peak = model.peak_volts_per_pc(parameters)
    assert peak == pytest.approx(9 * 1e-12 * R_F / (TAU * math.e), rel=2e-3)
    time, output = model.pulse_at_out9(parameters, 1e-12)
    assert time[np.argmax(output)] == pytest.approx(TAU, abs=0.2e-9)


def test_sampled_peak_loses_height_off_the_peak():
    parameters = second_order_parameters()
    on_peak = model.sampled_peak(parameters, 1e-12, TAU % 25e-9)
    off_peak = model.sampled_peak(parameters, 1e-12, (TAU + 12.5e-9) % 25e-9)
    assert on_peak == pytest.approx(model.peak_volts_per_pc(parameters), rel=1e-3)
    assert 0.90 < off_peak / on_peak < 0.99


def test_fit_recovers_a_known_transfer():
    frequency = np.logspace(5, 8, 60)
    numerator = [R_F, 0.2 * TAU * R_F]
    denominator = [1.0, 1.3 * TAU, TAU ** 2, 0.05 * TAU ** 3]
    response = model.polynomial_transfer(numerator, denominator, frequency)
    fitted_numerator, fitted_denominator = model.fit_rational(frequency, response, 1, 3)
    assert fitted_numerator == pytest.approx(numerator, rel=1e-6)
    assert fitted_denominator == pytest.approx(denominator, rel=1e-6)


def test_zero_speeds_the_rise():
    slow = second_order_parameters()
    fast = second_order_parameters(preamp_numerator=[R_F, 0.5 * TAU * R_F])
    _, slow_output = model.pulse_at_out9(slow, 1e-12)
    _, fast_output = model.pulse_at_out9(fast, 1e-12)
    index = int(10e-9 / 50e-12)
    assert fast_output[index] > 1.2 * slow_output[index]


def test_parallel_enc_matches_the_closed_form():
    current_noise = 2e-12
    parameters = second_order_parameters(parallel_noise_a_per_rthz=current_noise,
                                         hold_capacitance_f=1.0)
    terms = model.enc_terms(parameters)
    expected = current_noise * math.sqrt(TAU / 8) * math.e / model.ELECTRON
    assert terms["parallel"] == pytest.approx(expected, rel=0.02)
    assert terms["series"] == 0


def test_series_enc_grows_with_detector_capacitance():
    small = second_order_parameters(series_noise_v_per_rthz=1e-9, detector_capacitance_f=25e-12)
    large = second_order_parameters(series_noise_v_per_rthz=1e-9, detector_capacitance_f=50e-12)
    assert model.enc_terms(large)["series"] == pytest.approx(2 * model.enc_terms(small)["series"], rel=1e-6)


def test_conversion_error_against_the_formula():
    assert model.conversion_error_pct(0.486, 0.3e-12) == pytest.approx(0.0, abs=1e-9)
    assert model.conversion_error_pct(0.486 * 0.9, 0.3e-12) == pytest.approx(-10.0)
    assert model.conversion_error_pct(0.486 * 2, 0.3e-12) == pytest.approx(100.0)
    assert model.conversion_error_pct(0.486, 0.6e-12) == pytest.approx(-50.0)
    for peak, charge in ((0.486, 0.0), (0.486, -0.3e-12), (float("nan"), 0.3e-12)):
        with pytest.raises(ValueError):
            model.conversion_error_pct(peak, charge)


def test_supply_error_and_ranges():
    parameters = second_order_parameters(supply_gain=0.05)
    volts_per_electron = model.peak_volts_per_pc(parameters) * model.ELECTRON * 1e12
    assert model.supply_error_electrons(parameters) == pytest.approx(10e-3 * 0.05 / volts_per_electron)
    assert model.choose_range(0.3) == 0
    assert model.choose_range(1.0) == 1
    assert model.choose_range(3.0) == 2


def test_command_fails_on_missing_or_garbled_parameters(tmp_path, capsys):
    assert model.main(["--parameters", str(tmp_path / "missing.json")]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text(json.dumps({"preamp_denominator": [1.0], "preamp_numerator": [1.0]}))
    assert model.main(["--parameters", str(garbled)]) == 1
    good = tmp_path / "good.json"
    second_order_parameters().save(good)
    assert model.main(["--parameters", str(good), "--charge", "5p"]) == 1
    assert model.main(["--parameters", str(good), "--charge", "0.3p"]) == 0
    assert "range = 0" in capsys.readouterr().out


def test_best_fit_keeps_a_stable_transfer():
    from pumrix.model_bench import best_fit

    frequency = np.logspace(4, 8, 80)
    numerator = [R_F]
    denominator = [1.0, 2 * TAU, TAU ** 2]
    response = model.polynomial_transfer(numerator, denominator, frequency)
    fitted_numerator, fitted_denominator = best_fit(frequency, response, "test")
    fitted = model.polynomial_transfer(fitted_numerator, fitted_denominator, frequency)
    assert np.max(np.abs(fitted / response - 1)) < 1e-3
    assert np.real(np.roots(fitted_denominator[::-1])).max() < 0


def test_best_fit_refuses_an_unstable_transfer():
    from pumrix.model_bench import best_fit
    from pumrix.waveform import WaveformError

    frequency = np.logspace(4, 8, 80)
    growing = model.polynomial_transfer([R_F], [1.0, -2 * TAU, TAU ** 2], frequency)
    with pytest.raises(WaveformError):
        best_fit(frequency, growing, "test")


def test_shot_noise_of_one_microampere():
    assert model.shot_noise_a_per_rthz(1e-6) == pytest.approx(5.6604e-13, rel=1e-3)
    assert model.shot_noise_a_per_rthz(4e-6) == pytest.approx(2 * model.shot_noise_a_per_rthz(1e-6))
