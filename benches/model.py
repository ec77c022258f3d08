import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from ridge_sense import core_deck, model, sense_deck, trip  # noqa: E402

# MISMATCH SAMPLES
# signoff draws a mismatch sample by setting MC_MM_SWITCH=1 and the seed in its header. The bench
# derives its own sample headers the same way, with the fixed seeds of signoff's first samples.
OFFSET_SEEDS = (1, 2, 3)
STACK_SEED = 1
STACK_SAMPLES = 32
STACK_DROP_V = 0.25  # RBL below VDD where the stack samples are taken, about half the read-1 swing

# TRIM SEARCHES OF THE FIRST SAMPLE
SEARCHES = sense_deck.TRIM_SEARCHES[:4]
CYCLES_EACH = 12

UNSELECTED = 15
RWL_STEPS = 20
NOISE_DROP_V = 0.3  # XR below VDD at the noise point, the pair in saturation and the cross pair still off
AC_HZ = 1e8


def fail(message):
    sys.exit(f"model: {message}")


def simulate(folder, name, title, header, netlist, body, control):
    deck = sense_deck.write_deck(folder, name, title, header, netlist, body, control)
    return deck, sense_deck.run_checked(deck, "model")


def values(log, prefix, names, deck):
    try:
        found = model.named_values(log, prefix)
    except model.ModelError as error:
        fail(f"{error}; see {deck.with_suffix('.log')}")
    missing = [name for name in names if name not in found]
    if missing:
        fail(f"no {', '.join(missing)} in {deck.with_suffix('.log')}")
    return found


def sample_header(header, folder, seed):
    text = header.read_text()
    text, switches = re.subn(r"^\.param MC_MM_SWITCH=[01]$", ".param MC_MM_SWITCH=1", text, flags=re.M)
    text, seeds = re.subn(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.M)
    if switches != 1 or seeds != 1:
        fail(f"{header} has {switches} mismatch switches and {seeds} seed options, not one of each")
    path = Path(folder) / f"header_seed{seed}.spice"
    path.write_text(text)
    return path


# READ STACK AND LEAKAGE
def stack(vdd, header, netlist, folder):
    """The selected stack's current over RBL and RWL, and the leakage of 15 unselected cells of each
    value. Each cell's state is forced through its own write port."""
    body = ["VVDD VDD 0 {vdd}", "VRSEL RSEL 0 DC {vdd}", "VRWLS RWLS 0 DC {vdd}",
            "XSEL VDD 0 VDD RWLS RSEL VDD 0 rf_cell"]
    table = Path(folder) / "stack.txt"
    rbl_levels = [round(vdd - 0.01 * index, 4) for index in range(int(0.7 * vdd / 0.01) + 1)][::-1]
    rwl_levels = [round(vdd * index / RWL_STEPS, 4) for index in range(RWL_STEPS + 1)]
    control = f"""set num_threads=1
dc vrsel {rbl_levels[0]} {vdd:.4f} 0.01 vrwls 0 {vdd:.4f} {vdd / RWL_STEPS:.5f}
let stack_ua = -i(vrsel)*1e6
wrdata {table} stack_ua
"""
    simulate(folder, "stack", "read stack current over RBL and RWL", header, netlist, "\n".join(body) + "\n", control)

    # The unselected cells get their own operating point, so the sweep above carries one cell only.
    body = ["VVDD VDD 0 {vdd}", "VRL1 RL1 0 DC {vdd}", "VRL0 RL0 0 DC {vdd}"]
    for row in range(UNSELECTED):
        body.append(f"XONE{row} VDD 0 VDD 0 RL1 VDD 0 rf_cell")
        body.append(f"XZERO{row} 0 VDD VDD 0 RL0 VDD 0 rf_cell")
    control = """set num_threads=1
op
let leak_one = -i(vrl1)*1e6
let leak_zero = -i(vrl0)*1e6
echo leak one_ua $&leak_one zero_ua $&leak_zero
"""
    deck, log = simulate(folder, "leakage", "leakage of 15 unselected cells of each value", header, netlist,
                         "\n".join(body) + "\n", control)
    leak = values(log, "leak", ["one_ua", "zero_ua"], deck)
    try:
        rows = model.load_table(table, 2)
    except model.ModelError as error:
        fail(str(error))
    count = len(rbl_levels) * len(rwl_levels)
    if rows.shape[0] != count or abs(rows[:, 0] - np.tile(rbl_levels, len(rwl_levels))).max() > 1e-3:
        fail(f"{table} does not hold the {len(rbl_levels)} x {len(rwl_levels)} grid of the sweep")
    grid = rows[:, 1].reshape(len(rwl_levels), len(rbl_levels)).T
    return np.array(rbl_levels), np.array(rwl_levels), grid, leak


def stack_samples(vdd, header, netlist, folder):
    body = ["VVDD VDD 0 {vdd}"]
    for index in range(STACK_SAMPLES):
        body += [f"VM{index} RM{index} 0 DC {vdd - STACK_DROP_V:.4f}", f"XM{index} VDD 0 VDD VDD RM{index} VDD 0 rf_cell"]
    control = "set num_threads=1\nop\n"
    for index in range(STACK_SAMPLES):
        control += f"let current = -i(vm{index})*1e6\necho stack i{index} $&current\n"
    sample = sample_header(header, folder, STACK_SEED)
    deck, log = simulate(folder, "stack_samples", f"read stack current, {STACK_SAMPLES} mismatch draws", sample,
                         netlist, "\n".join(body) + "\n", control)
    found = values(log, "stack", [f"i{index}" for index in range(STACK_SAMPLES)], deck)
    return [found[f"i{index}"] for index in range(STACK_SAMPLES)]


# RBL CAPACITANCE AND WORDLINE KICK
def bitline(vdd, header, netlist, folder, level):
    """Small-signal RBL capacitance of one column and its slice with the precharge off and the latch
    in reset, and the RBL's share of a wordline step. A megohm holds the floating RBL at the level
    of the swing's middle."""
    body = sense_deck.circuit(read_value=0, others=1, write=True)
    clock = next(line for line in body.splitlines() if line.startswith("VCLK "))
    body = body.replace(clock, "VCLK CLK_SRC 0 DC {vdd}")
    selected = "XCELL0 WBL WBLB 0 RWL RBL VDD 0 rf_cell"
    if selected not in body:
        fail("the selected cell's line has changed in the column")
    body = body.replace(selected, "XCELL0 WBL WBLB 0 RWLK RBL VDD 0 rf_cell\nVKICK RWLK RWL DC 0 AC 0")
    body += f"RHOLD RBL HOLD 1e6\nVHOLD HOLD 0 DC {level:.4f}\nIAC 0 RBL DC 0 AC 1\n"
    control = f"""set num_threads=1
op
let rbl_dc = v(rbl)
echo dc rbl_v $&rbl_dc
ac lin 1 {AC_HZ:g} {AC_HZ:g}
let capacitance = -1/(2*pi*{AC_HZ:g}*imag(v(rbl)))*1e15
echo ac capacitance_ff $&capacitance
alter iac acmag=0
alter vkick acmag=1
ac lin 1 {AC_HZ:g} {AC_HZ:g}
let ratio = mag(v(rbl))
echo ac kick_ratio $&ratio
"""
    deck, log = simulate(folder, "bitline", "RBL capacitance and wordline kick", header, netlist, body, control)
    found = values(log, "dc", ["rbl_v"], deck)
    if abs(found["rbl_v"] - level) > 0.01:
        fail(f"the RBL sat at {found['rbl_v']:.3f} V, not at {level:.3f} V, so the precharge was not off")
    found.update(values(log, "ac", ["capacitance_ff", "kick_ratio"], deck))
    return found


# LATCH NOISE
def noise(vdd, header, netlist, folder):
    """Input-referred noise of the latch while it integrates, both inputs at VREF and code 32. An estimate.

    A latch fired at DC regenerates, so SAE is set part way up instead, where the node resets still
    hold XR and XT a little below VDD and the pair conducts in saturation as it does early in a
    decision. The resets' own noise is counted as well, which errs high.
    """
    table = Path(folder) / "noise.txt"
    bias = {"SAE": "{vdd}", "PCHB": "{vdd}", "CALB": "{vdd}", "THB": "0", "T5": "{vdd}",
            "T0": "0", "T1": "0", "T2": "0", "T3": "0", "T4": "0", "SLEEP": "0"}
    body = ["VVDD VDD 0 {vdd}"]
    for net, level in bias.items():
        body += [f"V{net} {net}_SRC 0 DC {level}", f"R{net} {net}_SRC {net} {sense_deck.SOURCE_OHMS}"]
    body += ["XLADDER SLEEP VREF VDD 0 ref_ladder", f"C_VREF VREF 0 {sense_deck.VREF_FF:g}f",
             "VIN RBL VREF DC 0 AC 1",
             "XSLICE RBL VREF PCHB CALB THB SAE T0 T1 T2 T3 T4 T5 Q VDD 0 sense_slice",
             ".option sparse"]
    control = f"""set num_threads=1
dc vsae 0 {vdd:.4f} 0.002
meas dc sae_level when v(xslice.xr)={vdd - NOISE_DROP_V:.4f} fall=1
alter vsae dc=$&sae_level
op
let split = abs(v(xslice.outr) - v(xslice.outt))
echo balance split_v $&split
noise v(xslice.xr,xslice.xt) vin dec 20 1e5 2e10
setplot noise1
wrdata {table} inoise_spectrum
"""
    deck, log = simulate(folder, "noise", "latch input noise at SAE high, an estimate", header, netlist,
                         "\n".join(body) + "\n", control)
    split = values(log, "balance", ["split_v"], deck)["split_v"]
    if split > 0.05 * vdd:
        fail(f"the latch settled {split:.3f} V apart at its noise point, not at balance; see {deck.with_suffix('.log')}")
    try:
        rows = model.load_table(table, 2)
    except model.ModelError as error:
        fail(str(error))
    return rows[:, 0], rows[:, 1]


# UNTRIMMED OFFSET AND TRIM STEP
def offsets(vdd, header, netlist, folder):
    """Trip points of the slice at code 32 for each sample, and the trim step of the first."""
    untrimmed, step = [], None
    for seed in OFFSET_SEEDS:
        searches = SEARCHES if seed == OFFSET_SEEDS[0] else SEARCHES[:1]
        control = sense_deck.start(vdd, tran_ns=sense_deck.PERIOD_NS * (3 + len(searches) * (CYCLES_EACH + 2)))
        for code, predicted in searches:
            control += sense_deck.set_code(vdd, code)
            control += sense_deck.search(vdd, f"c{code}", predicted, width_mv=3.0, cycles=CYCLES_EACH,
                                         resolution_mv=0.3)
        deck, log = simulate(folder, f"offset_seed{seed}", f"trip points of mismatch sample {seed}",
                             sample_header(header, folder, seed), netlist, sense_deck.circuit(), control)
        try:
            found = trip.by_code(trip.trips(log))
        except trip.SearchError as error:
            fail(f"{error}; see {deck.with_suffix('.log')}")
        if 32 not in found:
            fail(f"no trip at code 32; see {deck.with_suffix('.log')}")
        untrimmed.append(found[32])
        if seed == OFFSET_SEEDS[0]:
            try:
                step = model.trim_step_mv(found)
            except model.ModelError as error:
                fail(f"{error}; see {deck.with_suffix('.log')}")
    return untrimmed, step


def main():
    header, netlist, folder = sense_deck.header_and_netlist()
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    rbl_v, rwl_v, stack_ua, leak = stack(vdd, header, netlist, folder)
    samples = stack_samples(vdd, header, netlist, folder)
    line = bitline(vdd, header, netlist, folder, vdd - STACK_DROP_V)
    frequency, density = noise(vdd, header, netlist, folder)
    untrimmed, step = offsets(vdd, header, netlist, folder)
    # The core's read path comes last: it is the longest run and waits for memory.
    try:
        core = core_deck.run(vdd, header, netlist, folder, ROOT, "model")
    except core_deck.CoreError as error:
        fail(str(error))

    try:
        # The RWL edge, the SAE instant, the threshold and the write bitlines' steps come from the
        # read path as the core builds it; the stack, the leakage and the RBL's capacitance and kick
        # from the column's own devices.
        capacitance = line["capacitance_ff"]
        thresholds = (core["threshold0_mv"], core["threshold1_mv"])
        ramp = model.wordline_ramp(core["rwl10_ns"], core["rwl90_ns"], vdd)
        swing = model.swing_mv(rbl_v, rwl_v, stack_ua, capacitance, ramp, core["sae_ns"], vdd, help_ua=leak["zero_ua"])
        leak0 = model.leakage_drop_mv(leak["one_ua"], capacitance, core["float_ns"])
        coupling = model.coupling_mv(sense_deck.WBL_COUPLING_FF, core["wbl_step"], core["wblb_step"], capacitance)
        kick = model.kick_mv(line["kick_ratio"], vdd)
        margins = model.mean_margins(thresholds, swing, kick, leak0, coupling)
        # The core's margins are read with D still, so the comparison leaves the write coupling out.
        compared = model.mean_margins(thresholds, swing, kick, leak0, 0.0)
        error = model.agreement_pct(compared, (core["margin0_mv"], core["margin1_mv"]))

        spread = model.stack_spread(samples)
        latch = model.latch_noise_mv(frequency, density, core["decision1_ns"] / 2)
        sampled = model.sampled_noise_mv(capacitance, temp)
        quantisation = model.quantisation_sigma_mv(step)
        sigmas = model.read_sigmas(swing, spread, (latch ** 2 + sampled ** 2) ** 0.5, quantisation)
        bias = model.offset_bias_mv(step, untrimmed)
        guarded = model.guarded_margins(margins, bias, sigmas)
        ber = model.bit_error_rate(margins, bias, sigmas)
        residuals = [model.sar_residual_mv(value, step) for value in untrimmed]
        spread_offset = model.offset_sigma_mv(untrimmed)
    except model.ModelError as problem:
        fail(str(problem))

    print(f"core read path: RWL 10% and 90% at {core['rwl10_ns']:.3f} and {core['rwl90_ns']:.3f} ns, SAE at "
          f"{core['sae_ns']:.3f} ns, RBL floating {core['float_ns']:.3f} ns; threshold held {thresholds[0]:.1f} and "
          f"{thresholds[1]:.1f} mV below VDD (read 0 and read 1), {core['sensed0_mv']:.1f} and "
          f"{core['sensed1_mv']:.1f} mV at the SAE instant", file=sys.stderr)
    print(f"terms: RBL {capacitance:.1f} fF, read-1 swing {swing:.1f} mV, kick {kick:.2f} mV, "
          f"read-0 leakage {leak0:.2f} mV, write coupling {coupling:.2f} mV", file=sys.stderr)
    print(f"terms: stack spread {spread * 100:.2f}%, latch noise {latch:.3f} mV rms (estimate from .noise), "
          f"sampled kT/C {sampled:.3f} mV, trim step {step:.2f} mV, quantisation {quantisation:.2f} mV, "
          f"untrimmed {', '.join(f'{value:.2f}' for value in untrimmed)} mV (sigma {spread_offset:.2f}), "
          f"residual after trim {', '.join(f'{value:.2f}' for value in residuals)} mV", file=sys.stderr)
    print(f"mean margins: model {margins[0]:.1f} and {margins[1]:.1f} mV with the write coupling, {compared[0]:.1f} "
          f"and {compared[1]:.1f} mV without; core read path {core['margin0_mv']:.1f} and {core['margin1_mv']:.1f} mV "
          f"(read 0 and read 1); sigmas {sigmas[0]:.2f} and {sigmas[1]:.2f} mV", file=sys.stderr)
    print(f"margin0_mv = {guarded[0]:.2f}")
    print(f"margin1_mv = {guarded[1]:.2f}")
    print(f"ber = {ber:.3g}")
    print(f"margin_error_pct = {error:.2f}")
    print(f"core_margin_error_pct = {error:.2f}")


if __name__ == "__main__":
    main()
