import numpy as np
import pytest

from pumrix import post


def test_missing_run_folder_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["channel"]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for bench in post.BENCHES:
        assert post.main([bench]) == 1
    assert "missing" in capsys.readouterr().err


def test_unknown_bench_is_refused():
    assert post.main(["nokit"]) == 2
    assert post.main([]) == 2


def test_baseline_needs_every_leakage_point(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    log = tmp_path / "run.log"
    log.write_text("out9_at_10n = 1.1500\nout9_at_100n = 1.1502\nout9_at_1u = 1.1510\n"
                   "out9_at_3u = 1.1490\nout9_at_10u = 1.1530\n")
    assert post.main(["baseline"]) == 0
    assert "shift_mv = 4" in capsys.readouterr().out
    log.write_text("out9_at_10n = 1.1500\nout9_at_10u = 1.1530\n")
    assert post.main(["baseline"]) == 1


def test_enc_adds_hold_noise(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    (tmp_path / "run.log").write_text("noise_out9_v = 0\nnoise_shot_v = 0\nnoise_buffer_v = 0\ngain_v_per_pc = 1.62\n")
    assert post.main(["enc"]) == 0
    output = capsys.readouterr().out
    enc = float(output.split("enc_e = ")[1])
    assert enc == pytest.approx(91.03e-6 / 1.62 * 6.241509e6, rel=2e-3)


def test_enc_adds_the_leakage_shot_noise(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    log = tmp_path / "run.log"
    log.write_text("noise_out9_v = 0\nnoise_shot_v = 3e-4\nnoise_buffer_v = 0\ngain_v_per_pc = 1.62\n")
    assert post.main(["enc"]) == 0
    enc = float(capsys.readouterr().out.split("enc_e = ")[1])
    assert enc == pytest.approx(np.hypot(3e-4, 91.03e-6) / 1.62 * 6.241509e6, rel=2e-3)

    log.write_text("noise_out9_v = 0\nnoise_buffer_v = 0\ngain_v_per_pc = 1.62\n")
    assert post.main(["enc"]) == 1


def write_wrdata(path, waves):
    names = list(waves.columns)
    rows = zip(*(waves.columns[name] for name in names))
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_aggressor_from_waveforms(monkeypatch, tmp_path, capsys):
    from test_measure import synthetic_channel

    quiet = [1.15, 1.16] * 10
    loud = [1.15, 1.16] * 5 + [1.15 + 0.002, 1.16] * 5
    waves = synthetic_channel(loud, [0] * 20)
    twin = synthetic_channel(quiet, [0] * 20)
    waves.columns["v(adc_quiet)"] = twin.columns["v(adc)"]
    waves.columns["v(range1_quiet)"] = twin.columns["v(range1)"]
    waves.columns["v(range0_quiet)"] = twin.columns["v(range0)"]
    write_wrdata(tmp_path / "aggressor.dat", waves)
    (tmp_path / "run.log").write_text(f"aggressor_start_s = {100e-9}\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["aggressor"]) == 0
    error = float(capsys.readouterr().out.split("error_e = ")[1])
    assert error == pytest.approx(0.002 / (9 * 0.18) * 6.241509e6, rel=1e-3)

    del waves.columns["v(adc_quiet)"]
    write_wrdata(tmp_path / "aggressor.dat", waves)
    assert post.main(["aggressor"]) == 1


def test_bank_offset_from_waveforms(monkeypatch, tmp_path, capsys):
    from test_measure import synthetic_channel

    samples = [1.2] * 3 + [1.1, 1.1502, 1.15, 1.1502, 1.15, 1.1502] + [1.15] * 7 + [1.1499] + [1.15] * 6
    codes = [2] * 3 + [0] * 6 + [1] * 7 + [2] * 7
    write_wrdata(tmp_path / "bank.dat", synthetic_channel(samples, codes))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert post.main(["bank"]) == 0
    output = capsys.readouterr().out
    assert float(output.split("bank_offset0_mv = ")[1].split()[0]) == pytest.approx(0.2, rel=1e-3)
    assert float(output.split("bank_offset_mv = ")[1]) == pytest.approx(0.2, rel=1e-3)


def shaped_pulses(delays):
    time = np.arange(0, 2350e-9, 0.25e-9)
    columns = {"time": time}
    for name, delay in delays.items():
        trace = np.full_like(time, 1.15)
        for index in range(post.PKRATIO_PULSES):
            start = post.PKRATIO_FIRST + index * post.PKRATIO_SPACING + delay
            since = np.clip(time - start, 0, None) / 40e-9
            trace -= 0.3 * since * np.exp(1 - since)
        columns[f"v({name})"] = trace
    return columns


def write_columns(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text("\n".join([" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]) + "\n")


def test_core_shape_reads_its_own_waves(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_columns(tmp_path / "core_shape.dat", shaped_pulses({"out9": 0, "out3": 0, "out1": 0}))
    assert post.main(["core_shape"]) == 0
    assert float(capsys.readouterr().out.split("spread_pct = ")[1]) == pytest.approx(0, abs=1e-6)

    write_columns(tmp_path / "core_shape.dat", shaped_pulses({"out9": 0, "out3": 1e-9, "out1": 0}))
    assert post.main(["core_shape"]) == 0
    late = float(capsys.readouterr().out.split("spread_pct = ")[1])
    assert 1 < late < 20

    (tmp_path / "core_shape.dat").write_text("time v(out9)\n0 1.15\n")
    assert post.main(["core_shape"]) == 1


def inl_run(starts, count, gain=0.18):
    from test_measure import PERIOD, synthetic_channel

    from pumrix import measure

    scale = synthetic_channel([1.15] * count, [2] * count).scale
    current = np.zeros_like(scale)
    for start, charge in zip(starts, [0.5, 2.0, 4.0]):
        current[(scale >= start) & (scale < start + 1e-9)] = charge * 1e-12 / 1e-9
    samples = [1.15] * count

    # word k holds the sample taken at edge k - 1, and the response follows the charge that is found
    for start, charge in measure.find_pulses(scale, current):
        for word in range(count):
            since = PERIOD / 2 + (word - 1) * PERIOD - start
            if 0 < since <= 200e-9:
                samples[word] = 1.15 - gain * charge * (since / 100e-9) * np.exp(1 - since / 100e-9)
    waves = synthetic_channel(samples, [2] * count)
    waves.columns["i(vcharge)"] = current
    return waves


def test_inl_reads_each_peak_and_needs_the_whole_window(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    write_wrdata(tmp_path / "inl.dat", inl_run([100e-9, 500e-9, 900e-9], 50))
    assert post.main(["inl"]) == 0
    output = capsys.readouterr().out
    assert float(output.split("gain_v_per_pc = ")[1].split()[0]) == pytest.approx(0.18, rel=0.05)
    assert float(output.split("inl_pct = ")[1]) < 0.1

    # the last charge's peak falls after the end of the run
    write_wrdata(tmp_path / "inl.dat", inl_run([100e-9, 500e-9, 900e-9], 41))
    assert post.main(["inl"]) == 1


def test_inl_points_pair_each_charge_with_its_peak():
    charges, peaks = post.inl_points(inl_run([100e-9, 500e-9, 900e-9], 50), 1.8)
    assert charges == pytest.approx([0.5, 2.0, 4.0], rel=0.05)

    # the words sample the pulse 25 ns apart, so each peak lies a little under gain x charge
    assert np.array(peaks) / np.array(charges) == pytest.approx([0.18] * 3, rel=0.05)
    assert peaks[2] > peaks[1] > peaks[0]
