import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from bench_lines import let_lines

ROOT = Path(__file__).resolve().parent.parent


def probe_formula(bench):
    return let_lines(bench, ("current_ratio", "loop"))


def known_loop(frequency):
    # gain -100 behind 1 kohm into a 1 kohm + 1 kohm divider with 100 pF on its top
    admittance = 1 / 2e3 + 2j * np.pi * frequency * 100e-12
    load = 1 / admittance
    return 100 * 0.5 * load / (load + 1e3)


def run_probe(tmp_path, formula):
    deck = (ROOT / "tests" / "cases" / "loop_probe_known.sp").read_text().replace("PROBE_FORMULA", formula)
    (tmp_path / "probe.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = dict(re.findall(r"(real|imag)\(loop\) = (\S+)", result.stdout))
    if set(values) != {"real", "imag"}:
        raise RuntimeError("ngspice printed no loop gain")
    return float(values["real"]) + 1j * float(values["imag"])


def test_buffer_probe_gives_the_known_loop_gain(tmp_path):
    measured = run_probe(tmp_path, probe_formula("buffer_loop.sp"))
    assert measured == pytest.approx(known_loop(1e6), rel=1e-3)


def test_a_swapped_current_sign_is_seen(tmp_path):
    swapped = probe_formula("buffer_loop.sp").replace("-(1 + i(vprobe))", "-(1 - i(vprobe))")
    assert run_probe(tmp_path, swapped) != pytest.approx(known_loop(1e6), rel=1e-2)


def test_a_bench_without_the_formula_is_refused():
    with pytest.raises(ValueError):
        probe_formula("startup.sp")
