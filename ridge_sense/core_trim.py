"""Trim span on the read path as the core builds it.

The core of core_deck, every cell holding 0 and row 0 read in every cycle, with the trim codes held
from the start: slices 0, 3, 6 ... at code 63, slices 1, 4, 7 ... at 32 and slices 2, 5, 8 ... at 0,
so that each code's slices spread along the sense row. A current sink on each RBL stands in for a
read stack: it flows while RWL0 is up and the RBL floats, and stops as SAE starts to rise, so the
RBL holds still through the decision. After the settling reads at no sink and one read at a probe
current, which gives each column's drop per microampere, a successive approximation sets each
column's drop, one bit a read. The trip is RBL minus TH at the SAE instant, halfway between the
nearest read decided 1 and the nearest decided 0; the span is the smaller sign of the codes'
mean trips, as the trim bench takes it on one slice.
"""

import re

from ridge_sense import core_deck, sense_deck, trip

COLUMNS = core_deck.COLUMNS
TOP, MID, BOTTOM = trip.TOP_CODE, trip.MID_CODE, 0
PATTERN = (TOP, MID, BOTTOM)

# The codes are held from the start, and VREF settles to its periodic level within 8 reads (core_deck).
SETTLE_READS = 9
PROBE_READ = SETTLE_READS
PROBE_UA = 30.0
# Drops from 0 to RANGE_MV cover every code's trip with room at every corner, and ten bits halve
# that to 0.31 mV.
RANGE_MV = 320.0
SAR_BITS = 10
STOP_AFTER_RISE_NS = 3.0  # CLK has fallen, the RBL is precharged again and the sink is off

# The sink's gate: RWL0 up, PCHB up (the RBL floats) and SAE under a tenth of VDD, each a smooth
# step a few tens of millivolts wide so the solver sees no corner.
GATE_WIDTH = 0.02

TRIM_LINE = re.compile(r"^trim read (\d+) column (\d+) (.*)$")
EDGE_LINE = re.compile(r"^trim edge (sae_rise_ps \S+)$")


class TrimError(RuntimeError):
    """A core trim run that gave no usable span."""


def codes():
    return [PATTERN[column % len(PATTERN)] for column in range(COLUMNS)]


def holds(row, column):
    return 0


def sar_reads():
    return range(PROBE_READ + 1, PROBE_READ + 1 + SAR_BITS)


def last_read():
    return max(sar_reads())


def sinks():
    """The sink on each RBL, its amplitude in microamperes set by the control script."""
    w = GATE_WIDTH
    gate = (f"0.25*(1+tanh((v(xcore.rwl0)-0.5*{{vdd}})/({w}*{{vdd}})))"
            f"*(1+tanh((v(xcore.pchb)-0.5*{{vdd}})/({w}*{{vdd}})))"
            f"*0.5*(1+tanh((0.1*{{vdd}}-v(xcore.sae))/({w}*{{vdd}})))")
    lines = ["", "* READ CURRENT IN PLACE OF A STACK: RWL0 UP AND RBL FLOATING, OFF AS SAE STARTS TO RISE",
             f"BGATE SINK_GATE 0 V = {gate}"]
    for column in range(COLUMNS):
        lines += [f"VAMP{column} AMP{column} 0 DC 0",
                  f"BSINK{column} xcore.rbl{column} 0 I = 1e-6*v(AMP{column})*v(SINK_GATE)"]
    return "\n".join(lines) + "\n"


def circuit(root, cells_netlist):
    return core_deck.circuit(root, cells_netlist, holds=holds, codes=codes(), toggles=False) + sinks()


def _read(vdd, read, go="resume"):
    """Runs to the end of one read, then each column's RBL and TH at the SAE instant and its decision."""
    half = vdd / 2
    stop = core_deck.rise_ns(read) + STOP_AFTER_RISE_NS
    start = core_deck.rise_ns(read) - 0.2
    text = f"stop when time={stop:g}e-9\n{go}\n"
    for column in range(COLUMNS):
        slice_ = f"xcore.xslice{column}"
        text += f"""let rbl_at = -99
let th_at = 99
meas tran rbl_at find v(xcore.rbl{column}) when v(xcore.sae)={half} rise=1 td={start:g}e-9
meas tran th_at find v({slice_}.th) when v(xcore.sae)={half} rise=1 td={start:g}e-9
meas tran th_held find v({slice_}.th) when v(xcore.thb)={half} rise=1 td={start:g}e-9
meas tran outr_min min v({slice_}.outr) from={start:g}e-9 to={stop:g}e-9
meas tran outt_min min v({slice_}.outt) from={start:g}e-9 to={stop:g}e-9
if rbl_at < -90
  echo error: no SAE edge in read {read}
end
let dd{column} = rbl_at - th_at
let decision{column} = 0
if outt_min < outr_min
  let decision{column} = 1
end
echo trim read {read} column {column} amp $&amp{column} dd $&dd{column} decision $&decision{column} held $&th_held
"""
    return text


def _set(column, drop):
    return f"let amp{column} = {drop}/gain{column}\nalter vamp{column} dc=$&amp{column}\n"


def control(vdd):
    saves = ["v(clk)", "v(xcore.sae)", "v(xcore.pchb)", "v(xcore.thb)", "v(xcore.rwl0)", "v(xcore.vref)", "v(sink_gate)"]
    for column in range(COLUMNS):
        saves += [f"v(xcore.rbl{column})"] + [f"v(xcore.xslice{column}.{node})" for node in ("th", "outr", "outt")]
    text = "set num_threads=1\nsave " + " ".join(saves) + "\n"
    text += "".join(f"let amp{column} = 0\n" for column in range(COLUMNS))
    end_ns = core_deck.rise_ns(last_read()) + STOP_AFTER_RISE_NS + 0.1
    text += _read(vdd, PROBE_READ - 1, go=f"tran 2p {end_ns:g}n 0 40p")
    start = core_deck.rise_ns(PROBE_READ - 1) - 0.2
    text += f"""meas tran sae10 when v(xcore.sae)={0.1 * vdd:.4f} rise=1 td={start:g}e-9
meas tran sae90 when v(xcore.sae)={0.9 * vdd:.4f} rise=1 td={start:g}e-9
let sae_rise_ps = (sae90 - sae10)*1e12
echo trim edge sae_rise_ps $&sae_rise_ps
"""
    text += "".join(f"let zero_dd{column} = dd{column}\nlet amp{column} = {PROBE_UA}\nalter vamp{column} dc={PROBE_UA}\n"
                    for column in range(COLUMNS))
    text += _read(vdd, PROBE_READ)
    for column in range(COLUMNS):
        text += f"""let gain{column} = (zero_dd{column} - dd{column})*1000/{PROBE_UA}
if gain{column} < 0.01
  echo error: column {column} moved $&gain{column} mV/uA at the probe
  let gain{column} = 1
end
let low{column} = 0
let high{column} = {RANGE_MV}
"""
    for read in sar_reads():
        for column in range(COLUMNS):
            text += f"let drop{column} = (low{column} + high{column})/2\n" + _set(column, f"drop{column}")
        text += _read(vdd, read)
        for column in range(COLUMNS):
            text += f"""if decision{column} > 0.5
  let high{column} = drop{column}
else
  let low{column} = drop{column}
end
"""
    return text


def reads(log):
    """{(read, column): {amp, dd, decision, held}} from the log's trim lines."""
    found = {}
    for line in log.splitlines():
        match = TRIM_LINE.match(line.strip())
        if not match:
            continue
        key = (int(match[1]), int(match[2]))
        if key in found:
            raise TrimError(f"read {key[0]} of column {key[1]} twice")
        found[key] = core_deck.fields(match[3], TrimError)
    wanted = [PROBE_READ - 1, PROBE_READ] + list(sar_reads())
    missing = [f"{read}/{column}" for read in wanted for column in range(COLUMNS) if (read, column) not in found]
    if missing:
        raise TrimError(f"the log lacks reads {', '.join(missing)}")
    return found


def trips(found):
    """{column: (trip in mV, bracket width in mV)} over the probe and search reads."""
    result = {}
    for column in range(COLUMNS):
        entries = [found[(read, column)] for read in [PROBE_READ] + list(sar_reads())]
        ones = [entry["dd"] for entry in entries if entry["decision"] > 0.5]
        zeros = [entry["dd"] for entry in entries if entry["decision"] <= 0.5]
        if not ones or not zeros:
            raise TrimError(f"column {column}: every search read was decided {1 if ones else 0}")
        one, zero = max(ones) * 1000, min(zeros) * 1000
        width = zero - one
        if not -trip.MAX_CROSSING_MV <= width <= trip.MAX_WIDTH_MV:
            raise TrimError(f"column {column}: the search ended {width:.2f} mV wide")
        result[column] = ((one + zero) / 2, width)
    return result


def by_code(column_trips):
    """{code: [trips of its columns in mV]}"""
    table = {}
    for column, (value, _) in sorted(column_trips.items()):
        table.setdefault(codes()[column], []).append(value)
    return table


def code_means(column_trips):
    """{code: mean trip of its columns in mV}"""
    return {code: sum(values) / len(values) for code, values in by_code(column_trips).items()}


def span_mv(column_trips):
    """The smaller sign of the codes' mean trips: code 63 above code 32, code 32 above code 0."""
    means = code_means(column_trips)
    return min(means[TOP] - means[MID], means[MID] - means[BOTTOM])


def span_pairs_mv(column_trips):
    """The smallest and largest smaller sign over every pairing of one column at each code."""
    table = by_code(column_trips)
    spans = [min(top - mid, mid - bottom) for top in table[TOP] for mid in table[MID] for bottom in table[BOTTOM]]
    return min(spans), max(spans)


def sae_rise_ps(log):
    """SAE's 10 to 90% rise in the last settling read."""
    values = [match[1] for match in map(EDGE_LINE.match, (line.strip() for line in log.splitlines())) if match]
    if len(values) != 1:
        raise TrimError(f"{len(values)} SAE edge lines, not one")
    value = core_deck.fields(values[0], TrimError)["sae_rise_ps"]
    if not 0 < value < 5000:
        raise TrimError(f"an SAE rise of {value} ps")
    return value


def held_below_vdd_mv(found, vdd):
    """The threshold the slices hold, below VDD, the mean over the columns in the last settling read."""
    values = [vdd - found[(PROBE_READ - 1, column)]["held"] for column in range(COLUMNS)]
    return sum(values) / len(values) * 1000


def run(vdd, header, netlist, folder, root):
    deck = sense_deck.write_deck(folder, "core_trim", "trim span on the read path as the core builds it",
                                 header, netlist, circuit(root, netlist), control(vdd))
    log = core_deck.run_deck(deck, minutes=50)
    try:
        found = reads(log)
        return found, trips(found), sae_rise_ps(log)
    except TrimError as error:
        raise TrimError(f"{error}; see {deck.with_suffix('.log')}") from None
