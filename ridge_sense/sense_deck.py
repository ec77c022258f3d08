import os
import subprocess
import sys
from pathlib import Path

from ridge_sense import trip

PERIOD_NS = 5.0
FIRST_RISE_NS = 1.0
EDGE_PS = 60
SOURCE_OHMS = 300
STOP_AFTER_RISE_NS = 3.0  # CLK has fallen and Q holds the decision
STEP_AFTER_RISE_NS = 0.33  # the switches are open at every corner, and SAE is at least 0.5 ns away
STEP_END_NS = 2.9  # the step falls while precharge and the switches are on again

# each slice's input capacitance on the shared lines, for the other 15 slices, and the 224 um
# sense row at 0.2 fF/um. PCHB, CALB and THB are from an AC run on the schematic. SAE is the charge
# over both SAE edges into the extracted slice's pin, in the read bench at tt (53.6 to 54.8 fC
# rising and 49.7 to 51.0 fC falling), over the supply.
SLICE_PIN_FF = {"SAE": 29.0, "PCHB": 2.72, "CALB": 1.35, "THB": 2.71}
WIRE_FF = 44.8
VREF_FF = 46.8
# 40 um of column and the 98.75 um fan-out to the sense row
RBL_WIRE_FF = 27.75
STEP_FF = 2.0
RWL_WIRE_FF = 11.2
Q_LOAD_FF = 10.0
# 40 um of column for each write bitline, and its fringe to the RBL over the VSS shield at 0.01 fF/um
WBL_WIRE_FF = 8.0
WBL_COUPLING_FF = 0.4


# SEARCH ORDER
# Each search starts near a prediction from the trips already found, so it brackets in two cycles.
TRIM_SEARCHES = [
    (32, "0"),
    (31, "trip_c32 - 0.003"),
    (63, "trip_c32 + 0.09"),
    (0, "trip_c32 - 0.09"),
    (16, "trip_c0 + 16*(trip_c63 - trip_c0)/63"),
    (15, "trip_c16 - (trip_c63 - trip_c0)/63"),
    (8, "trip_c0 + 8*(trip_c63 - trip_c0)/63"),
    (7, "trip_c8 - (trip_c63 - trip_c0)/63"),
    (4, "trip_c0 + 4*(trip_c63 - trip_c0)/63"),
    (3, "trip_c4 - (trip_c63 - trip_c0)/63"),
    (2, "trip_c0 + 2*(trip_c63 - trip_c0)/63"),
    (1, "trip_c0 + (trip_c63 - trip_c0)/63"),
]


def line_load_ff(pin):
    return 15 * SLICE_PIN_FF[pin] + WIRE_FF


def circuit(read_row=0, cosim=None, read_value=0, slice_supply="VDD", chain_supply="VDD", others=1, write=False):
    """The slice, its column of 16 cells, the SAE chain, the ladder and the bench's stimulus.

    With cosim (the path of the compiled ridge_cal), the calibration logic drives CALL and the trim
    code as well, each through its own resistor, and the parameters r_logic and r_bench choose
    which source holds the code. others is the value stored in the 15 unselected cells. With write,
    the column's write driver takes new data at every CLK rise, and both write bitlines couple to
    the RBL as they do in the array.
    """
    lines = [
        "* SUPPLY AND CLOCK",
        "VVDD VDD 0 {vdd}",
    ] + [f"V{name} {name} 0 {{vdd}}" for name in (slice_supply, chain_supply) if name != "VDD"] + [
        f"VCLK CLK_SRC 0 PULSE(0 {{vdd}} {FIRST_RISE_NS}n {EDGE_PS}p {EDGE_PS}p {PERIOD_NS / 2 - EDGE_PS / 1000}n {PERIOD_NS}n)",
        f"RCLK CLK_SRC CLK {SOURCE_OHMS}",
        "VSLEEP SLEEP_SRC 0 0",
        f"RSLEEP SLEEP_SRC SLEEP {SOURCE_OHMS}",
        "",
        "* READ AND CALIBRATION ENABLES, AS THE READ DECODER'S LATCHES GIVE THEM",
    ]
    if cosim:
        lines += [
            "VREL REL_SRC 0 DC {vdd}",
            f"RREL REL_SRC REL {SOURCE_OHMS}",
            f"RCALL CAL_DRV CALL {SOURCE_OHMS}",
        ]
    else:
        lines += [
            "VREL REL_SRC 0 DC {vdd}",
            f"RREL REL_SRC REL {SOURCE_OHMS}",
            "VCALL CALL_SRC 0 DC 0",
            f"RCALL CALL_SRC CALL {SOURCE_OHMS}",
        ]
    lines += [
        "C_REL REL 0 8f",
        "C_CALL CALL 0 8f",
        "",
        "* BLOCKS",
        f"XCHAIN CLK REL CALL SAE PCHB CALB THB RWLEN {chain_supply} 0 sae_chain",
        "XLADDER SLEEP VREF VDD 0 ref_ladder",
        f"XSLICE RBL VREF PCHB CALB THB SAE T0 T1 T2 T3 T4 T5 Q {slice_supply} 0 sense_slice",
        "",
        "* LOADS OF THE OTHER 15 SLICES AND THE WIRES",
    ]
    for pin in ("SAE", "PCHB", "CALB", "THB"):
        lines.append(f"C_{pin} {pin} 0 {line_load_ff(pin):.1f}f")
    lines += [
        f"C_VREF VREF 0 {VREF_FF:g}f",
        "C_RWLEN RWLEN 0 8f",
        f"C_Q Q 0 {Q_LOAD_FF:g}f",
        "",
        "* ROW DRIVER IN PLACE OF THE READ DECODER, GATED BY THE BENCH'S READ ENABLE",
        "XRDN1 RWLN RWLEN RDM 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.14",
        "XRDN2 RDM REL 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.14 ps=2.26",
        "XRDP1 RWLN RWLEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
        "XRDP2 RWLN REL VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
        "XRON RWL RWLN 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
        "XROP RWL RWLN VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62",
        f"C_RWL RWL 0 {RWL_WIRE_FF:g}f",
        "",
        f"* COLUMN: THE READ ROW STORES {read_value}, THE OTHERS {others}",
    ]
    if write:
        lines += [
            f"VD D_SRC 0 PULSE({{vdd}} 0 {FIRST_RISE_NS + PERIOD_NS / 2}n {EDGE_PS}p {EDGE_PS}p "
            f"{PERIOD_NS - EDGE_PS / 1000:g}n {2 * PERIOD_NS}n)",
            f"RD D_SRC D {SOURCE_OHMS}",
            "XWRITE CLK D WBL WBLB VDD 0 write_driver",
            ".ic v(xwrite.s)=0 v(xwrite.sb)={vdd} v(xwrite.sf)=0",
            f"C_WBL WBL 0 {WBL_WIRE_FF:g}f",
            f"C_WBLB WBLB 0 {WBL_WIRE_FF:g}f",
            f"C_RBL_WBL RBL WBL {WBL_COUPLING_FF:g}f",
            f"C_RBL_WBLB RBL WBLB {WBL_COUPLING_FF:g}f",
        ]
    else:
        lines += ["VWBL WBL 0 0", "VWBLB WBLB 0 0"]
    for row in range(16):
        rwl = "RWL" if row == read_row else "0"
        lines.append(f"XCELL{row} WBL WBLB 0 {rwl} RBL VDD 0 rf_cell")
    lines.append(f"C_RBL RBL 0 {RBL_WIRE_FF - STEP_FF:g}f")
    stored = [read_value if row == read_row else others for row in range(16)]
    ic = [f"v(xcell{row}.q)={'{vdd}' if bit else 0} v(xcell{row}.qb)={0 if bit else '{vdd}'}" for row, bit in enumerate(stored)]
    lines += [".ic " + " ".join(ic[:8]), ".ic " + " ".join(ic[8:])]
    lines += [
        "",
        "* BITLINE STEP FOR THE TRIP SEARCH",
        "* A bench source pulls RBL down through a small capacitor after the switches open. The search",
        "* sets its height between cycles, while the step is low.",
        "VPUSH PUSH 0 DC 0",
        f"VSHAPE SHAPE 0 PULSE(0 1 {FIRST_RISE_NS + STEP_AFTER_RISE_NS}n {EDGE_PS}p {EDGE_PS}p "
        f"{STEP_END_NS - STEP_AFTER_RISE_NS - EDGE_PS / 1000:g}n {PERIOD_NS}n)",
        "BSTEP STEP_SRC 0 V = -V(PUSH)*V(SHAPE)",
        f"RSTEP STEP_SRC STEP {SOURCE_OHMS}",
        f"C_STEP STEP RBL {STEP_FF:g}f",
    ]
    lines += ["", "* TRIM CODE"]
    resistor = "{r_bench}" if cosim else SOURCE_OHMS
    for bit in range(6):
        lines += [f"VT{bit} T{bit}_SRC 0 DC 0", f"RT{bit} T{bit}_SRC T{bit} {resistor}"]
    if cosim:
        lines += _calibration_logic(cosim)
    return "\n".join(lines) + "\n"


def _calibration_logic(program):
    """ridge_cal through d_cosim, Q of this slice on q0 and the other 15 decisions tied low."""
    inputs = ["CLK", "RST_N", "Q"] + ["0"] * 15
    digital_in = ["clk_d", "rst_d"] + [f"q{k}_d" for k in range(16)]
    trims = [f"tr{k}_d" for k in range(96)]
    return [
        "",
        "* CALIBRATION LOGIC",
        "* The bridges switch at VDD/2 with no band, so the logic never sees an unknown clock edge.",
        "* d_cosim holds its outputs 1 ns by default, long enough to move CAL past the next CLK rise.",
        f".param r_logic={SOURCE_OHMS} r_bench=1e9",
        f".model cal_logic d_cosim simulation=\"{program}\" delay=10p",
        ".model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)",
        ".model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=60p t_fall=60p)",
        ".model enable_gate d_and(rise_delay=10p fall_delay=10p input_load=1f)",
        "VRST RST_SRC 0 DC 0",
        f"RRST RST_SRC RST_N {SOURCE_OHMS}",
        "VEN EN_SRC 0 DC 0",
        f"REN EN_SRC EN {SOURCE_OHMS}",
        f"AIN [{' '.join(inputs)}] [{' '.join(digital_in)}] to_logic",
        "AEN [EN] [en_d] to_logic",
        f"ALOGIC [{' '.join(digital_in)}] [cal_d done_d {' '.join(trims)}] null cal_logic",
        "AGATE [cal_d en_d] calen_d enable_gate",
        "AOUT [calen_d done_d tr0_d tr1_d tr2_d tr3_d tr4_d tr5_d] [CAL_DRV DONE TL0 TL1 TL2 TL3 TL4 TL5] to_analog",
    ] + [f"RTL{bit} TL{bit} T{bit} {{r_logic}}" for bit in range(6)]


def read_cycle(vdd, label):
    """One read cycle at the current push, then the inputs at the SAE instant and the latch's decision.

    The decision is taken from the side of the latch that fell further, so a decision that is still
    resolving when SAE ends is read correctly. qv is what the output latch holds.
    """
    half = vdd / 2
    return f"""alter vpush dc=$&push
let cycles = cycles + 1
let tstop = {FIRST_RISE_NS + STOP_AFTER_RISE_NS}e-9 + cycles*{PERIOD_NS}e-9
let tfrom = tstop - {STOP_AFTER_RISE_NS + 0.2}e-9
stop when time=$&tstop
resume
let rbl_at = -99
let th_at = 99
meas tran rbl_at find v(rbl) when v(sae)={half} rise=1 td=$&tfrom
meas tran th_at find v(xslice.th) when v(sae)={half} rise=1 td=$&tfrom
meas tran outr_min min v(xslice.outr) from=$&tfrom to=$&tstop
meas tran outt_min min v(xslice.outt) from=$&tfrom to=$&tstop
if rbl_at < -90
  echo error: no SAE edge in cycle $&cycles
end
let dd = rbl_at - th_at
let last = length(v(q)) - 1
let qv = v(q)[last]
let decision = 0
if outt_min < outr_min
  let decision = 1
end
let low = outr_min
if outt_min < outr_min
  let low = outt_min
end
echo cycle $&cycles {label} code $&code push $&push dd $&dd decision $&decision q $&qv low $&low
"""


def start(vdd, tran_ns, saves=("v(rbl)", "v(xslice.th)", "v(sae)", "v(q)", "v(xslice.outr)", "v(xslice.outt)")):
    """Opens the run with one warm-up cycle at no push and a second to learn the step's gain."""
    first_stop = FIRST_RISE_NS + STOP_AFTER_RISE_NS
    return f"""set num_threads=1
save {' '.join(saves)}
let cycles = 0
let code = -1
let push = 0
stop when time={first_stop}e-9
tran 2p {tran_ns}n 0 40p
meas tran rbl_at find v(rbl) when v(sae)={vdd / 2} rise=1
meas tran th_at find v(xslice.th) when v(sae)={vdd / 2} rise=1
let dd_zero = rbl_at - th_at
echo cycle 0 start code -1 push 0 dd $&dd_zero decision 0 q 0 low 0
let push = 2
{read_cycle(vdd, "start")}let gain = (dd_zero - dd)/2
let push_zero_dd = dd_zero/gain
echo gain $&gain dd_zero $&dd_zero
"""


def set_code(vdd, code):
    lines = [f"let code = {code}"]
    for bit in range(6):
        lines.append(f"alter vt{bit} dc={vdd if (code >> bit) & 1 else 0}")
    return "\n".join(lines) + "\n"


def search(vdd, label, predicted, width_mv=6.0, cycles=10, resolution_mv=0.25):
    """Cycles that bracket the trip point, RBL minus threshold at the SAE instant where Q flips, then halve it.

    predicted is a control-language expression in volts, so it may use trips found earlier in the run.
    The first cycle, at the prediction, only sets the push for zero difference: after a code change the
    enable lines' step reaches TH, and VREF is still recovering from that cycle's restore at its decision.
    Every push comes from the push and difference of the last cycle that followed the same two
    decisions, because the threshold at the SAE instant still carries up to 1.5 mV of the last two
    decisions' kicks through the restore from VREF; so the bracket is halved in differences, even
    while the inputs still drift after a code change.
    """
    return f"""let one = -1
let zero = 1
let predicted = {predicted}
let step = {width_mv / 1000}
let target = predicted
let push = push_zero_dd - target/gain
{read_cycle(vdd, label + "_warm")}let push_zero_dd = push + dd/gain
let after_00 = push_zero_dd
let after_01 = push_zero_dd
let after_10 = push_zero_dd
let after_11 = push_zero_dd
let last = decision
let earlier = decision
repeat {cycles}
  if one < -0.5
    if zero > 0.5
      let target = predicted - step
    else
      let target = zero - step
    end
    if step < 0.2
      let step = step*2
    end
  else
    if zero > 0.5
      let target = one + step
      if step < 0.2
        let step = step*2
      end
    else
      let target = (one + zero)/2
    end
  end
  let history = 2*earlier + last
  let origin = after_00
  if history > 0.5
    let origin = after_01
  end
  if history > 1.5
    let origin = after_10
  end
  if history > 2.5
    let origin = after_11
  end
  let push = origin - target/gain
{read_cycle(vdd, label)}  let push_zero_dd = push + dd/gain
  if history < 0.5
    let after_00 = push_zero_dd
  end
  if history > 0.5
    if history < 1.5
      let after_01 = push_zero_dd
    end
  end
  if history > 1.5
    if history < 2.5
      let after_10 = push_zero_dd
    end
  end
  if history > 2.5
    let after_11 = push_zero_dd
  end
  let earlier = last
  let last = decision
  if decision > 0.5
    if dd > one
      let one = dd
    end
  else
    if dd < zero
      let zero = dd
    end
  end
  let width = zero - one
  if width < {resolution_mv / 1000}
    break
  end
end
let trip = (one + zero)/2
let width = zero - one
let trip_{label} = trip
echo trip {label} code $&code value $&trip width $&width
"""


def header_and_netlist():
    """The signoff header and cell netlist paths of this run, and its folder."""
    try:
        header, netlist, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise RuntimeError(f"{missing.args[0]} is not set; run this bench through signoff") from None
    return Path(header), Path(netlist), Path(folder)


def write_deck(folder, name, title, header, netlist, body, control):
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(f"* {title}\n.include \"{header}\"\n.include \"{netlist}\"\n{body}.control\n{control}.endc\n.end\n")
    return deck


def run_ngspice(deck, minutes=20):
    """Runs one deck in batch mode. Its output goes to a log beside it, never to this process's stdout."""
    log = Path(deck).with_suffix(".log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=Path(deck).parent, stdout=handle,
                              stderr=subprocess.STDOUT, timeout=minutes * 60)
    text = log.read_text(errors="replace")
    return done.returncode, text


def run_checked(deck, bench):
    """As run_ngspice, but a non-zero exit or an error line in the log stops the bench."""
    code, log = run_ngspice(deck)
    errors = trip.spice_errors(log)
    if code or errors:
        sys.exit(f"{bench}: ngspice failed ({errors[0] if errors else f'exit {code}'}); see {Path(deck).with_suffix('.log')}")
    return log


def calibrate(vdd, most=20):
    """Releases ridge_cal's reset at a stop in the low phase and runs cycles until CAL_DONE is high.

    REL is low meanwhile, as a read decoder holds it during calibration. Leaves the code in cal_code.
    """
    return f"""alter vrel dc=0
alter ven dc={vdd}
alter vrst dc={vdd}
let push = 0
let done = 0
let calcycles = 0
repeat {most}
  if done < 0.5
{read_cycle(vdd, "cal")}    let calcycles = calcycles + 1
    let level = v(done)[length(v(done)) - 1]
    if level > {vdd / 2}
      let done = 1
    end
  end
end
if done < 0.5
  echo error: CAL_DONE still low after {most} cycles
end
let cal_code = 0
let level = v(t0)[length(v(t0)) - 1]
let cal_bit0 = 0
if level > {vdd / 2}
  let cal_code = cal_code + 1
  let cal_bit0 = 1
end
let level = v(t1)[length(v(t1)) - 1]
let cal_bit1 = 0
if level > {vdd / 2}
  let cal_code = cal_code + 2
  let cal_bit1 = 1
end
let level = v(t2)[length(v(t2)) - 1]
let cal_bit2 = 0
if level > {vdd / 2}
  let cal_code = cal_code + 4
  let cal_bit2 = 1
end
let level = v(t3)[length(v(t3)) - 1]
let cal_bit3 = 0
if level > {vdd / 2}
  let cal_code = cal_code + 8
  let cal_bit3 = 1
end
let level = v(t4)[length(v(t4)) - 1]
let cal_bit4 = 0
if level > {vdd / 2}
  let cal_code = cal_code + 16
  let cal_bit4 = 1
end
let level = v(t5)[length(v(t5)) - 1]
let cal_bit5 = 0
if level > {vdd / 2}
  let cal_code = cal_code + 32
  let cal_bit5 = 1
end
echo calibrated code $&cal_code after $&calcycles cycles
set cal_code = "$&cal_code"
set cal_bit0 = "$&cal_bit0"
set cal_bit1 = "$&cal_bit1"
set cal_bit2 = "$&cal_bit2"
set cal_bit3 = "$&cal_bit3"
set cal_bit4 = "$&cal_bit4"
set cal_bit5 = "$&cal_bit5"

alter vrel dc={vdd}
let code = cal_code
"""


def read_timing(vdd, value, cycles=4):
    """A plain run of reads of a stored value. The output latch starts holding the other value, so
    the first read, from a settled precharge, moves Q; the energy is taken over the reads after it."""
    half = vdd / 2
    rise = [FIRST_RISE_NS + k * PERIOD_NS for k in range(cycles)]
    measured = rise[0]
    winner = "outt" if value else "outr"
    initial = f".ic v(xslice.qs)={0 if value else vdd} v(xslice.qsb)={vdd if value else 0}\n"
    swing = f"meas tran t_swing when v(rbl)={vdd - 0.19} fall=1 td={measured - 0.5}n\n" if value else ""
    swing_figure = "let rwl_swing_ns = (t_swing - t_rwl)*1e9\n" if value else ""
    swing_echo = " rwl_swing_ns $&rwl_swing_ns" if value else ""
    control = f"""set num_threads=1
tran 2p {rise[-1] + 4}n 0 40p
meas tran t_clk when v(clk)={half} rise=1 td={measured - 0.5}n
meas tran t_rwl when v(rwl)={half} rise=1 td={measured - 0.5}n
meas tran t_sae when v(sae)={half} rise=1 td={measured - 0.5}n
meas tran t_sae_end when v(sae)={half} fall=1 td={measured - 0.5}n
meas tran t_q when v(q)={half} cross=1 td={measured - 0.5}n
meas tran t_out when v(xslice.{winner})={half} fall=1 td={measured - 0.5}n
meas tran rbl_at find v(rbl) when v(sae)={half} rise=1 td={measured - 0.5}n
meas tran th_at find v(xslice.th) when v(sae)={half} rise=1 td={measured - 0.5}n
{swing}meas tran q_slice integ i(vvslice) from={rise[1] - 0.5}n to={rise[-1] - 0.5}n
meas tran q_chain integ i(vvchain) from={rise[1] - 0.5}n to={rise[-1] - 0.5}n
let clk_rwl_ns = (t_rwl - t_clk)*1e9
let clk_sae_ns = (t_sae - t_clk)*1e9
let pulse_ns = (t_sae_end - t_sae)*1e9
{swing_figure}let decision_ns = (t_out - t_sae)*1e9
let output_ns = (t_q - t_out)*1e9
let access_ns = (t_q - t_clk)*1e9
let margin_mv = {'(th_at - rbl_at)' if value else '(rbl_at - th_at)'}*1000
let slice_fj = -q_slice*{vdd}/{cycles - 2}*1e15
let chain_fj = -q_chain*{vdd}/{cycles - 2}*1e15
echo read clk_rwl_ns $&clk_rwl_ns clk_sae_ns $&clk_sae_ns pulse_ns $&pulse_ns{swing_echo}
echo read decision_ns $&decision_ns output_ns $&output_ns access_ns $&access_ns margin_mv $&margin_mv
echo read slice_fj $&slice_fj chain_fj $&chain_fj
set wr_singlescale
set wr_vecnames
wrdata read{value}_waves.txt v(clk) v(rwl) v(rbl) v(xslice.th) v(sae) v(q)
"""
    return initial, control


def restart(vdd, temp, bench_code):
    """A new run in the same session, so the mismatch sample is kept, at another supply and temperature.

    With bench_code the trim code is held by the bench sources at the bits of the last calibration;
    without, ridge_cal drives it again from reset.
    """
    r_bench, r_logic = (SOURCE_OHMS, "1e9") if bench_code else ("1e9", SOURCE_OHMS)
    text = f"""delete all
alterparam vdd={vdd}
alterparam r_bench={r_bench}
alterparam r_logic={r_logic}
reset
option temp={temp}
"""
    if bench_code:
        for bit in range(6):
            text += f"let level = $cal_bit{bit}*{vdd}\nalter vt{bit} dc=$&level\n"
    return text
