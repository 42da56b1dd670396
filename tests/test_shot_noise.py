import math
import re
import subprocess
from pathlib import Path

import pytest

from bench_lines import let_lines

ROOT = Path(__file__).resolve().parent.parent

# 1 uA through 10 kohm with 1 pF: 2 q I R / (4 C) at the output
KNOWN_SHOT_V = math.sqrt(2 * 1.602177e-19 * 1e-6 * 1e4 / (4 * 1e-12))


def shot_formula(bench):
    return let_lines(bench, ("leakage", "transfer", "shot_density", "shot_power", "shot"))


def run_shot(tmp_path, formula):
    deck = (ROOT / "tests" / "cases" / "shot_noise_known.sp").read_text().replace("SHOT_FORMULA", formula)
    (tmp_path / "shot.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "shot.sp"], cwd=tmp_path, capture_output=True, text=True)
    values = re.findall(r"^shot = (\S+)", result.stdout, re.MULTILINE)
    if len(values) != 1:
        raise RuntimeError("ngspice printed no shot noise")
    return float(values[0])


def test_enc_bench_gives_the_known_shot_noise(tmp_path):
    assert run_shot(tmp_path, shot_formula("enc.sp")) == pytest.approx(KNOWN_SHOT_V, rel=1e-2)


def test_an_inverted_transfer_is_seen(tmp_path):
    inverted = shot_formula("enc.sp").replace("onoise_spectrum / inoise_spectrum", "inoise_spectrum / onoise_spectrum")
    assert run_shot(tmp_path, inverted) != pytest.approx(KNOWN_SHOT_V, rel=1e-1)


def test_a_bench_without_the_formula_is_refused():
    with pytest.raises(ValueError):
        shot_formula("startup.sp")
