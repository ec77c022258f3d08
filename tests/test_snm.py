import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from ridge_sense import read_wrdata
from ridge_sense.snm import BOTTOM, DATA, SWEEP, TOP, lobes

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"

# Piecewise-linear inverters at 1.8 V with a gain of 5 and a switching point
# VM. A lobe of such a butterfly holds a square of side VM - 0.18 V on the side
# where that inverter's output is high, and 1.8 V - VM - 0.18 V on the other,
# whichever inverter is the tighter.


def load(name):
    data = read_wrdata(CASES / name, [SWEEP, TOP, BOTTOM])
    return data[SWEEP], data[TOP], data[BOTTOM]


def run_main(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "ridge_sense.snm"], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_symmetric_butterfly():
    high, low = lobes(*load("snm_symmetric.txt"))
    assert high == pytest.approx(0.72, abs=2e-3)
    assert low == pytest.approx(0.72, abs=2e-3)


def test_smaller_lobe_with_q_high():
    # top VM 0.8 V, bottom VM 1.0 V
    high, low = lobes(*load("snm_high_small.txt"))
    assert high == pytest.approx(0.62, abs=2e-3)
    assert low == pytest.approx(0.82, abs=2e-3)


def test_smaller_lobe_with_q_low():
    high, low = lobes(*load("snm_low_small.txt"))
    assert high == pytest.approx(0.82, abs=2e-3)
    assert low == pytest.approx(0.62, abs=2e-3)


@pytest.mark.parametrize("name", ["snm_high_small.txt", "snm_low_small.txt"])
def test_figure_is_smaller_lobe(tmp_path, name):
    shutil.copy(CASES / name, tmp_path / DATA)
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = [line.split("=") for line in result.stdout.splitlines() if line.startswith("snm_mv ")]
    assert len(figures) == 1
    assert float(figures[0][1]) == pytest.approx(620.0, abs=2.0)


def test_one_state_only_reads_zero():
    # top VM 0.3 V against bottom VM 1.5 V, gain 3, meet only near Q low
    sweep = np.linspace(0, 1.8, 361)
    top = np.clip(1.8 - 3 * (sweep - 0.0), 0, 1.8)
    bottom = np.clip(1.8 - 3 * (sweep - 1.2), 0, 1.8)
    assert min(lobes(sweep, top, bottom)) == 0.0


def test_low_gain_reads_zero():
    # a gain below 1 leaves a single crossing
    sweep = np.linspace(0, 1.8, 361)
    curve = np.clip(1.8 - 0.8 * (sweep + 0.225), 0, 1.8)
    assert lobes(sweep, curve, curve) == (0.0, 0.0)


def test_non_inverting_curve_raises():
    sweep, top, bottom = load("snm_symmetric.txt")
    with pytest.raises(ValueError):
        lobes(sweep, 1.8 - top, bottom)


def test_garbled_file_fails(tmp_path):
    shutil.copy(CASES / "snm_garbled.txt", tmp_path / DATA)
    with pytest.raises(ValueError):
        load("snm_garbled.txt")
    assert run_main(tmp_path).returncode != 0


def test_missing_column_fails(tmp_path):
    lines = (CASES / "snm_symmetric.txt").read_text().splitlines()
    text = [" ".join(line.split()[:2]) for line in lines]
    (tmp_path / DATA).write_text("\n".join(text) + "\n")
    assert run_main(tmp_path).returncode != 0


def test_missing_file_fails(tmp_path):
    assert run_main(tmp_path).returncode != 0
