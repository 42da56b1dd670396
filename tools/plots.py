"""Draws the datasheet plots from signoff run folders; the PNG files in doc/ are made by it."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pumrix import measure  # noqa: E402
from pumrix.waveform import read_wrdata  # noqa: E402


def channel_plot(run, output, vdd):
    waves = read_wrdata(run / "channel.dat")
    words = measure.AdcWords(waves, vdd)

    # words before the reset is released carry no sample
    words.keep(words.sampled > 30e-9)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True)
    top.plot(waves.scale * 1e6, waves["out1ref"], color="0.6", linewidth=0.8, label="OUT1 filter")
    top.plot(words.sampled * 1e6, words.value, ".", markersize=3, label="ADC sample of OUT")
    top.set_ylabel("V")
    top.set_ylim(0.3, 1.3)
    top.legend(loc="lower right", fontsize=7)
    bottom.step(words.sampled * 1e6, words.code, where="post")
    bottom.set_ylabel("RANGE")
    bottom.set_xlabel("time (us)")
    bottom.set_yticks([0, 1, 2])
    figure.suptitle(f"channel, {run.name} ({netlist_of(run)})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def shape_plot(run, output):
    waves = read_wrdata(run / "pkratio.dat")
    start = 300e-9
    inside = (waves.scale > start - 20e-9) & (waves.scale < start + 200e-9)
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for name in ("out9", "out3", "out1"):
        trace = waves[f"v({name})"][inside]
        base = trace[0]
        height = np.max(np.abs(trace - base))
        axis.plot((waves.scale[inside] - start) * 1e9, (base - trace) / height, label=name.upper())
    axis.set_xlabel("time after the charge (ns)")
    axis.set_ylabel("normalised pulse")
    axis.legend(fontsize=8)
    axis.set_title(f"filter outputs for 0.3 pC, {run.name} ({netlist_of(run)})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def netlist_of(run):
    cells = run / "cells.spice"
    return "extracted gain core" if cells.is_file() and "extracted by Magic" in cells.read_text() else "schematic"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tools/plots.py")
    parser.add_argument("--channel", type=Path, help="run folder of the channel bench")
    parser.add_argument("--pkratio", type=Path, help="run folder of the pkratio bench")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--out", type=Path, default=Path("doc"))
    arguments = parser.parse_args(argv)
    if arguments.channel:
        channel_plot(arguments.channel, arguments.out / "channel.png", arguments.vdd)
    if arguments.pkratio:
        shape_plot(arguments.pkratio, arguments.out / "pulse_shapes.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
