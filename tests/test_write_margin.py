import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ridge_sense import read_wrdata
from ridge_sense.write_margin import POLARITIES, NoFlip, flip_level, margin

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
ZERO, ONE = POLARITIES

# The synthetic sweeps run at 1.8 V, and Q and QB cross at the wordline level
# in the name of the case (write_zero_130 crosses at 1.30 V).


def load(case, polarity):
    name, wordline, cell, _ = polarity
    return read_wrdata(CASES / case, [wordline, "v(vdd)", f"v({cell}.q)", f"v({cell}.qb)"])


def run_main(folder, zero_case, one_case):
    for case, polarity in ((zero_case, ZERO), (one_case, ONE)):
        if case:
            shutil.copy(CASES / case, folder / polarity[0])
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "ridge_sense.write_margin"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


@pytest.mark.parametrize("case, polarity, expected", [
    ("write_zero_130.txt", ZERO, 0.50),
    ("write_zero_145.txt", ZERO, 0.35),
    ("write_one_130.txt", ONE, 0.50),
    ("write_one_145.txt", ONE, 0.35),
])
def test_margin(case, polarity, expected):
    _, wordline, cell, stored = polarity
    assert margin(load(case, polarity), wordline, cell, stored) == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("zero_case, one_case, expected", [
    ("write_zero_130.txt", "write_one_145.txt", [500.0, 350.0]),
    ("write_zero_145.txt", "write_one_130.txt", [350.0, 500.0]),
])
def test_one_figure_per_polarity(tmp_path, zero_case, one_case, expected):
    result = run_main(tmp_path, zero_case, one_case)
    assert result.returncode == 0, result.stderr
    figures = [float(line.split("=")[1]) for line in result.stdout.splitlines()
               if line.startswith("margin_mv ")]
    assert figures == pytest.approx(expected, abs=1.0)


def test_flip_between_samples():
    wordline = np.array([0.0, 0.5, 1.0, 1.5])
    q = np.array([1.8, 1.7, 1.2, 0.1])
    qb = np.array([0.0, 0.1, 0.4, 1.7])
    # Q - QB goes from 0.8 V to -1.6 V between 1.0 V and 1.5 V
    assert flip_level(wordline, q, qb, 1) == pytest.approx(1.0 + 0.5 / 3)
    assert flip_level(wordline, qb, q, 0) == pytest.approx(1.0 + 0.5 / 3)


def test_wrong_start_state_raises():
    data = load("write_zero_130.txt", ZERO)
    _, wordline, cell, _ = ZERO
    with pytest.raises(ValueError):
        margin(data, wordline, cell, 0)


def test_no_flip_fails(tmp_path):
    _, wordline, cell, stored = ONE
    with pytest.raises(NoFlip):
        margin(load("write_one_no_flip.txt", ONE), wordline, cell, stored)
    assert run_main(tmp_path, "write_zero_130.txt", "write_one_no_flip.txt").returncode != 0


def test_garbled_file_fails(tmp_path):
    with pytest.raises(ValueError):
        load("write_zero_garbled.txt", ZERO)
    assert run_main(tmp_path, "write_zero_garbled.txt", "write_one_130.txt").returncode != 0


def test_missing_file_fails(tmp_path):
    assert run_main(tmp_path, "write_zero_130.txt", None).returncode != 0
