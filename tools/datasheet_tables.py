"""Writes the conversion, ENC and power tables of the datasheet from signoff run folders."""

import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from pumrix import measure  # noqa: E402
from pumrix.waveform import WaveformError, need, read_figures  # noqa: E402
from results_table import list_table  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
MODEL_TERMS = (("series", "model, series noise at IN"), ("parallel", "model, parallel noise at IN with the leakage's shot noise"),
               ("stage", "model, range-9 stage"), ("back_end", "model, back end (hold kT/C only)"),
               (None, "model, total"))
BLOCKS = (("bias", "bias and references"), ("preamp", "preamp"), ("servo", "servo"), ("gain", "gain core"),
          ("comparators", "comparators 9 and 3"), ("track", "track-and-hold"), ("buffer", "output buffer"),
          ("clock", "clock generator and switch drivers"), ("logic", "range_select"))


def electrons(volts, gain_v_per_pc):
    return volts / gain_v_per_pc * measure.ELECTRONS_PER_PC


def enc_table(run, caption):
    model = {corner: read_figures(run / "model" / corner / "command.log") for corner in CORNERS}
    rows = [["Share"] + list(CORNERS)]
    for term, label in MODEL_TERMS:
        name = f"enc_{term}_e" if term else "enc_e"
        rows.append([label] + [f"{need(model[corner], name)[0]:.0f} e" for corner in CORNERS])

    bench = {}
    for corner in CORNERS:
        figures = read_figures(run / "enc" / corner / "run.log")
        figures.update(read_figures(run / "enc" / corner / "post.log"))
        bench[corner] = figures
    rows.append(["enc testbench, OUT9 peak gain"]
                + [f"{need(bench[corner], 'gain_v_per_pc')[0]:.3f} V/pC" for corner in CORNERS])
    for name, label in (("noise_out9_v", "enc testbench, front end and gain core at OUT9"),
                        ("noise_shot_v", "enc testbench, shot noise of the 1 uA leakage"),
                        ("noise_buffer_v", "enc testbench, output buffer"), ("noise_hold_v", "enc testbench, hold kT/C")):
        cells = []
        for corner in CORNERS:
            volts, gain = need(bench[corner], name, "gain_v_per_pc")
            cells.append(f"{volts * 1e3:.3f} mV, {electrons(volts, gain):.0f} e")
        rows.append([label] + cells)
    rows.append(["enc testbench, ENC (estimate)"] + [f"{need(bench[corner], 'enc_e')[0]:.0f} e" for corner in CORNERS])
    return list_table(caption, rows)


def conversion_table(run, caption):
    rows = [["Figure"] + list(CORNERS)]
    channel = {corner: read_figures(run / "channel" / corner / "post.log") for corner in CORNERS}
    inl = {corner: read_figures(run / "inl" / corner / "post.log") for corner in CORNERS}
    for code in (0, 1, 2):
        rows.append([f"pedestal, RANGE {code}, channel testbench"]
                    + [f"{need(channel[corner], f'pedestal{code}_v')[0] * 1e3:.1f} mV" for corner in CORNERS])
    rows.append(["range-1 gain at the sampled peak, inl testbench"]
                + [f"{need(inl[corner], 'gain_v_per_pc')[0]:.4f} V/pC" for corner in CORNERS])
    rows.append(["worst charge error against the formula, channel testbench"]
                + [f"{need(channel[corner], 'charge_error_pct')[0]:.2f} %" for corner in CORNERS])
    rows.append(["supply power, idle, channel testbench"]
                + [f"{need(channel[corner], 'power_mw')[0]:.2f} mW" for corner in CORNERS])
    return list_table(caption, rows)


def power_row(values):
    with open(values, newline="") as handle:
        for record in csv.DictReader(handle):
            if record["row"] == "power" and record["where"] == "tt":
                return float(record["value"])
    raise WaveformError(f"no power row at tt in {values}")


def power_table(split, values, caption):
    figures = read_figures(split / "run.log")
    rows = [["Block", "Current", "Power"]]
    for key, label in BLOCKS:
        current, power = need(figures, f"current_ma_{key}", f"power_mw_{key}")
        rows.append([label, f"{current:.3g} mA", f"{power:.3g} mW"])
    blocks, supply = need(figures, "blocks_mw", "supply_mw")
    rows.append(["sum of the blocks", "", f"{blocks:.4g} mW"])
    rows.append(["supply source of the power_split testbench", "", f"{supply:.4g} mW"])
    rows.append(["power row, channel testbench", "", f"{power_row(values):.4g} mW"])
    return list_table(caption, rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 tools/datasheet_tables.py")
    parser.add_argument("--name", default="signoff run signoff/pumrix.toml", help="the run, as the caption names it")
    tables = parser.add_subparsers(dest="table", required=True)
    enc = tables.add_parser("enc", help="ENC shares from the enc and model benches")
    enc.add_argument("run", type=Path, help="spec folder of a signoff run, e.g. build/signoff/pumrix/spec")
    conversion = tables.add_parser("conversion", help="pedestals, range-1 gain, charge error and power by corner")
    conversion.add_argument("run", type=Path, help="spec folder of a signoff run")
    power = tables.add_parser("power", help="supply power by block from a power_split run")
    power.add_argument("split", type=Path, help="run folder of the power_split bench at tt")
    power.add_argument("values", type=Path, help="values.csv of the signoff run with the power row")
    power.add_argument("--row-name", default="signoff run signoff/pumrix.toml",
                       help="the run of the power row, as the caption names it")
    arguments = parser.parse_args(argv)
    try:
        if arguments.table == "enc":
            print(enc_table(arguments.run, f"ENC at range 9 by share, {arguments.name}"))
        elif arguments.table == "conversion":
            print(conversion_table(arguments.run, f"Conversion by corner, {arguments.name}"))
        else:
            print(power_table(arguments.split, arguments.values,
                              f"Supply power by block at tt, {arguments.name}, and the power row of {arguments.row_name}"))
    except (OSError, WaveformError) as error:
        print(f"datasheet tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
