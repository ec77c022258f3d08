from pathlib import Path

import pytest

from ridge_sense import core_trim

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells" / "rf_cell.spice"
VDD = 1.8


def case_log():
    return (CASES / "core_trim.txt").read_text()


def case_lines():
    """{(read, column): (dd, decision)} from the case's own lines."""
    found = {}
    for line in case_log().splitlines():
        words = line.split()
        if words[:2] == ["trim", "read"]:
            found[(int(words[2]), int(words[4]))] = (float(words[8]), float(words[10]))
    return found


def test_each_code_spreads_along_the_row():
    codes = core_trim.codes()
    assert codes[:6] == [63, 32, 0, 63, 32, 0]
    assert (codes.count(63), codes.count(32), codes.count(0)) == (6, 5, 5)


def test_every_cell_holds_0_and_every_slice_its_code():
    text = core_trim.circuit(ROOT, CELLS)
    assert text.count(" VSS VDD VSS rf_cell_ports\n") == 16 * 16
    for column, code in enumerate(core_trim.codes()):
        for bit in range(6):
            level = "{vdd}" if (code >> bit) & 1 else "0"
            assert f"VTRIM{6 * column + bit} TRIM{6 * column + bit}_SRC 0 DC {level}" in text
    assert "VD D_SRC 0 PWL(0 0)" in text


def test_each_rbl_has_its_own_gated_sink():
    text = core_trim.circuit(ROOT, CELLS)
    for column in range(16):
        assert f"BSINK{column} xcore.rbl{column} 0 I = 1e-6*v(AMP{column})*v(SINK_GATE)" in text
    gate = next(line for line in text.splitlines() if line.startswith("BGATE"))
    assert all(node in gate for node in ("v(xcore.rwl0)", "v(xcore.pchb)", "v(xcore.sae)"))


def test_the_search_sets_every_column_at_every_read():
    text = core_trim.control(VDD)
    for column in range(16):
        assert text.count(f"alter vamp{column} dc=$&amp{column}") == core_trim.SAR_BITS
    assert text.count("echo trim read ") == 16 * (core_trim.SAR_BITS + 2)


def test_a_trip_lies_between_the_nearest_decisions_of_each_kind():
    lines = case_lines()
    reads = [core_trim.PROBE_READ] + list(core_trim.sar_reads())
    trips = core_trim.trips(core_trim.reads(case_log()))
    for column in range(16):
        ones = [lines[(read, column)][0] for read in reads if lines[(read, column)][1] > 0.5]
        zeros = [lines[(read, column)][0] for read in reads if lines[(read, column)][1] < 0.5]
        value, width = trips[column]
        assert value == pytest.approx((max(ones) + min(zeros)) / 2 * 1000)
        assert width == pytest.approx((min(zeros) - max(ones)) * 1000)


def test_the_span_is_the_smaller_sign_of_the_code_means():
    trips = core_trim.trips(core_trim.reads(case_log()))
    table = core_trim.by_code(trips)
    means = {code: sum(values) / len(values) for code, values in table.items()}
    assert core_trim.span_mv(trips) == pytest.approx(min(means[63] - means[32], means[32] - means[0]))
    low, high = core_trim.span_pairs_mv(trips)
    assert low - 1e-9 <= core_trim.span_mv(trips) <= high + 1e-9


def test_a_missing_read_fails():
    log = "\n".join(line for line in case_log().splitlines() if not line.startswith("trim read 13 column 4 "))
    with pytest.raises(core_trim.TrimError, match="13/4"):
        core_trim.reads(log)


def test_a_search_that_never_flips_fails():
    log = case_log().replace("decision 1 ", "decision 0 ")
    with pytest.raises(core_trim.TrimError, match="every search read was decided 0"):
        core_trim.trips(core_trim.reads(log))


def test_a_wide_bracket_fails():
    found = core_trim.reads(case_log())
    for read in list(core_trim.sar_reads())[-4:]:
        found[(read, 2)]["decision"] = 1.0 - found[(read, 2)]["decision"]
    with pytest.raises(core_trim.TrimError, match="column 2: the search ended"):
        core_trim.trips(found)


def test_a_garbled_line_fails():
    log = case_log().replace("trim read 12 column 1 amp ", "trim read 12 column 1 amp 1 ", 1)
    with pytest.raises(core_trim.TrimError, match="garbled"):
        core_trim.reads(log)


def test_the_sae_edge_is_read_once():
    assert 100 < core_trim.sae_rise_ps(case_log()) < 2000
    with pytest.raises(core_trim.TrimError, match="2 SAE edge lines"):
        core_trim.sae_rise_ps(case_log() + "\ntrim edge sae_rise_ps 500\n")
    log = "\n".join(line for line in case_log().splitlines() if not line.startswith("trim edge "))
    with pytest.raises(core_trim.TrimError, match="0 SAE edge lines"):
        core_trim.sae_rise_ps(log)
