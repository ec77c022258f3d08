"""The read path as the core builds it.

ridge_sense's own netlist: the read decoder, the SAE chain, the ladder and all 16 sense slices on the
shared lines, the array with its column and row wires, and the core's wire loads. The write port is
idle (WE low), so no cell is written. Row 0 holds 0x5555 and every other row the inverse, so every
unselected cell holds the value that hurts its column's read, and row 0 is read in every cycle: the
even columns read 1 and the odd columns read 0. Every trim code is 32.

The pins are driven as the macro bench drives them, through 500 ohm with 100 ps edges, and each Q
carries 10 fF. D holds still while the margins are read, then toggles in the last reads, which give
the write bitlines' steps while the RBL floats.
"""

import math
import re
from pathlib import Path

from ridge_sense import sense_deck

ROWS = COLUMNS = 16
TRIM_BITS = 6
CODE = 32
READ_WORD = 0x5555  # row 0; the other rows hold its inverse

PERIOD_NS = 5.0
FIRST_RISE_NS = 1.0
EDGE_NS = 0.1
PIN_OHMS = 500
Q_LOAD_FF = 10.0

# VREF takes the 16 threshold switches' kicks at every CLK edge and settles to its periodic level
# over the first reads; by the eighth read it moves by under 1 mV a read.
SETTLE_READS = 8
MEASURED_READS = 4
WRITE_READS = 2  # D toggles at each of these reads

SUPPLY_PORTS = ["VDD", "VSS", "VDD_SENSE", "VDD_CHAIN", "VDD_READ", "VDD_WRITE", "VDD_REF"]
CORE_LINE = re.compile(r"^core (\w+) (.*)$")


def stored(row, column):
    word = READ_WORD if row == 0 else READ_WORD ^ ((1 << COLUMNS) - 1)
    return (word >> column) & 1


def rise_ns(read):
    return FIRST_RISE_NS + read * PERIOD_NS


def reads_measured():
    return range(SETTLE_READS, SETTLE_READS + MEASURED_READS)


def reads_written():
    first = SETTLE_READS + MEASURED_READS
    return range(first, first + WRITE_READS)


def _level(bit):
    return "{vdd}" if bit else "0"


def _pin(name, level):
    return [f"V{name} {name}_SRC 0 DC {level}", f"R{name} {name}_SRC {name} {PIN_OHMS}"]


def circuit(root):
    """The core and its pins, as a deck body that follows the kit header and the cells' netlist."""
    root = Path(root)
    half = PERIOD_NS / 2
    lines = [
        "* LEVELS ABOVE THE CELLS",
        f".include \"{root / 'cells' / 'rf_array.spice'}\"",
        f".include \"{root / 'cells' / 'ridge_sense.spice'}\"",
        "",
        "* SUPPLY AND CLOCK",
        "VVDD VDD 0 {vdd}",
        f"VCLK CLK_SRC 0 PULSE(0 {{vdd}} {FIRST_RISE_NS}n {EDGE_NS}n {EDGE_NS}n {half - EDGE_NS:g}n {PERIOD_NS}n)",
        f"RCLK CLK_SRC CLK {PIN_OHMS}",
        "",
        "* READ OF ROW 0 IN EVERY CYCLE, WRITE PORT IDLE, NO CALIBRATION, AWAKE",
    ]
    lines += _pin("RE", "{vdd}") + _pin("WE", 0) + _pin("SLEEP", 0) + _pin("CAL", 0)
    for bit in range(4):
        lines += _pin(f"RA{bit}", 0) + _pin(f"WA{bit}", 0)
    lines += ["", "* DATA: STILL WHILE THE MARGINS ARE READ, THEN A TOGGLE SET UP AT EACH FALL"]
    points = ["0 0"]
    level = 0
    for read in reads_written():
        change = rise_ns(read) - half
        points.append(f"{change:g}n {_level(level)}")
        level = 1 - level
        points.append(f"{change + EDGE_NS:g}n {_level(level)}")
    lines.append(f"VD D_SRC 0 PWL({' '.join(points)})")
    for column in range(COLUMNS):
        lines.append(f"RD{column} D_SRC D{column} {PIN_OHMS}")
    lines += ["", f"* TRIM CODE {CODE} IN EVERY SLICE"]
    for column in range(COLUMNS):
        for bit in range(TRIM_BITS):
            pin = TRIM_BITS * column + bit
            lines += _pin(f"TRIM{pin}", "{vdd}" if (CODE >> bit) & 1 else 0)
    lines += ["", "* CORE"]
    ports = (["VDD", "0"] + ["VDD"] * (len(SUPPLY_PORTS) - 2) + ["CLK", "RE"] + [f"RA{k}" for k in range(4)]
             + ["WE"] + [f"WA{k}" for k in range(4)] + [f"D{k}" for k in range(COLUMNS)] + ["SLEEP", "CAL"]
             + [f"TRIM{k}" for k in range(COLUMNS * TRIM_BITS)] + [f"Q{k}" for k in range(COLUMNS)])
    lines.append("Xcore " + " ".join(ports) + " ridge_sense")
    for column in range(COLUMNS):
        lines.append(f"CQ{column} Q{column} 0 {Q_LOAD_FF:g}f")
    lines += ["", "* CONTENTS"]
    for row in range(ROWS):
        values = []
        for column in range(COLUMNS):
            one = stored(row, column)
            cell = f"xcore.xarray.xr{row}c{column}"
            values.append(f"v({cell}.q)={'{vdd}' if one else 0} v({cell}.qb)={0 if one else '{vdd}'}")
        lines += [".ic " + " ".join(values[:8]), ".ic " + " ".join(values[8:])]
    lines.append(".option klu")
    return "\n".join(lines) + "\n"


def control(vdd):
    half = vdd / 2
    last = max(reads_written())
    saves = ["v(clk)", "v(xcore.pchb)", "v(xcore.thb)", "v(xcore.sae)", "v(xcore.rwl0)", "v(xcore.xslice0.outt)",
             "v(xcore.xslice1.outr)"]
    saves += [f"v(xcore.wbl{c})" for c in (0, 1)] + [f"v(xcore.wblb{c})" for c in (0, 1)]
    saves += [f"v(xcore.rbl{c})" for c in range(COLUMNS)] + [f"v(xcore.xslice{c}.th)" for c in range(COLUMNS)]
    text = f"""set num_threads=1
save {' '.join(saves)}
tran 2p {rise_ns(last) + 3:g}n 0 40p
"""
    for read in list(reads_measured()) + list(reads_written()):
        td = f"td={rise_ns(read) - 0.5:g}n"
        text += f"""meas tran t_clk when v(clk)={half} rise=1 {td}
meas tran t_pchb when v(xcore.pchb)={half} rise=1 {td}
meas tran t_sae when v(xcore.sae)={half} rise=1 {td}
meas tran t_rwl10 when v(xcore.rwl0)={0.1 * vdd:.4f} rise=1 {td}
meas tran t_rwl90 when v(xcore.rwl0)={0.9 * vdd:.4f} rise=1 {td}
meas tran t_out1 when v(xcore.xslice0.outt)={half} fall=1 {td}
meas tran t_out0 when v(xcore.xslice1.outr)={half} fall=1 {td}
let float_ns = (t_sae - t_pchb)*1e9
let sae_ns = (t_sae - t_clk)*1e9
let rwl10_ns = (t_rwl10 - t_clk)*1e9
let rwl90_ns = (t_rwl90 - t_clk)*1e9
let decision1_ns = (t_out1 - t_sae)*1e9
let decision0_ns = (t_out0 - t_sae)*1e9
echo core timing read {read} float_ns $&float_ns sae_ns $&sae_ns rwl10_ns $&rwl10_ns rwl90_ns $&rwl90_ns decision1_ns $&decision1_ns decision0_ns $&decision0_ns
"""
        for column in ((0, 1) if read in reads_written() else ()):
            text += f"""meas tran wbl_float find v(xcore.wbl{column}) when v(xcore.pchb)={half} rise=1 {td}
meas tran wblb_float find v(xcore.wblb{column}) when v(xcore.pchb)={half} rise=1 {td}
meas tran wbl_sense find v(xcore.wbl{column}) when v(xcore.sae)={half} rise=1 {td}
meas tran wblb_sense find v(xcore.wblb{column}) when v(xcore.sae)={half} rise=1 {td}
let wbl_step = wbl_sense - wbl_float
let wblb_step = wblb_sense - wblb_float
echo core write read {read} column {column} wbl_step $&wbl_step wblb_step $&wblb_step
"""
        for column in (range(COLUMNS) if read in reads_measured() else ()):
            text += f"""meas tran rbl_at find v(xcore.rbl{column}) when v(xcore.sae)={half} rise=1 {td}
meas tran th_at find v(xcore.xslice{column}.th) when v(xcore.sae)={half} rise=1 {td}
meas tran th_held find v(xcore.xslice{column}.th) when v(xcore.thb)={half} rise=1 {td}
echo core sense read {read} column {column} rbl $&rbl_at th $&th_at held $&th_held
"""
    return text


class CoreError(RuntimeError):
    """A core run that gave no usable figure."""


def _fields(text):
    words = text.split()
    if len(words) % 2:
        raise CoreError(f"garbled line: {text!r}")
    found = {}
    for name, value in zip(words[0::2], words[1::2]):
        try:
            found[name] = float(value)
        except ValueError:
            raise CoreError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(found[name]):
            raise CoreError(f"{name} is not finite: {value!r}")
    return found


def figures(log, vdd):
    """Means over the measured reads: each polarity's RBL margin at the SAE instant, the threshold
    below VDD that each polarity's slices sample, and the read path's timing; and the write
    bitlines' steps over the reads with D toggling."""
    timing, sense, write = {}, {}, []
    for line in log.splitlines():
        match = CORE_LINE.match(line.strip())
        if not match:
            continue
        kind, rest = match.groups()
        found = _fields(rest)
        read = int(found.pop("read"))
        if kind == "timing":
            timing[read] = found
        elif kind == "sense":
            sense[(read, int(found["column"]))] = found
        elif kind == "write":
            write.append(found)
        else:
            raise CoreError(f"unknown line: {line.strip()!r}")
    measured = list(reads_measured())
    missing = [read for read in measured + list(reads_written()) if read not in timing]
    missing += [f"{read}/{column}" for read in measured for column in range(COLUMNS) if (read, column) not in sense]
    if missing or len(write) != 2 * WRITE_READS:
        raise CoreError(f"the log lacks reads {', '.join(map(str, missing)) or 'of the write bitlines'}")

    def mean(values):
        values = list(values)
        return sum(values) / len(values)

    result = {}
    for value in (0, 1):
        columns = [c for c in range(COLUMNS) if stored(0, c) == value]
        margins = [(sense[(r, c)]["th"] - sense[(r, c)]["rbl"]) if value else (sense[(r, c)]["rbl"] - sense[(r, c)]["th"])
                   for r in measured for c in columns]
        result[f"margin{value}_mv"] = mean(margins) * 1000
        result[f"threshold{value}_mv"] = mean(vdd - sense[(r, c)]["held"] for r in measured for c in columns) * 1000
        result[f"sensed{value}_mv"] = mean(vdd - sense[(r, c)]["th"] for r in measured for c in columns) * 1000
        per_column = [mean((sense[(r, c)]["th"] - sense[(r, c)]["rbl"]) * (1 if value else -1) for r in measured)
                      for c in columns]
        result[f"margin{value}_spread_mv"] = (max(per_column) - min(per_column)) * 1000
        last, first = measured[-1], measured[0]
        result[f"margin{value}_drift_mv"] = (mean((sense[(last, c)]["th"] - sense[(last, c)]["rbl"]) for c in columns)
                                             - mean((sense[(first, c)]["th"] - sense[(first, c)]["rbl"]) for c in columns)
                                             ) * (1 if value else -1) * 1000 / (last - first)
    for name in ("float_ns", "sae_ns", "rwl10_ns", "rwl90_ns", "decision1_ns", "decision0_ns"):
        result[name] = mean(timing[r][name] for r in measured)
    steps = [(entry["wbl_step"], entry["wblb_step"]) for entry in write]
    result["wbl_step"], result["wblb_step"] = max(steps, key=lambda pair: abs(pair[0] + pair[1]))
    return result


def run(vdd, header, netlist, folder, root, bench):
    """Writes and runs the core deck, and returns its figures."""
    deck = sense_deck.write_deck(folder, "core_read", "read path as the core builds it, row 0 read every cycle",
                                 header, netlist, circuit(root), control(vdd))
    # 12.4 minutes at ss_cold beside four other runs (the model bench at 6bc70d0)
    log = sense_deck.run_checked(deck, bench, minutes=40)
    try:
        return figures(log, vdd)
    except CoreError as error:
        raise CoreError(f"{error}; see {deck.with_suffix('.log')}") from None
