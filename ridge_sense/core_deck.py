"""The read path as the core builds it.

ridge_sense's own netlist: the read decoder, the SAE chain, the ladder and all 16 sense slices on the
shared lines, the write decoder and drivers, and the core's wire loads. The array keeps each cell's
ports, its own read stack and its two write access devices, and all its column and row wires, while
each cell's storage node is tied to the rail of the value it holds: the four storage devices touch
neither bitline nor wordline, and the full cells would take the run from 3.4 to 4.2 GB, where five
macro runs hold 4 GB each on a 24 GB machine in CI. The write port is idle (WE low).

Row 0 holds 0x5555 and every other row the inverse, so every unselected cell holds the value that
hurts its column's read, and row 0 is read in every cycle: the even columns read 1 and the odd
columns read 0. Every trim code is 32. The pins are driven as the macro bench drives them, through
500 ohm with 100 ps edges, and each Q carries 10 fF. D holds still while the margins are read, then
toggles in the last reads, which give the write bitlines' steps while the RBL floats.
"""

import fcntl
import math
import re
import subprocess
import tempfile
import time
from pathlib import Path

from ridge_sense import sense_deck, trip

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
    """The read bench's array: row 0 holds READ_WORD and every other row its inverse."""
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


def _subckt(text, name, source):
    match = re.search(rf"^\.subckt {name} .*?^\.ends", text, flags=re.M | re.S | re.I)
    if not match:
        raise CoreError(f"no {name} in {source}")
    return match.group(0).splitlines()


def cell_ports(cells_netlist):
    """The rf_cell's ports without its storage: its own read stack, and its two write access devices
    with their sources on the storage nodes, which become ports."""
    text = Path(cells_netlist).read_text()
    stack = [line for line in _subckt(text, "rf_cell", cells_netlist) if line.split()[:1] in (["XRA"], ["XRS"])]
    if len(stack) != 2:
        raise CoreError(f"rf_cell in {cells_netlist} has {len(stack)} read stack devices, not XRA and XRS")
    access = [line for line in _subckt(text, "rf_half", cells_netlist) if line.split()[:5] == ["XAX", "OUT", "WWL", "BL", "VSS"]]
    if len(access) != 1:
        raise CoreError(f"rf_half in {cells_netlist} has no access device XAX OUT WWL BL VSS")
    device = access[0].split(None, 5)[5]
    return [".subckt rf_cell_ports WBL WBLB WWL RWL RBL Q QB VSS"] + stack + [
        f"XAXT Q WWL WBL VSS {device}", f"XAXB QB WWL WBLB VSS {device}", ".ends rf_cell_ports"]


def port_array(root, holds=stored):
    """cells/rf_array.spice with each cell's storage taken out: its ports stay, with the storage
    nodes on the rails of the value holds(row, column) gives, and every column and row wire stays."""
    text = (Path(root) / "cells" / "rf_array.spice").read_text()
    cell = re.compile(r"^(Xr(\d+)c(\d+) WBL\d+ WBLB\d+ WWL\d+ RWL\d+ RBL\d+) VDD VSS rf_cell$")
    lines, cells = [], 0
    for line in text.splitlines():
        match = cell.match(line)
        if match:
            one = holds(int(match[2]), int(match[3]))
            lines.append(f"{match[1]} {'VDD VSS' if one else 'VSS VDD'} VSS rf_cell_ports")
            cells += 1
        else:
            lines.append(line)
    if cells != ROWS * COLUMNS:
        raise CoreError(f"cells/rf_array.spice gave {cells} cells, not {ROWS * COLUMNS}")
    return lines


def circuit(root, cells_netlist, holds=stored, codes=(CODE,) * COLUMNS, toggles=True):
    """The core and its pins, as a deck body that follows the kit header and the cells' netlist.

    holds(row, column) is each cell's value and codes each slice's trim code. With toggles, D toggles
    in the reads after the measured ones; without, D stays low.
    """
    root = Path(root)
    half = PERIOD_NS / 2
    if len(codes) != COLUMNS or any(not 0 <= code < 1 << TRIM_BITS for code in codes):
        raise CoreError(f"trim codes {list(codes)} are not {COLUMNS} codes of {TRIM_BITS} bits")
    lines = [
        "* LEVELS ABOVE THE CELLS: THE ARRAY'S PORTS AND WIRES, AND THE CORE",
    ] + cell_ports(cells_netlist) + port_array(root, holds) + [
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
    points = ["0 0"]
    if toggles:
        lines += ["", "* DATA: STILL WHILE THE MARGINS ARE READ, THEN A TOGGLE SET UP AT EACH FALL"]
        level = 0
        for read in reads_written():
            change = rise_ns(read) - half
            points.append(f"{change:g}n {_level(level)}")
            level = 1 - level
            points.append(f"{change + EDGE_NS:g}n {_level(level)}")
    else:
        lines += ["", "* DATA: LOW"]
    lines.append(f"VD D_SRC 0 PWL({' '.join(points)})")
    for column in range(COLUMNS):
        lines.append(f"RD{column} D_SRC D{column} {PIN_OHMS}")
    lines += ["", "* TRIM CODES: " + ", ".join(f"{code} in slice {column}" for column, code in enumerate(codes))]
    for column, code in enumerate(codes):
        for bit in range(TRIM_BITS):
            pin = TRIM_BITS * column + bit
            lines += _pin(f"TRIM{pin}", "{vdd}" if (code >> bit) & 1 else 0)
    lines += ["", "* CORE"]
    ports = (["VDD", "0"] + ["VDD"] * (len(SUPPLY_PORTS) - 2) + ["CLK", "RE"] + [f"RA{k}" for k in range(4)]
             + ["WE"] + [f"WA{k}" for k in range(4)] + [f"D{k}" for k in range(COLUMNS)] + ["SLEEP", "CAL"]
             + [f"TRIM{k}" for k in range(COLUMNS * TRIM_BITS)] + [f"Q{k}" for k in range(COLUMNS)])
    lines.append("Xcore " + " ".join(ports) + " ridge_sense")
    for column in range(COLUMNS):
        lines.append(f"CQ{column} Q{column} 0 {Q_LOAD_FF:g}f")
    lines.append(".option klu")
    return "\n".join(lines) + "\n"


def control(vdd):
    half = vdd / 2
    last = max(reads_written())
    saves = ["v(clk)", "v(xcore.pchb)", "v(xcore.thb)", "v(xcore.sae)", "v(xcore.rwl0)", "v(xcore.xslice0.outt)"]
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
let float_ns = (t_sae - t_pchb)*1e9
let sae_ns = (t_sae - t_clk)*1e9
let rwl10_ns = (t_rwl10 - t_clk)*1e9
let rwl90_ns = (t_rwl90 - t_clk)*1e9
let decision1_ns = (t_out1 - t_sae)*1e9
echo core timing read {read} float_ns $&float_ns sae_ns $&sae_ns rwl10_ns $&rwl10_ns rwl90_ns $&rwl90_ns decision1_ns $&decision1_ns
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


def fields(text, error=CoreError):
    """{name: value} from a log line's name and number pairs; error is raised for a garbled pair or a
    value that is not a finite number."""
    words = text.split()
    if len(words) % 2:
        raise error(f"garbled line: {text!r}")
    found = {}
    for name, value in zip(words[0::2], words[1::2]):
        try:
            found[name] = float(value)
        except ValueError:
            raise error(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(found[name]):
            raise error(f"{name} is not finite: {value!r}")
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
        found = fields(rest)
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
        # A read 1 wants the RBL below the threshold, a read 0 above it.
        sign = 1 if value else -1
        entries = [sense[(r, c)] for r in measured for c in range(COLUMNS) if stored(0, c) == value]
        result[f"margin{value}_mv"] = mean(sign * (entry["th"] - entry["rbl"]) for entry in entries) * 1000
        result[f"threshold{value}_mv"] = mean(vdd - entry["held"] for entry in entries) * 1000
        result[f"sensed{value}_mv"] = mean(vdd - entry["th"] for entry in entries) * 1000
    for name in ("float_ns", "sae_ns", "rwl10_ns", "rwl90_ns", "decision1_ns"):
        result[name] = mean(timing[r][name] for r in measured)
    steps = [(entry["wbl_step"], entry["wblb_step"]) for entry in write]
    result["wbl_step"], result["wblb_step"] = max(steps, key=lambda pair: abs(pair[0] + pair[1]))
    return result


# A run of this deck peaks at about PEAK_GB. It waits to start until the machine has that much and
# a gigabyte more available, and holds a lock while it takes its memory, so that runs started side by
# side see each other's share before they start.
PEAK_GB = 3.6  # 3.4 GB measured by /usr/bin/time on the deck's first 3 ns at tt
START_LOCK = Path(tempfile.gettempdir()) / "ridge_sense_core_read.lock"
POLL_S = 5
SETTLED_POLLS = 4  # the run's resident size has stopped growing for this many polls
MOST_POLLS = 120
MOST_WAITS = 720  # an hour, past the end of the five macro runs that share the machine in CI


def _available_gb():
    for line in Path("/proc/meminfo").read_text().splitlines():
        if line.startswith("MemAvailable:"):
            return int(line.split()[1]) / 2 ** 20
    raise CoreError("/proc/meminfo gives no MemAvailable")


def _resident_gb(pid):
    try:
        for line in Path(f"/proc/{pid}/status").read_text().splitlines():
            if line.startswith("VmRSS:"):
                return int(line.split()[1]) / 2 ** 20
    except FileNotFoundError:
        return None
    return 0.0


def _run_when_memory_allows(deck, minutes):
    log = Path(deck).with_suffix(".log")
    with open(START_LOCK, "w") as lock, open(log, "w") as handle:
        fcntl.flock(lock, fcntl.LOCK_EX)
        for _ in range(MOST_WAITS):
            if _available_gb() >= PEAK_GB + 1:
                break
            time.sleep(POLL_S)
        else:
            raise CoreError(f"under {PEAK_GB + 1:g} GB available after {MOST_WAITS} checks, {POLL_S} s apart")
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=Path(deck).parent, stdout=handle,
                                   stderr=subprocess.STDOUT)
        last, steady = 0.0, 0
        for _ in range(MOST_POLLS):
            time.sleep(POLL_S)
            resident = _resident_gb(process.pid)
            if resident is None or process.poll() is not None:
                break
            steady = steady + 1 if resident <= last * 1.01 else 0
            last = max(last, resident)
            if steady >= SETTLED_POLLS:
                break
        fcntl.flock(lock, fcntl.LOCK_UN)
        try:
            code = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            process.kill()
            process.wait()
            raise CoreError(f"ngspice ran past {minutes} minutes; see {log}") from None
    return code, log.read_text(errors="replace")


def run_deck(deck, minutes):
    """Runs a core deck once memory allows; a non-zero exit or an error line in its log raises."""
    code, log = _run_when_memory_allows(deck, minutes)
    errors = trip.spice_errors(log)
    if code or errors:
        raise CoreError(f"ngspice failed ({errors[0] if errors else f'exit {code}'}); see {deck.with_suffix('.log')}")
    return log


def run(vdd, header, netlist, folder, root, bench):
    """Writes and runs the core deck, and returns its figures."""
    deck = sense_deck.write_deck(folder, "core_read", "read path as the core builds it, row 0 read every cycle",
                                 header, netlist, circuit(root, netlist), control(vdd))
    # 12.4 minutes at ss_cold beside four other runs, with the whole cells (the model bench at 6bc70d0)
    log = run_deck(deck, minutes=40)
    try:
        return figures(log, vdd)
    except CoreError as error:
        raise CoreError(f"{error}; see {deck.with_suffix('.log')}") from None
