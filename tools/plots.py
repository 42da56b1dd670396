"""Draws the datasheet plots in doc/ from the spec folder of a signoff run."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pumrix import measure, post  # noqa: E402
from pumrix.waveform import WaveformError, need, read_figures, read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
COLOURS = {"tt": "C0", "ss_hot": "C3", "ss_cold": "C2", "ff_cold": "C1"}
LIMITS = ROOT / "signoff" / "pumrix.limits.toml"
SIZE = (7, 4)
DPI = 100
ENC_TERMS = ("series", "parallel", "stage", "back_end")


def supplies():
    corners = tomllib.loads(LIMITS.read_text()).get("corner", [])
    return {corner["name"]: float(corner["vdd"]) for corner in corners}


def corner_folders(run, bench):
    """The folders of the sign-off corners that the bench ran, in their usual order."""
    folders = [run / bench / corner for corner in CORNERS if (run / bench / corner).is_dir()]
    if not folders:
        raise WaveformError(f"no corner folders under {run / bench}")
    return folders


def netlist_of(folder):
    cells = folder / "cells.spice"
    return "extracted gain core" if cells.is_file() and "extracted by Magic" in cells.read_text() else "schematic"


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, dpi=DPI, metadata={"Software": "tools/plots.py"})
    plt.close(figure)


def channel_plot(run, output, vdd):
    folder = run / "channel" / "tt"
    waves = read_wrdata(folder / "channel.dat")
    words = measure.AdcWords(waves, vdd)

    # words before the reset is released carry no sample
    words.keep(words.sampled > 30e-9)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    top.plot(waves.scale * 1e6, waves["out1ref"], color="0.6", linewidth=0.8, label="OUT1 filter")
    top.plot(words.sampled * 1e6, words.value, ".", markersize=3, label="ADC sample of OUT")
    top.set_ylabel("V")
    top.set_ylim(0.3, 1.3)
    top.legend(loc="lower right", fontsize=7)
    bottom.step(words.sampled * 1e6, words.code, where="post")
    bottom.set_ylabel("RANGE")
    bottom.set_xlabel("time (us)")
    bottom.set_yticks([0, 1, 2])
    figure.suptitle(f"channel bench, tt ({netlist_of(folder)})", fontsize=9)
    save(figure, output)


def shape_plot(run, output):
    folder = run / "pkratio" / "tt"
    waves = read_wrdata(folder / "pkratio.dat")
    start = post.PKRATIO_FIRST
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=(2, 1))
    shapes = {}
    for name in ("out9", "out3", "out1"):
        after, shapes[name] = measure.normalised_pulse(waves.scale, waves[f"v({name})"], start, window=300e-9)
        top.plot(after * 1e9, shapes[name], label=name.upper())
    for name in ("out3", "out1"):
        bottom.plot(after * 1e9, (shapes[name] - shapes["out9"]) * 100, label=f"{name.upper()} - OUT9")
    top.set_ylabel("pulse / own peak")
    top.legend(fontsize=8)
    bottom.set_ylabel("% of peak")
    bottom.set_xlabel("time after the charge (ns)")
    bottom.legend(fontsize=8)
    figure.suptitle(f"filter outputs for 0.3 pC, pkratio bench, tt ({netlist_of(folder)})", fontsize=9)
    save(figure, output)


def transfer_plot(run, output, vdd):
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    folders = corner_folders(run, "inl")
    for folder in folders:
        corner = folder.name
        charges, peaks = post.inl_points(read_wrdata(folder / "inl.dat"), vdd[corner])
        residuals = measure.inl_residuals_pct(charges, peaks)
        worst = np.max(np.abs(residuals))
        left.plot(charges, np.asarray(peaks), "o-", markersize=3, color=COLOURS[corner], label=corner)
        right.plot(charges, residuals, "o-", markersize=3, color=COLOURS[corner], label=f"{corner}, {worst:.3f}%")
    for level in (-0.3, 0.3):
        right.axhline(level, color="0.4", linestyle="--", linewidth=0.8)
    left.set_xlabel("charge (pC)")
    left.set_ylabel("peak below pedestal at OUT (V)")
    left.legend(fontsize=7)
    right.set_xlabel("charge (pC)")
    right.set_ylabel("INL (% of full scale)")
    right.legend(fontsize=7)
    figure.suptitle(f"range 1 forced, inl bench ({netlist_of(folders[0])}), limit 0.3%", fontsize=9)
    save(figure, output)


def row_figures(values, row):
    figures = {}
    with open(values, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] == row:
                figures[record["where"]] = float(record["value"])
    missing = [corner for corner in CORNERS if corner not in figures]
    if missing:
        raise WaveformError(f"{values} has no {row} figure at {', '.join(missing)}")
    return figures


def enc_plot(run, output):
    bench = row_figures(run / "values.csv", "enc")
    terms = {}
    for corner in CORNERS:
        figures = read_figures(run / "model" / corner / "command.log")
        names = [f"enc_{name}_e" for name in ENC_TERMS] + ["enc_e"]
        terms[corner] = dict(zip(ENC_TERMS + ("total",), need(figures, *names)))

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, width_ratios=(2, 3))
    place = np.arange(len(CORNERS))
    left.bar(place - 0.2, [bench[corner] for corner in CORNERS], 0.4, label="enc bench (.noise)")
    left.bar(place + 0.2, [terms[corner]["total"] for corner in CORNERS], 0.4, label="model")
    left.axhline(4000, color="C3", linestyle="--", linewidth=1, label="limit 4000 e")
    left.axhline(3000, color="0.5", linestyle=":", linewidth=1, label="stretch 3000 e")
    left.set_xticks(place, CORNERS, fontsize=8)
    left.set_ylabel("ENC (e rms)")
    left.set_ylim(0, 5000)
    left.legend(fontsize=7, loc="lower right")

    width = 0.2
    for index, name in enumerate(ENC_TERMS):
        right.bar(place + (index - 1.5) * width, [terms[corner][name] for corner in CORNERS], width,
                  label=name.replace("_", " "))
    right.set_xticks(place, CORNERS, fontsize=8)
    right.set_ylabel("model term (e rms)")
    right.legend(fontsize=7, ncols=2)
    figure.suptitle("ENC at range 9, estimates from .noise (enc bench) and from the model bench's terms", fontsize=9)
    save(figure, output)


def aggressor_plot(run, output, vdd):
    figure, axis = plt.subplots(figsize=SIZE)
    folders = corner_folders(run, "aggressor")
    for folder in folders:
        corner = folder.name
        waves = read_wrdata(folder / "aggressor.dat")
        start, = need(read_figures(folder / "run.log"), "aggressor_start_s")
        loud, quiet = post.aggressor_words(waves, vdd[corner])
        instants, difference = measure.aggressor_difference_e(loud, quiet, start)
        worst = np.max(np.abs(difference))
        axis.plot(instants * 1e9, difference, ".-", markersize=3, linewidth=0.7, color=COLOURS[corner],
                  label=f"{corner}, peak {worst:.0f} e")
    axis.axhline(3000, color="0.4", linestyle="--", linewidth=0.8, label="limit 3000 e")
    axis.axhline(-3000, color="0.4", linestyle="--", linewidth=0.8)
    axis.set_xlabel("sampling instant (ns)")
    axis.set_ylabel("aggressed less quiet word (e)")
    axis.legend(fontsize=7, ncols=3, loc="lower left")
    axis.set_title(f"aggressor bench, range 9, 20 mV square at 37 MHz on VDD from {start * 1e9:.0f} ns "
                   f"({netlist_of(folders[0])})", fontsize=9)
    save(figure, output)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tools/plots.py")
    parser.add_argument("run", type=Path, help="spec folder of a signoff run, e.g. build/signoff/pumrix/spec")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args(argv)
    run, out = arguments.run, arguments.out
    try:
        vdd = supplies()
        channel_plot(run, out / "channel.png", vdd["tt"])
        shape_plot(run, out / "pulse_shapes.png")
        transfer_plot(run, out / "range1_transfer.png", vdd)
        enc_plot(run, out / "enc_corners.png")
        aggressor_plot(run, out / "aggressor_error.png", vdd)
    except (OSError, KeyError, WaveformError, measure.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
