import argparse
import csv
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ridge_sense import read_wrdata, sense_deck, snm, trip  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red", "sf_cold": "tab:cyan", "fs_hot": "tab:orange"}


def values(run):
    """Rows of the run's values.csv as {row: [(where, value)]}."""
    table = defaultdict(list)
    with open(run / "spec" / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            table[record["row"]].append((record["where"], float(record["value"])))
    if not table:
        raise ValueError(f"{run}: values.csv holds no rows")
    return table


def folder(run, bench, where):
    path = run / "spec" / bench / where.replace(" ", "_")
    if not path.is_dir():
        raise FileNotFoundError(f"no run folder {path}")
    return path


def save(figure, name, label):
    """Lays the figure out above a caption line that names the run, and writes it under doc/."""
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.text(0.01, 0.01, label, fontsize=7, color="dimgray")
    path = ROOT / "doc" / name
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)}")


# BUTTERFLY AT THE WORST CORNER
def butterfly(run, label):
    where, worst = min(values(run)["hold_snm"], key=lambda item: item[1])
    data = read_wrdata(folder(run, "hold", where) / snm.DATA, [snm.SWEEP, snm.TOP, snm.BOTTOM])
    figure, axes = plt.subplots(figsize=(4.5, 4.5))
    axes.plot(data[snm.SWEEP], data[snm.TOP], label="Q against QB")
    axes.plot(data[snm.BOTTOM], data[snm.SWEEP], label="QB against Q")
    axes.set_xlabel("QB (V)")
    axes.set_ylabel("Q (V)")
    axes.set_aspect("equal")
    axes.set_title(f"Hold butterfly, {where}, SNM {worst:.0f} mV", fontsize=10)
    axes.legend(fontsize=8)
    save(figure, "hold_butterfly.png", label)


# TRIM TRANSFER
def trim_transfer(run, label):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        log = (folder(run, "trim", corner) / "trim.log").read_text(errors="replace")
        found = trip.by_code(trip.trips(log))
        codes = sorted(found)
        axes.plot(codes, [found[code] for code in codes], "o-", markersize=3, color=COLOURS[corner], label=corner)
    axes.set_xlabel("trim code")
    axes.set_ylabel("trip point, RBL minus threshold (mV)")
    axes.set_title("Trim transfer of one slice", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, "trim_transfer.png", label)


# READ WAVEFORMS
def read_waveforms(run, label):
    where = "tt sample 1"
    start = sense_deck.FIRST_RISE_NS - 0.5
    stop = start + sense_deck.PERIOD_NS
    figure, panels = plt.subplots(2, 1, sharex=True, figsize=(6, 5))
    names = ["time", "v(clk)", "v(rbl)", "v(xslice.th)", "v(sae)", "v(q)"]
    for panel, value in zip(panels, (1, 0)):
        data = read_wrdata(folder(run, "read", where) / f"read{value}_waves.txt", names)
        shown = (data["time"] >= start * 1e-9) & (data["time"] <= stop * 1e-9)
        time_ns = data["time"][shown] * 1e9
        for name, style in (("v(clk)", ":"), ("v(rbl)", "-"), ("v(xslice.th)", "--"), ("v(sae)", "-"), ("v(q)", "-")):
            panel.plot(time_ns, data[name][shown], style, label=name[2:-1].replace("xslice.", "").upper())
        panel.set_ylabel("V")
        panel.set_title(f"Read of a stored {value}, {where}", fontsize=10)
        panel.grid(alpha=0.3)
    panels[0].legend(fontsize=7, ncol=5, loc="lower left")
    panels[1].set_xlabel("time (ns)")
    save(figure, "read_waveforms.png", label)


# OFFSET BEFORE AND AFTER TRIM
def offsets(run, label):
    table = values(run)
    before = dict(table["offset_untrimmed"])
    after = dict(table["offset_trimmed"])
    if set(before) != set(after):
        raise ValueError("the untrimmed and trimmed offsets come from different samples")
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        samples = sorted(where for where in before if where.split()[0] == corner)
        axes.scatter([before[where] for where in samples], [after[where] for where in samples], s=14,
                     color=COLOURS[corner], label=corner)
    axes.set_xlabel("untrimmed offset magnitude (mV)")
    axes.set_ylabel("trimmed offset magnitude (mV)")
    axes.set_title("Slice offset before and after trim, 12 mismatch samples a corner", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    save(figure, "offset_trim.png", label)


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from a whole signoff run of ridge_sense")
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff" / "ridge_sense"),
                        help="the run's folder, build/signoff/ridge_sense of the project that ran it")
    options = parser.parse_args()
    run = Path(options.run)
    commit = subprocess.run(["git", "-C", str(run), "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, check=True).stdout.strip()
    label = f"signoff run signoff/ridge_sense.toml at commit {commit}"
    for plot in (butterfly, trim_transfer, read_waveforms, offsets):
        plot(run, label)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, subprocess.CalledProcessError, trip.SearchError) as error:
        sys.exit(f"plots: {error}")
