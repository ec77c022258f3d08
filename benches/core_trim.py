"""Trim span on the read path as the core builds it: all 16 slices on the ladder, the codes held from
the start and settled before the search (ridge_sense/core_trim.py)."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ridge_sense import core_deck, core_trim, sense_deck  # noqa: E402


def main():
    header, netlist, folder = sense_deck.header_and_netlist()
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        found, column_trips, rise = core_trim.run(vdd, header, netlist, folder, ROOT)
        table = core_trim.by_code(column_trips)
        means = core_trim.code_means(column_trips)
        span = core_trim.span_mv(column_trips)
        low, high = core_trim.span_pairs_mv(column_trips)
    except (core_deck.CoreError, core_trim.TrimError) as error:
        sys.exit(f"core_trim: {error}")
    for code in core_trim.PATTERN:
        print(f"code {code}: trips {', '.join(f'{value:.2f}' for value in table[code])} mV, mean {means[code]:.2f}",
              file=sys.stderr)
    print(f"widths {', '.join(f'{width:.2f}' for _, width in column_trips.values())} mV; smaller sign over every "
          f"pairing of columns {low:.2f} to {high:.2f} mV", file=sys.stderr)
    print(f"span_mv = {span:.2f}")
    print(f"span_up_mv = {means[core_trim.TOP] - means[core_trim.MID]:.2f}")
    print(f"span_down_mv = {means[core_trim.MID] - means[core_trim.BOTTOM]:.2f}")
    print(f"held_below_vdd_mv = {core_trim.held_below_vdd_mv(found, vdd):.2f}")
    print(f"sae_rise_ps = {rise:.1f}")


if __name__ == "__main__":
    main()
