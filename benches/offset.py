import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ridge_sense import sense_deck, trip  # noqa: E402

LOGIC = ROOT / "build" / "rtl" / "ridge_cal_vl.so"
THRESHOLD_FF = 116  # one slice's VREF pin while its threshold switch is closed
SAVES = ("v(rbl)", "v(xslice.th)", "v(sae)", "v(q)", "v(xslice.outr)", "v(xslice.outt)", "v(done)",
         "v(t0)", "v(t1)", "v(t2)", "v(t3)", "v(t4)", "v(t5)")


def simulate(name, title, control):
    header, netlist, folder = sense_deck.header_and_netlist()
    deck = sense_deck.write_deck(folder, name, title, header, netlist, sense_deck.circuit(cosim=LOGIC), control)
    return deck, sense_deck.run_checked(deck, "offset")


def calibrated_code(log, deck):
    lines = [line.split() for line in log.splitlines() if line.startswith("calibrated code ")]
    if len(lines) != 1:
        sys.exit(f"offset: no calibrated code in {deck.with_suffix('.log')}")
    return int(float(lines[0][2]))


def offset(vdd):
    control = sense_deck.start(vdd, tran_ns=400, saves=SAVES)
    # The untrimmed offset is only reported, so its search stops at 0.8 mV. The trimmed one starts
    # 3 mV out, since calibration leaves it within about one step.
    control += "let code = 32\n" + sense_deck.search(vdd, "untrimmed", "0", resolution_mv=0.8)
    control += sense_deck.calibrate(vdd)
    control += sense_deck.search(vdd, "trimmed", "0", width_mv=3.0)
    deck, log = simulate("offset", "offset of the sense slice before and after its own calibration", control)
    try:
        found = trip.trips(log)
        untrimmed, trimmed = found["untrimmed"][1], found["trimmed"][1]
    except (trip.SearchError, KeyError) as error:
        sys.exit(f"offset: {error}; see {deck.with_suffix('.log')}")
    print(f"calibrated to code {calibrated_code(log, deck)}", file=sys.stderr)
    print(f"untrimmed_mv = {abs(untrimmed):.2f}")
    print(f"trimmed_mv = {abs(trimmed):.2f}")


# EXTREMES FOR THE DRIFT CASE
# The trim code is set at one end of the supply and temperature range and read at the other.
COLD_LOW = (1.62, -40)
HOT_HIGH = (1.98, 85)


def drift():
    """Each direction is its own ngspice session, because ridge_cal cannot be reset across a rerun in one.
    Both decks hold the same circuit, so the seed draws the same mismatch sample in each."""
    residuals, codes = [], []
    for label, (cal_vdd, cal_temp), (read_vdd, read_temp) in (("up", COLD_LOW, HOT_HIGH), ("down", HOT_HIGH, COLD_LOW)):
        control = sense_deck.restart(cal_vdd, cal_temp, bench_code=False)
        control += sense_deck.start(cal_vdd, tran_ns=200, saves=SAVES)
        control += sense_deck.calibrate(cal_vdd)
        control += sense_deck.restart(read_vdd, read_temp, bench_code=True)
        control += sense_deck.start(read_vdd, tran_ns=200, saves=SAVES)
        control += "let code = $cal_code\n" + sense_deck.search(read_vdd, f"drift_{label}", "0")
        deck, log = simulate(f"drift_{label}", f"offset read at {read_temp} C and {read_vdd} V after calibration at "
                             f"{cal_temp} C and {cal_vdd} V", control)
        try:
            residuals.append(trip.trips(log)[f"drift_{label}"][1])
        except (trip.SearchError, KeyError) as error:
            sys.exit(f"offset: {error}; see {deck.with_suffix('.log')}")
        codes.append(calibrated_code(log, deck))
    print(f"codes calibrated cold and hot: {codes}; residuals read hot and cold: "
          f"{residuals[0]:.2f} and {residuals[1]:.2f} mV", file=sys.stderr)
    print(f"drift_mv = {max(map(abs, residuals)):.2f}")


def near_balance(vdd, label, trip_name):
    """A decision well to one side, then one within 0.4 mV of the trip on the other, both ways round.
    Echoes whether Q, set by the first, took the second and how long after SAE it changed."""
    half = vdd / 2
    text = ""
    for far, near, expect in ((0.02, -0.0004, 1), (-0.02, 0.0004, 0)):
        text += f"let target = {trip_name} + {far}\nlet push = push_zero_dd - target/gain\n"
        text += sense_deck.read_cycle(vdd, f"{label}_far")
        primed = "qv < " + str(half) if expect else "qv > " + str(half)
        text += f"let primed = 0\nif {primed}\n  let primed = 1\nend\n"
        text += f"let target = {trip_name} + {near}\nlet push = push_zero_dd - target/gain\n"
        text += sense_deck.read_cycle(vdd, f"{label}_near")
        took = "qv > " + str(half) if expect else "qv < " + str(half)
        text += f"""let took = 0
let resolve = 0
if {took}
  let took = primed
  meas tran t_sae when v(sae)={half} rise=1 td=$&tfrom
  meas tran t_q when v(q)={half} cross=1 td=$&tfrom
  let resolve = (t_q - t_sae)*1e9
end
let off = (dd - {trip_name})*1000
echo near {label} expect {expect} took $&took resolve $&resolve off $&off
"""
    return text


def stale(vdd):
    control = sense_deck.start(vdd, tran_ns=400)
    control += sense_deck.set_code(vdd, 32) + sense_deck.search(vdd, "cal_balance", "0")
    control += near_balance(vdd, "cal", "trip_cal_balance")
    control += f"alter vrel dc={vdd}\nalter vcall dc=0\n" + sense_deck.search(vdd, "read_balance", "trip_cal_balance")
    control += near_balance(vdd, "read", "trip_read_balance")
    header, netlist, folder = sense_deck.header_and_netlist()
    body = sense_deck.circuit().replace("VREL REL_SRC 0 DC {vdd}", "VREL REL_SRC 0 DC 0")
    body = body.replace("VCALL CALL_SRC 0 DC 0", "VCALL CALL_SRC 0 DC {vdd}")
    deck = sense_deck.write_deck(folder, "stale", "calibration decisions within 0.4 mV of the trip", header, netlist,
                                 body, control)
    log = sense_deck.run_checked(deck, "offset")
    rows = [line.split() for line in log.splitlines() if line.startswith("near ")]
    table = {}
    for row in rows:
        fields = dict(zip(row[2::2], row[3::2]))
        table.setdefault(row[1], []).append({key: float(value) for key, value in fields.items()})
    if sorted(table) != ["cal", "read"] or any(len(cases) != 2 for cases in table.values()):
        sys.exit(f"offset: the near-balance cases are incomplete; see {deck.with_suffix('.log')}")
    calibration, read_only = table["cal"], table["read"]
    print(f"stale_cal_taken = {sum(case['took'] for case in calibration):.0f}")
    print(f"stale_cal_resolve_ns = {max(case['resolve'] for case in calibration):.3f}")
    print(f"stale_near_mv = {max(abs(case['off']) for case in calibration + read_only):.3f}")
    print(f"stale_read_taken = {sum(case['took'] for case in read_only):.0f}")


def ladder(vdd):
    """VREF and the ladder current awake, the supply current in sleep, and VREF's recovery after wake.

    VREF carries the threshold capacitors of all 16 slices, which hang on it while CLK is stopped low."""
    header, netlist, folder = sense_deck.header_and_netlist()
    sleep_end_ns, wake_ns = 200, 40
    body = f"""VVDD VDD 0 {{vdd}}
VSLEEP SLEEP_SRC 0 PWL(0 {{vdd}} {sleep_end_ns}n {{vdd}} {sleep_end_ns + 0.06}n 0)
RSLEEP SLEEP_SRC SLEEP {sense_deck.SOURCE_OHMS}
XLADDER SLEEP VREF VDD 0 ref_ladder
C_VREF VREF 0 13.2f
C_THRESHOLDS VREF 0 {16 * THRESHOLD_FF:g}f
"""
    end = sleep_end_ns + 400
    control = f"""set num_threads=1
tran 20p {end}n 0 1n
meas tran sleep_current find i(vvdd) at={sleep_end_ns - 1}n
meas tran vref_sleep find v(vref) at={sleep_end_ns - 1}n
meas tran vref_final find v(vref) at={end - 1}n
meas tran awake_current find i(vvdd) at={end - 1}n
meas tran vref_wake find v(vref) at={sleep_end_ns + wake_ns}n
let below_mv = ({vdd} - vref_final)*1000
let ratio = vref_final/{vdd}
let sleep_na = -sleep_current*1e9
let awake_ua = -awake_current*1e6
let wake_error_mv = abs(vref_wake - vref_final)*1000
let sleep_rise_mv = ({vdd} - vref_sleep)*1000
echo ladder below_mv $&below_mv ratio $&ratio awake_ua $&awake_ua sleep_na $&sleep_na wake_error_mv $&wake_error_mv sleep_mv $&sleep_rise_mv
"""
    deck = sense_deck.write_deck(folder, "ladder", "threshold ladder awake, asleep and waking", header, netlist, body, control)
    log = sense_deck.run_checked(deck, "offset")
    rows = [line.split()[1:] for line in log.splitlines() if line.startswith("ladder ")]
    if len(rows) != 1:
        sys.exit(f"offset: no ladder figures; see {deck.with_suffix('.log')}")
    fields = dict(zip(rows[0][0::2], rows[0][1::2]))
    print(f"vref_below_vdd_mv = {float(fields['below_mv']):.2f}")
    print(f"vref_ratio = {float(fields['ratio']):.4f}")
    print(f"ladder_current_ua = {float(fields['awake_ua']):.2f}")
    print(f"ladder_sleep_na = {float(fields['sleep_na']):.3f}")
    print(f"vref_in_sleep_below_vdd_mv = {float(fields['sleep_mv']):.3f}")
    print(f"vref_wake_error_mv = {float(fields['wake_error_mv']):.3f}")


def main():
    parser = argparse.ArgumentParser(description="offset of one sense slice, before and after calibration")
    parser.add_argument("--drift", action="store_true", help="calibrate at one extreme, read at the other")
    parser.add_argument("--stale", action="store_true", help="a calibration decision near balance after the opposite one")
    parser.add_argument("--ladder", action="store_true", help="the threshold ladder: level, current, sleep and wake")
    options = parser.parse_args()
    if not LOGIC.exists():
        sys.exit(f"offset: {LOGIC} is missing; run make rtl")
    vdd = float(os.environ["SIGNOFF_VDD"])
    if options.drift:
        drift()
    elif options.stale:
        stale(vdd)
    elif options.ladder:
        ladder(vdd)
    else:
        offset(vdd)


if __name__ == "__main__":
    main()
