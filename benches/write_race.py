ROWS = 16
PERIOD_NS = 5.0
EDGE_NS = 0.1
FIRST_RISE_NS = 5.0
SOURCE_OHMS = 500

# Two columns are simulated as cells, one taking D and one its inverse, so every WBL and
# WBLB polarity swings at each rise. The other 14 columns' access gates are two wide
# devices a row, one with both ends high and one with both ends low.
COLUMNS = 16
CELL_COLUMNS = 2
ACCESS_W_UM = 0.42
COLUMN_FF = 8.0  # 40 um of bitline at 0.2 fF/um
ROW_FF = 11.2  # 56 um of wordline at 0.2 fF/um
PIN_FF = 2.0

# Each step changes a different set of address bits, so both predecode groups and every
# flop switch against full data swings. The last cycle drops WE with another row on WA.
WRITE_ROWS = [0, 1, 3, 2, 6, 14, 15, 0, 5, 10]
IDLE_ROW = 11


def level(value):
    return "{vdd}" if value else "0"


def pwl(name, node, values):
    """A PWL source that sets each cycle's value at the CLK fall before its rise."""
    points = [f"0 {level(values[0])}"]
    for index in range(1, len(values)):
        if values[index] == values[index - 1]:
            continue
        time = FIRST_RISE_NS + index * PERIOD_NS - PERIOD_NS / 2
        points.append(f"{time:g}n {level(values[index - 1])}")
        points.append(f"{time + EDGE_NS:g}n {level(values[index])}")
    return f"V{name} {name}_source 0 PWL({' '.join(points)})\nR{name} {name}_source {node} {SOURCE_OHMS}"


def main():
    rows = WRITE_ROWS + [IDLE_ROW]
    enables = [1] * len(WRITE_ROWS) + [0]
    data = [index % 2 for index in range(len(rows))]
    cycles = len(rows)
    end_ns = FIRST_RISE_NS + cycles * PERIOD_NS
    high_ns = PERIOD_NS / 2 - EDGE_NS
    wordlines = " ".join(f"WWL{row}" for row in range(ROWS))

    out = ["* write-enable race, unselected wordlines while the write row and data change",
           "* Typed out by benches/write_race.py",
           ".csparam vdd_level={vdd}",
           ""]

    out += ["* SUPPLIES",
            "Vsupply supply_source 0 {vdd}",
            "Rsupply supply_source VDD 0.5",
            "VSS VSS 0 0",
            ""]

    out += ["* PINS",
            f"Vclk clk_source 0 PULSE(0 {{vdd}} {FIRST_RISE_NS:g}n {EDGE_NS:g}n {EDGE_NS:g}n {high_ns:g}n "
            f"{PERIOD_NS:g}n {cycles})",
            f"Rclk clk_source CLK {SOURCE_OHMS}",
            pwl("we", "WE", enables)]
    for bit in range(4):
        out.append(pwl(f"wa{bit}", f"WA{bit}", [(row >> bit) & 1 for row in rows]))
    out.append(pwl("data", "D0", data))
    out.append(pwl("data_inverse", "D1", [1 - value for value in data]))
    out.append("")

    out += ["* WRITE PATH",
            f"Xwrite_decoder CLK WE WA0 WA1 WA2 WA3 {wordlines} VDD VSS write_decoder"]
    for column in range(CELL_COLUMNS):
        out.append(f"Xdriver{column} CLK D{column} WBL{column} WBLB{column} VDD VSS write_driver")
    out.append("")

    out += ["* CELLS", "* Read port idle, RWL low and RBL at VDD as after precharge."]
    for row in range(ROWS):
        for column in range(CELL_COLUMNS):
            out.append(f"Xr{row}c{column} WBL{column} WBLB{column} WWL{row} VSS VDD VDD VSS rf_cell")
    out.append("")

    out.append("* OTHER COLUMNS' ACCESS GATES")
    width = ACCESS_W_UM * (COLUMNS - CELL_COLUMNS)
    area = width * 0.29
    perimeter = 2 * width + 0.58
    for row in range(ROWS):
        for rail, name in (("VDD", "high"), ("VSS", "low")):
            out.append(f"Xaccess_{name}{row} {rail} WWL{row} {rail} VSS sky130_fd_pr__nfet_01v8 w={width:g} l=0.15 "
                       f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    out.append("")

    out.append("* WIRE LOADS")
    out.append("C_CLK CLK VSS 30.4f")
    for pin in ["WE", "WA0", "WA1", "WA2", "WA3"] + [f"D{column}" for column in range(CELL_COLUMNS)]:
        out.append(f"C_{pin} {pin} VSS {PIN_FF:g}f")
    for column in range(CELL_COLUMNS):
        for net in ("WBL", "WBLB"):
            out.append(f"C_{net}{column} {net}{column} VSS {COLUMN_FF:g}f")
    for row in range(ROWS):
        out.append(f"C_WWL{row} WWL{row} VSS {ROW_FF:g}f")
    out.append("")

    out += [".option klu",
            f".tran 20p {end_ns:g}n 0 100p",
            ".control",
            "set num_threads=1",
            "save " + " ".join(f"v(WWL{row})" for row in range(ROWS)),
            "run",
            ""]

    out += ["* WINDOWS",
            "* Cycle k runs from its CLK rise to the next one and writes rows[k], or none for 16.",
            "* The first cycle is left out because the flops start from the operating point.",
            "compose rows values " + " ".join(str(row if enable else ROWS) for row, enable in zip(rows, enables)),
            "let unselected_peak = 0",
            "let selected_peak = vdd_level",
            "let cycle = 1",
            f"while cycle < {cycles}",
            f"  let start = {FIRST_RISE_NS:g}e-9 + {PERIOD_NS:g}e-9*cycle",
            f"  let inside = (time ge start) * (time lt start + {PERIOD_NS:g}e-9)",
            "  foreach row " + " ".join(str(row) for row in range(ROWS)),
            "    let peak = vecmax(v(WWL$row) * inside)",
            "    if rows[cycle] = $row",
            "      if peak < selected_peak",
            "        let selected_peak = peak",
            "      end",
            "    else",
            "      if peak > unselected_peak",
            "        let unselected_peak = peak",
            "      end",
            "    end",
            "  end",
            "  let cycle = cycle + 1",
            "end",
            ""]

    out += ["* A write path that never raised its row would pass the race, so the race figure is",
            "* printed only when every written row rose past half the supply.",
            "let selected_wwl_mv = selected_peak*1000",
            "print selected_wwl_mv",
            "if selected_peak > vdd_level/2",
            "  let unselected_wwl_mv = unselected_peak*1000",
            "  print unselected_wwl_mv",
            "end",
            ".endc",
            ".end"]
    print("\n".join(out))


if __name__ == "__main__":
    main()
