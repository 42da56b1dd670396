import os
import sys
from pathlib import Path

import numpy as np

from pumrix import measure
from pumrix.waveform import WaveformError, need, read_figures, read_raw_point, read_wrdata

PKRATIO_FIRST = 300e-9
PKRATIO_SPACING = 405e-9
PKRATIO_PULSES = 5
IDLE_WINDOW = 75e-9
HOLD_CAPACITANCE = 0.5e-12
BASELINE_LEAKAGES = ("10n", "100n", "1u", "3u", "10u")
# the first words after reset still carry the start-up of the hold capacitors
BANK_SETTLED = 60e-9
# samples after a charge that may hold its peak
INL_WINDOW = 250e-9


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    value = os.environ.get("SIGNOFF_VDD")
    if not value:
        raise WaveformError("SIGNOFF_VDD is not set")
    return float(value)


def temperature():
    value = os.environ.get("SIGNOFF_TEMP")
    if not value:
        raise WaveformError("SIGNOFF_TEMP is not set")
    return float(value)


def forced_state(waves, words, vdd):
    at = words.sampled
    forced = measure.logic_level(waves.at("v(force)", at), vdd)
    code = measure.range_code(measure.logic_level(waves.at("v(force_range1)", at), vdd),
                              measure.logic_level(waves.at("v(force_range0)", at), vdd))
    return forced, code


def channel(folder, vdd):
    waves = read_wrdata(folder / "channel.dat")
    words = measure.AdcWords(waves, vdd)
    forced, forced_code = forced_state(waves, words, vdd)
    pedestal = measure.pedestals(words, forced, forced_code)

    pulses = measure.find_pulses(waves.scale, waves["i(vcharge)"])
    injected = [charge for _, charge in pulses]
    measured = measure.pulse_charges(words, pedestal, pulses)

    # range-1 filter output as the unclipped reference, from its quiet level before the first charge,
    # so that it carries the tails of earlier pulses exactly as the channel does
    reference = waves.at("out1ref", words.sampled)
    starts = [start for start, _ in pulses]
    first = starts[0]
    quiet = (waves.scale > first - IDLE_WINDOW - 10e-9) & (waves.scale < first - 10e-9)
    if quiet.sum() < 2:
        raise measure.MeasureError("no quiet window before the first charge")
    base = np.full(len(words), float(np.mean(waves["out1ref"][quiet])))
    settled = words.sampled > first - 100e-9
    automatic = ~forced & settled
    errors = measure.range_errors(words, pedestal, reference, base, automatic)

    # forced words that do not carry the forced code
    for index in np.nonzero(forced)[0]:
        if index >= 4 and np.all(forced[index - 4:index]) and np.all(forced_code[index - 4:index + 1] == forced_code[index]):
            if words.code[index] != forced_code[index]:
                errors += 1

    power = measure.average_power_mw(waves.scale, waves["v(vdd_dut)"], waves["i(vsupply)"],
                                     first - IDLE_WINDOW - 10e-9, first - 10e-9)

    for code in measure.RANGE_CODES:
        print(f"pedestal{code}_v = {pedestal[code]:.6g}")
    for index, (charge, reading) in enumerate(zip(injected, measured)):
        print(f"pulse{index}_pc = {charge:.6g}")
        print(f"pulse{index}_read_pc = {reading:.6g}")
    print(f"charge_error_pct = {measure.charge_error_pct(measured, injected):.6g}")
    print(f"range_errors = {errors}")
    print(f"power_mw = {power:.6g}")


def inl_points(waves, vdd):
    """Charge and peak of each pulse of a forced range-1 run, the peak taken from the word before the pulse."""
    words = measure.AdcWords(waves, vdd)
    pulses = measure.find_pulses(waves.scale, waves["i(vcharge)"])
    if np.any(words.code[words.sampled > pulses[0][0] - 50e-9] != 2):
        raise measure.MeasureError("inl run left range 1")

    peaks = []
    for start, _ in pulses:
        before = np.nonzero(words.sampled < start)[0]
        after = np.nonzero((words.sampled >= start) & (words.sampled <= start + INL_WINDOW))[0]
        if len(before) == 0 or len(after) == 0 or words.sampled[-1] < start + INL_WINDOW:
            raise measure.MeasureError(f"pulse at {start * 1e9:.1f} ns lacks samples")
        pedestal = words.value[before[-1]]
        peaks.append(float(np.max(pedestal - words.value[after])))
    return [charge for _, charge in pulses], peaks


def inl(folder, vdd):
    charges, peaks = inl_points(read_wrdata(folder / "inl.dat"), vdd)
    for index, (charge, peak) in enumerate(zip(charges, peaks)):
        print(f"point{index}_pc = {charge:.6g}")
        print(f"point{index}_v = {peak:.6g}")
    print(f"gain_v_per_pc = {np.polyfit(charges, peaks, 1)[0]:.6g}")
    print(f"inl_pct = {measure.inl_pct(charges, peaks):.6g}")


def pkratio(folder, vdd, name="pkratio.dat"):
    waves = read_wrdata(folder / name)
    period = 25e-9
    grid = np.arange(period, waves.scale[-1], period)
    traces = {name: waves.at(f"v({name})", grid) for name in ("out9", "out3", "out1")}
    starts = [PKRATIO_FIRST + index * PKRATIO_SPACING for index in range(PKRATIO_PULSES)]
    print(f"spread_pct = {measure.pk_spread_pct(grid, traces, starts, period):.6g}")


def core_shape(folder, vdd):
    pkratio(folder, vdd, "core_shape.dat")


def aggressor(folder, vdd):
    waves = read_wrdata(folder / "aggressor.dat")
    start, = need(read_figures(folder / "run.log"), "aggressor_start_s")
    loud, quiet = aggressor_words(waves, vdd)
    print(f"error_e = {measure.aggressor_error_e(loud, quiet, start):.6g}")


def aggressor_words(waves, vdd):
    """ADC words of the channel on the aggressed supply and of its twin on the steady one."""
    loud = measure.AdcWords(waves, vdd)
    quiet = measure.AdcWords(waves, vdd, out="v(adc_quiet)", bits=("v(range1_quiet)", "v(range0_quiet)"))
    return loud, quiet


def bank(folder, vdd):
    waves = read_wrdata(folder / "bank.dat")
    words = measure.AdcWords(waves, vdd)
    words.keep(words.sampled > BANK_SETTLED)
    offsets = measure.bank_offsets(words)
    for code, offset in offsets.items():
        print(f"bank_offset{code}_mv = {offset * 1e3:.6g}")
    print(f"bank_offset_mv = {max(offsets.values()) * 1e3:.6g}")


def enc(folder, vdd):
    figures = read_figures(folder / "run.log")
    front, shot, buffer, gain = need(figures, "noise_out9_v", "noise_shot_v", "noise_buffer_v", "gain_v_per_pc")
    hold = measure.sampled_kt_c_volts(HOLD_CAPACITANCE, temperature())
    print(f"noise_hold_v = {hold:.6g}")
    print(f"enc_e = {measure.enc_electrons([front, shot, hold, buffer], gain):.6g}")


def baseline(folder, vdd):
    figures = read_figures(folder / "run.log")
    levels = [value for name, value in figures.items() if name.startswith("out9_at_")]
    if len(levels) != len(BASELINE_LEAKAGES):
        raise measure.MeasureError(f"expected {len(BASELINE_LEAKAGES)} leakage points, found {len(levels)}")
    print(f"shift_mv = {measure.spread(levels) * 1e3:.6g}")


BLOCK_NAMES = {"xfront.xpreamp": "preamp", "xfront.xservo": "servo", "xgain.xs9": "gain9", "xgain.xs3": "gain3",
               "xgain.xs1": "gain1", "xbias": "bias"}


def enc_split(folder, vdd):
    totals = read_raw_point(folder / "noise_split.raw")
    blocks = measure.block_noise(totals)
    unknown = sorted(set(blocks) - set(BLOCK_NAMES))
    if unknown:
        raise measure.MeasureError(f"noise from unnamed blocks: {', '.join(unknown)}")
    for key, name in BLOCK_NAMES.items():
        print(f"{name}_out9_v = {blocks.get(key, 0.0):.6g}")


BENCHES = {"channel": channel, "inl": inl, "pkratio": pkratio, "core_shape": core_shape,
           "aggressor": aggressor, "enc": enc, "baseline": baseline, "enc_split": enc_split, "bank": bank}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m pumrix.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[0]](run_folder(), supply())
    except (WaveformError, measure.MeasureError) as error:
        print(f"post {argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
