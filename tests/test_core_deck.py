from pathlib import Path

import pytest

from ridge_sense import core_deck

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.8


def case_log():
    return (CASES / "core_read.txt").read_text()


def sense_lines(log):
    """{(read, column): (rbl, th, held)} from the case's own lines."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if words[:2] == ["core", "sense"]:
            found[(int(words[3]), int(words[5]))] = tuple(float(words[k]) for k in (7, 9, 11))
    return found


ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells" / "rf_cell.spice"


def body():
    return core_deck.circuit(ROOT, CELLS)


def test_row_zero_holds_the_read_word_and_the_others_its_inverse():
    assert [core_deck.stored(0, column) for column in range(4)] == [1, 0, 1, 0]
    assert [core_deck.stored(5, column) for column in range(4)] == [0, 1, 0, 1]
    text = body()
    assert "Xr0c0 WBL0 WBLB0 WWL0 RWL0 RBL0 VDD VSS VSS rf_cell_ports" in text
    assert "Xr0c1 WBL1 WBLB1 WWL0 RWL0 RBL1 VSS VDD VSS rf_cell_ports" in text
    assert "Xr15c0 WBL0 WBLB0 WWL15 RWL15 RBL0 VSS VDD VSS rf_cell_ports" in text
    assert text.count(" VSS rf_cell_ports\n") == 16 * 16


def test_the_ports_are_the_cells_own_devices_and_the_wires_stay():
    text = body()
    ports = text[text.index(".subckt rf_cell_ports"):text.index(".ends rf_cell_ports")]
    stack = [line for line in CELLS.read_text().splitlines() if line.startswith(("XRA ", "XRS "))]
    assert len(stack) == 2 and all(line in ports for line in stack)
    access = next(line for line in CELLS.read_text().splitlines() if line.startswith("XAX "))
    device = access.split(None, 5)[5]
    assert f"XAXT Q WWL WBL VSS {device}" in ports and f"XAXB QB WWL WBLB VSS {device}" in ports
    wires = [line for line in (ROOT / "cells" / "rf_array.spice").read_text().splitlines() if line.startswith("C_")]
    assert wires and all(line in text for line in wires)


def test_a_cell_without_its_read_stack_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(line for line in CELLS.read_text().splitlines() if not line.startswith("XRS ")))
    with pytest.raises(core_deck.CoreError, match="1 read stack devices"):
        core_deck.circuit(ROOT, netlist)


def test_every_slice_gets_code_32():
    text = body()
    for column in range(16):
        for bit in range(6):
            level = "{vdd}" if bit == 5 else "0"
            assert f"VTRIM{6 * column + bit} TRIM{6 * column + bit}_SRC 0 DC {level}" in text


def test_data_toggles_only_after_the_measured_reads():
    source = next(line for line in body().splitlines() if line.startswith("VD D_SRC"))
    first_change = core_deck.rise_ns(max(core_deck.reads_measured()) + 1) - core_deck.PERIOD_NS / 2
    assert source.startswith(f"VD D_SRC 0 PWL(0 0 {first_change:g}n 0 ")


def test_margins_and_thresholds_are_means_over_each_polarity():
    log = case_log()
    found = core_deck.figures(log, VDD)
    lines = sense_lines(log)
    reads = list(core_deck.reads_measured())
    ones = [(r, c) for r in reads for c in range(0, 16, 2)]
    zeros = [(r, c) for r in reads for c in range(1, 16, 2)]
    margin1 = sum(lines[k][1] - lines[k][0] for k in ones) / len(ones) * 1000
    margin0 = sum(lines[k][0] - lines[k][1] for k in zeros) / len(zeros) * 1000
    held0 = sum(VDD - lines[k][2] for k in zeros) / len(zeros) * 1000
    assert found["margin1_mv"] == pytest.approx(margin1)
    assert found["margin0_mv"] == pytest.approx(margin0)
    assert found["threshold0_mv"] == pytest.approx(held0)
    assert 0 < found["rwl10_ns"] < found["rwl90_ns"] < found["sae_ns"]


def test_the_write_step_is_the_largest_net_one():
    found = core_deck.figures(case_log(), VDD)
    steps = []
    for line in case_log().splitlines():
        words = line.split()
        if words[:2] == ["core", "write"]:
            steps.append(float(words[7]) + float(words[9]))
    assert found["wbl_step"] + found["wblb_step"] == pytest.approx(max(steps, key=abs))


def test_a_missing_read_fails():
    lines = [line for line in case_log().splitlines() if not line.startswith("core sense read 9 column 3 ")]
    with pytest.raises(core_deck.CoreError, match="9/3"):
        core_deck.figures("\n".join(lines), VDD)


def test_a_value_that_is_not_finite_fails():
    log = case_log()
    value = log.split("core timing read 8 float_ns ", 1)[1].split()[0]
    log = log.replace(f"core timing read 8 float_ns {value} ", "core timing read 8 float_ns nan ", 1)
    with pytest.raises(core_deck.CoreError, match="not finite"):
        core_deck.figures(log, VDD)


def test_a_garbled_line_fails():
    log = case_log().replace("core timing read 8 float_ns ", "core timing read 8 float_ns 1 ", 1)
    with pytest.raises(core_deck.CoreError, match="garbled"):
        core_deck.figures(log, VDD)
