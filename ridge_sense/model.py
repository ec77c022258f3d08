import math
import re

import numpy as np
from scipy import integrate, interpolate, stats

# Units throughout: uA, fF, ns and V, so uA*ns/fF is volts. Margins are in mV.
BOLTZMANN = 1.380649e-23
TRIM_CODES = 64
MID_CODE = 32
GUARD_SIGMAS = 3.0


class ModelError(ValueError):
    """An input that the model can't use."""


def _finite(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ModelError(f"{what} is not finite: {value!r}")
    return number


def _positive(value, what):
    number = _finite(value, what)
    if number <= 0:
        raise ModelError(f"{what} must be positive, not {number:g}")
    return number


# LOG READING
def named_values(log, prefix):
    """{name: value} from the lines 'PREFIX name value name value ...' of an ngspice log."""
    found = {}
    for line in log.splitlines():
        if not line.startswith(prefix + " "):
            continue
        words = line.split()[1:]
        if not words or len(words) % 2:
            raise ModelError(f"garbled line: {line.strip()!r}")
        for name, text in zip(words[0::2], words[1::2]):
            if not re.fullmatch(r"[a-z_][a-z0-9_]*", name):
                raise ModelError(f"garbled name {name!r} in {line.strip()!r}")
            if name in found:
                raise ModelError(f"{name} given twice")
            found[name] = _finite(text, name)
    if not found:
        raise ModelError(f"no '{prefix}' lines")
    return found


def load_table(path, columns):
    """The rows of a wrdata file as an array of the given column count, every entry finite."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != columns:
        raise ModelError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, wanted {columns} columns")
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: an entry is not finite")
    return table


# READ-1 SWING
def wordline_ramp(t10_ns, t90_ns, vdd):
    """(start, end) of a straight RWL edge from 0 to VDD through its 10% and 90% times."""
    t10, t90 = _finite(t10_ns, "RWL 10% time"), _finite(t90_ns, "RWL 90% time")
    _positive(vdd, "VDD")
    if t90 <= t10:
        raise ModelError(f"the RWL reaches 90% at {t90:.3f} ns, not after 10% at {t10:.3f} ns")
    rise = (t90 - t10) / 0.8
    return t10 - 0.1 * rise, t10 - 0.1 * rise + rise


def swing_mv(rbl_v, rwl_v, stack_ua, capacitance_ff, ramp_ns, sense_ns, vdd, help_ua=0.0):
    """RBL drop from VDD at the sense instant.

    The selected stack discharges the floating RBL as its wordline ramps from 0 to VDD over ramp_ns,
    and the leakage of the unselected cells adds to it:
        C dV/dt = -(I_stack(V, V_RWL(t)) + I_help),  V = VDD where the ramp starts.
    I_stack is the DC current of the stack, tabulated on the grid rbl_v x rwl_v with Q at VDD.
    """
    rbl_v = np.asarray(rbl_v, dtype=float)
    rwl_v = np.asarray(rwl_v, dtype=float)
    stack_ua = np.asarray(stack_ua, dtype=float)
    if rbl_v.ndim != 1 or rwl_v.ndim != 1 or rbl_v.size < 2 or rwl_v.size < 2:
        raise ModelError("the stack table needs at least two RBL and two RWL levels")
    if stack_ua.shape != (rbl_v.size, rwl_v.size):
        raise ModelError(f"the stack table is {stack_ua.shape}, not {rbl_v.size} x {rwl_v.size}")
    if not all(np.all(np.isfinite(array)) for array in (rbl_v, rwl_v, stack_ua)):
        raise ModelError("the stack table has an entry that is not finite")
    if np.any(np.diff(rbl_v) <= 0) or np.any(np.diff(rwl_v) <= 0):
        raise ModelError("the stack table's levels do not rise")
    capacitance = _positive(capacitance_ff, "RBL capacitance")
    vdd = _positive(vdd, "VDD")
    start, end = (_finite(value, "RWL ramp") for value in ramp_ns)
    sense = _finite(sense_ns, "sense time")
    if not start < end:
        raise ModelError("the RWL ramp ends before it starts")
    if sense <= start:
        raise ModelError(f"SAE comes {start - sense:.3f} ns before the wordline")
    help_ua = _finite(help_ua, "helping leakage")
    if rbl_v[-1] < vdd - 1e-6 or rwl_v[0] > 1e-6 or rwl_v[-1] < vdd - 1e-6:
        raise ModelError("the stack table does not reach from 0 to VDD on RWL and up to VDD on RBL")
    current = interpolate.RegularGridInterpolator((rbl_v, rwl_v), stack_ua)

    def slope(time, volts):
        wordline = vdd * min(max((time - start) / (end - start), 0.0), 1.0)
        level = min(max(volts[0], rbl_v[0]), rbl_v[-1])
        return [-(current([level, wordline])[0] + help_ua) / capacitance]

    solution = integrate.solve_ivp(slope, (start, sense), [vdd], rtol=1e-8, atol=1e-9, max_step=(end - start) / 4)
    if not solution.success:
        raise ModelError(f"the swing did not integrate: {solution.message}")
    final = solution.y[0, -1]
    if final < rbl_v[0]:
        raise ModelError(f"the RBL falls to {final:.3f} V, below the stack table ({rbl_v[0]:.3f} V)")
    return (vdd - final) * 1000


# DETERMINISTIC TERMS
def leakage_drop_mv(leak_ua, capacitance_ff, float_ns):
    """Droop of a floating RBL under a constant leakage: I t / C."""
    leak = _finite(leak_ua, "leakage")
    if leak < 0:
        raise ModelError(f"leakage of {leak:g} uA flows the wrong way")
    return leak * _positive(float_ns, "float time") / _positive(capacitance_ff, "RBL capacitance") * 1000


def coupling_mv(coupling_ff, wbl_step_v, wblb_step_v, capacitance_ff):
    """Charge coupled by the write bitlines' moves while the RBL floats: Cc (dWBL + dWBLB) / C."""
    coupling = _finite(coupling_ff, "coupling")
    total = _finite(wbl_step_v, "WBL step") + _finite(wblb_step_v, "WBLB step")
    return coupling * total / _positive(capacitance_ff, "RBL capacitance") * 1000


def kick_mv(ratio, vdd):
    """The wordline's rise through the read device's overlap, ratio = Cgd / C_RBL from AC."""
    return _finite(ratio, "kick ratio") * _positive(vdd, "VDD") * 1000


def mean_margins(thresholds_mv, swing1_mv, kick, leak0_mv, coupling):
    """(read-0, read-1) margins at the sense instant, swing minus threshold, with no offset.

    thresholds_mv holds, for the slices reading 0 and those reading 1, how far below VDD the
    threshold node sits when its switch opens: the level that the threshold capacitors sample from
    VREF, below the ladder's tap by what the switches' kicks leave on it. The precharge and threshold
    switches are the same device, so their turn-off charge is taken as common to both inputs. The
    wordline kick raises the RBL in both reads. The write coupling takes its harmful sign for each
    polarity.
        margin0 = (VDD - TH0) + kick - leak0 - |coupling|
        margin1 = swing1 - (VDD - TH1) - kick - |coupling|
    """
    try:
        threshold0, threshold1 = thresholds_mv
    except (TypeError, ValueError):
        raise ModelError(f"thresholds must be a read-0 and a read-1 figure, not {thresholds_mv!r}") from None
    threshold0 = _positive(threshold0, "read-0 threshold below VDD")
    threshold1 = _positive(threshold1, "read-1 threshold below VDD")
    swing = _finite(swing1_mv, "read-1 swing")
    kick = _finite(kick, "wordline kick")
    leak = _finite(leak0_mv, "read-0 leakage droop")
    harm = abs(_finite(coupling, "write coupling"))
    return threshold0 + kick - leak - harm, swing - threshold1 - kick - harm


# OFFSET AND TRIM
def trim_step_mv(trip_by_code):
    """The larger of the average step over the bank, (t63 - t0)/63, and the major carry |t32 - t31|."""
    need = [0, MID_CODE - 1, MID_CODE, TRIM_CODES - 1]
    missing = [code for code in need if code not in trip_by_code]
    if missing:
        raise ModelError(f"no trip point at code {', '.join(map(str, missing))}")
    trips = {code: _finite(trip_by_code[code], f"trip at code {code}") for code in need}
    average = (trips[TRIM_CODES - 1] - trips[0]) / (TRIM_CODES - 1)
    if average <= 0:
        raise ModelError(f"code 63 does not move the trip above code 0 ({average:.3f} mV a code)")
    return max(average, abs(trips[MID_CODE] - trips[MID_CODE - 1]))


def sar_residual_mv(untrimmed_mv, step_mv):
    """Offset left by the search, with trip(code) = u + (code - 32) s and code 63 moving it up.

    The SAR ends on the last code whose trip is not above zero, code = 32 + floor(-u/s), so the
    residual lies in (-s, 0] unless the code runs out of range at 0 or 63.
    """
    untrimmed = _finite(untrimmed_mv, "untrimmed offset")
    step = _positive(step_mv, "trim step")
    code = min(max(MID_CODE + math.floor(-untrimmed / step), 0), TRIM_CODES - 1)
    return untrimmed + (code - MID_CODE) * step


def offset_bias_mv(step_mv, untrimmed_mv):
    """Mean residual after trim, s/2 for a residual uniform over one step, or the worst sample's
    residual where a sample lies beyond the span."""
    step = _positive(step_mv, "trim step")
    if len(untrimmed_mv) == 0:
        raise ModelError("no untrimmed offset samples")
    worst = max(abs(sar_residual_mv(value, step)) for value in untrimmed_mv)
    return step / 2 if worst <= step else worst


def quantisation_sigma_mv(step_mv):
    """RMS of a residual uniform over one step: s / sqrt(12)."""
    return _positive(step_mv, "trim step") / math.sqrt(12)


def offset_sigma_mv(untrimmed_mv):
    """Sample standard deviation of the untrimmed offsets."""
    values = np.array([_finite(value, "untrimmed offset") for value in untrimmed_mv])
    if values.size < 2:
        raise ModelError("at least two offset samples are needed for a spread")
    return float(np.std(values, ddof=1))


# RANDOM TERMS
def stack_spread(currents_ua):
    """Relative spread of the read stack's current over mismatch samples, sigma / mean."""
    values = np.array([_finite(value, "stack current") for value in currents_ua])
    if values.size < 2:
        raise ModelError("at least two stack samples are needed for a spread")
    mean = values.mean()
    if mean <= 0:
        raise ModelError("the stack current is not positive")
    return float(np.std(values, ddof=1) / mean)


def latch_noise_mv(frequency_hz, density_v, window_ns):
    """Estimate of the latch's input-referred noise over one decision.

    The pair integrates its noise for the window T before the latch regenerates, a filter with
    |H(f)|^2 = sinc^2(f T), so sigma^2 = integral of S_in(f)^2 sinc^2(f T) df over the .noise sweep.
    ngspice has no periodic noise analysis, so S_in comes from .noise at a static operating point.
    """
    frequency = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(density_v, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ModelError("the noise table needs matching frequency and density columns")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))) or np.any(density < 0):
        raise ModelError("the noise table has an entry that is not finite or is negative")
    if np.any(np.diff(frequency) <= 0):
        raise ModelError("the noise frequencies do not rise")
    window = _positive(window_ns, "integration window") * 1e-9
    weight = np.sinc(frequency * window) ** 2
    return math.sqrt(integrate.trapezoid(density ** 2 * weight, frequency)) * 1000


def sampled_noise_mv(capacitance_ff, temp_c):
    """kT/C frozen on each input as its switch opens, both inputs: sqrt(2 kT / C)."""
    kelvin = _finite(temp_c, "temperature") + 273.15
    if kelvin <= 0:
        raise ModelError(f"temperature {temp_c} C is below absolute zero")
    return math.sqrt(2 * BOLTZMANN * kelvin / (_positive(capacitance_ff, "input capacitance") * 1e-15)) * 1000


def read_sigmas(swing1_mv, spread, noise_mv, quantisation_mv):
    """(read-0, read-1) RMS of the random terms. The stack's spread scales the read-1 swing only."""
    common = _finite(noise_mv, "noise") ** 2 + _finite(quantisation_mv, "quantisation") ** 2
    stack = _finite(swing1_mv, "read-1 swing") * _finite(spread, "stack spread")
    return math.sqrt(common), math.sqrt(common + stack ** 2)


# FIGURES
def guarded_margins(margins, bias_mv, sigmas, guard=GUARD_SIGMAS):
    """Each polarity's mean margin less the mean trim residual and guard sigmas of its random terms."""
    bias = _finite(bias_mv, "offset bias")
    return tuple(_finite(margin, "margin") - bias - guard * _positive(sigma, "sigma")
                 for margin, sigma in zip(margins, sigmas, strict=True))


def bit_error_rate(margins, bias_mv, sigmas):
    """Sum over both polarities of the Gaussian tail beyond each margin less the trim residual,
    Q((m - bias) / sigma). The sum bounds the error rate of either stored value."""
    bias = _finite(bias_mv, "offset bias")
    return float(sum(stats.norm.sf((_finite(margin, "margin") - bias) / _positive(sigma, "sigma"))
                     for margin, sigma in zip(margins, sigmas, strict=True)))


def agreement_pct(model_mv, transistor_mv):
    """The worse polarity's |model - transistors| in percent of the transistors' margin."""
    errors = []
    for model, measured in zip(model_mv, transistor_mv, strict=True):
        measured = _positive(measured, "transistor margin")
        errors.append(abs(_finite(model, "model margin") - measured) / measured * 100)
    if not errors:
        raise ModelError("no margins to compare")
    return max(errors)
