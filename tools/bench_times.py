"""Writes the README's table of bench run times from a sign-off run folder's spec/ tree."""

import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def seconds(folder):
    deck = folder / "run.sp"
    log = folder / "run.log"
    if not deck.is_file() or not log.is_file():
        return None
    return log.stat().st_mtime - deck.stat().st_mtime


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 tools/bench_times.py RUN/spec", file=sys.stderr)
        return 2
    spec = Path(argv[0])
    print("| Bench | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        cells = []
        for corner in CORNERS:
            value = seconds(bench / corner)
            samples = sorted(bench.glob(f"{corner}_sample_*"))
            times = [seconds(sample) for sample in samples]
            times = [time for time in times if time is not None]
            if value is None and not times:
                cells.append("")
            elif times:
                nominal = "" if value is None else f"{value:.0f} s, "
                cells.append(f"{nominal}samples {min(times):.0f} to {max(times):.0f} s")
            else:
                cells.append(f"{value:.0f} s")
        print(f"| {bench.name} | " + " | ".join(cells) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
