"""Draws the pulse tails of preamp_lin runs against two equal poles; doc/pulse_tail.png is made by it."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pumrix import measure  # noqa: E402
from pumrix.waveform import WaveformError, need, read_figures, read_wrdata  # noqa: E402

# charge instants of benches/preamp_lin.sp
SMALL_CHARGE_AT = 300e-9
ONE_PC_AT = 800e-9
SPECIFIED_TAU = 40e-9


def tail_plot(runs, output):
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.6), sharey=True)
    for run in runs:
        corner = run.name
        waves = read_wrdata(run / "preamp_lin.dat")
        rf_cf, = need(read_figures(run / "run.log"), "rf_cf_ns")
        for axis, name, start in ((left, "v(pre)", ONE_PC_AT), (right, "v(out9)", SMALL_CHARGE_AT)):
            after, pulse = measure.normalised_pulse(waves.scale, waves[name], start)
            line, = axis.semilogy(after * 1e9, np.abs(pulse), linewidth=1, label=corner)
            if name == "v(pre)":
                ideal = measure.two_pole_pulse(after, rf_cf * 1e-9 / 2)
                axis.semilogy(after * 1e9, ideal, "--", color=line.get_color(), linewidth=0.8)
    after = np.linspace(0, 450e-9, 901)
    left.semilogy(after * 1e9, measure.two_pole_pulse(after, SPECIFIED_TAU), ":", color="k", linewidth=1,
                  label="two 40 ns poles")
    right.semilogy(after * 1e9, measure.two_pole_pulse(after, SPECIFIED_TAU), ":", color="k", linewidth=1)
    left.set_title("PRE, 1 pC (dashed: two poles of RfCf/2)", fontsize=8)
    right.set_title("OUT9, 0.3 pC", fontsize=8)
    for axis in (left, right):
        axis.set_ylim(1e-3, 1.2)
        axis.set_xlim(0, 450)
        axis.set_xlabel("time after the charge (ns)")
        axis.grid(True, which="both", linewidth=0.3)
    left.set_ylabel("|pulse| / peak")
    left.legend(fontsize=7, loc="lower left")
    figure.suptitle("pulse tails, preamp_lin bench (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tools/tail_plot.py")
    parser.add_argument("runs", type=Path, nargs="+", help="run folders of the preamp_lin bench, one a corner")
    parser.add_argument("--output", type=Path, default=Path("doc/pulse_tail.png"))
    arguments = parser.parse_args(argv)
    try:
        tail_plot(arguments.runs, arguments.output)
    except (WaveformError, measure.MeasureError) as error:
        print(f"tail_plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
