import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ridge_sense import sense_deck, trip  # noqa: E402

CYCLES_EACH = 20  # a search narrows to 1 mV in 14 at most corners, but TH carries up to 1.5 mV of the last decision, and one search at ss_cold alternated about its trip for 16 cycles


def read(vdd, header, netlist, folder):
    """Read timing, margins and energy of one slice with the real SAE chain, reading a 1 and a 0."""
    figures = {}
    for value in (1, 0):
        initial, control = sense_deck.read_timing(vdd, value)
        body = sense_deck.circuit(read_value=value, slice_supply="VSLICE", chain_supply="VCHAIN") + initial
        deck = sense_deck.write_deck(folder, f"read{value}", f"reads of a stored {value}", header, netlist, body, control)
        log = sense_deck.run_checked(deck, "trim")
        found = dict(re.findall(r"(\w+) (-?[\d.]+(?:e[-+]?\d+)?)(?=\s|$)", " ".join(
            line[5:] for line in log.splitlines() if line.startswith("read "))))
        figures[value] = found
    names = ["clk_rwl_ns", "clk_sae_ns", "pulse_ns", "rwl_swing_ns", "decision_ns", "output_ns", "access_ns",
             "slice_fj", "chain_fj"]
    for value, found in figures.items():
        for name in names:
            if name == "rwl_swing_ns" and not value:
                continue
            if name not in found:
                sys.exit(f"trim: no {name} in the run reading {value}")
            print(f"read{value}_{name} = {float(found[name]):.4g}")
        if "margin_mv" not in found:
            sys.exit(f"trim: no margin in the run reading {value}")
        print(f"read{value}_margin_mv = {float(found['margin_mv']):.2f}")


def main():
    parser = argparse.ArgumentParser(description="trim span and step of one sense slice")
    parser.add_argument("--read", action="store_true", help="read timing, margins and energy instead")
    options = parser.parse_args()
    header, netlist, folder = sense_deck.header_and_netlist()
    vdd = float(os.environ["SIGNOFF_VDD"])
    if options.read:
        read(vdd, header, netlist, folder)
        return

    control = sense_deck.start(vdd, tran_ns=sense_deck.PERIOD_NS * (3 + len(sense_deck.TRIM_SEARCHES) * (CYCLES_EACH + 2)))
    for code, predicted in sense_deck.TRIM_SEARCHES:
        control += sense_deck.set_code(vdd, code)
        control += sense_deck.search(vdd, f"c{code}", predicted, width_mv=3.0, cycles=CYCLES_EACH, resolution_mv=0.3)
    deck = sense_deck.write_deck(folder, "trim", "trim span and step of the sense slice", header, netlist,
                                 sense_deck.circuit(), control)
    log = sense_deck.run_checked(deck, "trim")

    try:
        found = trip.by_code(trip.trips(log))
        span = trip.span_mv(found)
        lsb, carry = trip.lsb_mv(found)
    except trip.SearchError as error:
        sys.exit(f"trim: {error}; see {deck.with_suffix('.log')}")

    print(f"span_mv = {span:.2f}")
    print(f"lsb_mv = {lsb:.2f}")


if __name__ == "__main__":
    main()
