import math
import re

TRIP_LINE = re.compile(r"^trip (\S+) code (\S+) value (\S+) width (\S+)\s*$")
CYCLE_LINE = re.compile(r"^cycle (\d+) (\S+) code (\S+) push (\S+) dd (\S+) decision (\S+) q (\S+) low (\S+)\s*$")
SPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector|failed!", re.I)

# a search that ends wider than this did not converge
MAX_WIDTH_MV = 1.0
# Decisions within a few tens of microvolts of the trip can disagree from cycle to cycle, so the
# bracket may end crossed. A crossing this small still pins the trip; a larger one is history.
MAX_CROSSING_MV = 0.1
TOP_CODE = 63
MID_CODE = 32


class SearchError(RuntimeError):
    """A run that gave no usable trip point."""


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise SearchError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise SearchError(f"{what} is not finite: {text!r}")
    return value


def spice_errors(log):
    return [line.strip() for line in log.splitlines() if SPICE_ERROR.search(line)]


def trips(log):
    """{label: (code, trip in mV, bracket width in mV)} from the 'trip' lines of a log."""
    found = {}
    for line in log.splitlines():
        if not line.startswith("trip "):
            continue
        match = TRIP_LINE.match(line)
        if not match:
            raise SearchError(f"garbled trip line: {line.strip()!r}")
        label = match[1]
        code = _number(match[2], f"code of {label}")
        if code != int(code) or not 0 <= code <= TOP_CODE:
            raise SearchError(f"{label}: code {match[2]} is not a trim code")
        value = _number(match[3], f"trip of {label}") * 1000
        width = _number(match[4], f"width of {label}") * 1000
        if not -MAX_CROSSING_MV <= width <= MAX_WIDTH_MV:
            raise SearchError(f"{label}: the search ended {width:.2f} mV wide")
        if label in found:
            raise SearchError(f"{label}: two trip lines")
        found[label] = (int(code), value, width)
    return found


def cycles(log):
    """Every logged read cycle as a dict, for the stale-decision count and the reports."""
    rows = []
    for line in log.splitlines():
        if line.startswith("cycle "):
            match = CYCLE_LINE.match(line)
            if not match:
                raise SearchError(f"garbled cycle line: {line.strip()!r}")
            rows.append({"cycle": int(match[1]), "label": match[2], "code": _number(match[3], "code"),
                         "dd_mv": _number(match[5], "dd") * 1000, "decision": _number(match[6], "decision") > 0.5,
                         "q": _number(match[7], "q"), "low": _number(match[8], "low")})
    return rows


def by_code(found):
    """{code: trip in mV}; a code searched twice must agree within both widths."""
    table = {}
    for label, (code, value, width) in found.items():
        if code in table and abs(table[code][0] - value) > table[code][1] + width:
            raise SearchError(f"code {code} found twice, {table[code][0]:.2f} and {value:.2f} mV")
        table.setdefault(code, (value, width))
    return {code: value for code, (value, _) in table.items()}


def carries():
    """The code pairs across each bit's major carry, LSB first: (0, 1), (1, 2), (3, 4) ... (31, 32)."""
    return [((1 << bit) - 1, 1 << bit) for bit in range(6)]


def span_mv(trip_by_code):
    """The smaller of the two signs, with the design's polarity: code 63 moves the trip up, code 0 down."""
    need = [0, MID_CODE, TOP_CODE]
    missing = [code for code in need if code not in trip_by_code]
    if missing:
        raise SearchError(f"no trip point at code {', '.join(map(str, missing))}")
    up = trip_by_code[TOP_CODE] - trip_by_code[MID_CODE]
    down = trip_by_code[MID_CODE] - trip_by_code[0]
    return min(up, down)


def lsb_mv(trip_by_code):
    """The largest step of one code across the major carries, in magnitude, and the carry it is at."""
    steps = []
    for low, high in carries():
        if low not in trip_by_code or high not in trip_by_code:
            raise SearchError(f"no trip point at code {low if low not in trip_by_code else high}")
        steps.append((abs(trip_by_code[high] - trip_by_code[low]), (low, high)))
    return max(steps)
