ROWS = 16
COLUMNS = 16
TRIM_BITS = 6

CELL_WIDTH_UM = 3.5
CELL_HEIGHT_UM = 2.5
WIRE_FF_PER_UM = 0.2

ARRAY_WIDTH_UM = COLUMNS * CELL_WIDTH_UM
ARRAY_HEIGHT_UM = ROWS * CELL_HEIGHT_UM

# The drawn slice is 4 column pitches wide, so the 16 slices stand in one row of 224 um centred
# under the array. Every RBL fans out over the same length as the outermost one, so the columns
# stay alike and the slice's bitline pad can count on the fan-out's capacitance.
SLICE_WIDTH_UM = 14.0
SENSE_ROW_UM = COLUMNS * SLICE_WIDTH_UM
FANOUT_RISE_UM = 20
FANOUT_UM = (SENSE_ROW_UM - SLICE_WIDTH_UM) / 2 - (ARRAY_WIDTH_UM - CELL_WIDTH_UM) / 2 + FANOUT_RISE_UM

# Wire lengths from the floor plan: write drivers above the array, the sense row and the SAE
# chain below it, decoders and the ladder on its left. CLK runs along the drivers, down the
# decoders' side and to the chain at the middle of the sense row.
WIRES_UM = {
    "CLK": 2 * ARRAY_WIDTH_UM + ARRAY_HEIGHT_UM,
    "SAE": SENSE_ROW_UM,
    "PCHB": SENSE_ROW_UM,
    "CALB": SENSE_ROW_UM,
    "THB": SENSE_ROW_UM,
    "VREF": SENSE_ROW_UM + 10,
    "RWLEN": ARRAY_HEIGHT_UM,
    "REL": ARRAY_HEIGHT_UM,
    "CALL": ARRAY_HEIGHT_UM,
}
PIN_WIRE_UM = 10
TRIM_WIRE_UM = SENSE_ROW_UM / 2

# Each group of blocks has its own supply pin, so a bench can take power apart. VDD feeds the array.
SUPPLIES = ["VDD_SENSE", "VDD_CHAIN", "VDD_READ", "VDD_WRITE", "VDD_REF"]


def bus(name, count):
    return [f"{name}{index}" for index in range(count)]


def capacitor(net, length_um):
    return f"C_{net} {net} VSS {length_um * WIRE_FF_PER_UM:.1f}f"


def main():
    # The supplies lead the list. ngspice 45 loses a port named VDD that stands beyond the
    # hundredth place of a subcircuit line, because it matches the vdd parameter there.
    ports = (["VDD", "VSS"] + SUPPLIES + ["CLK", "RE"] + bus("RA", 4) + ["WE"] + bus("WA", 4) + bus("D", COLUMNS)
             + ["SLEEP", "CAL"] + bus("TRIM", COLUMNS * TRIM_BITS) + bus("Q", COLUMNS))
    lines = ["* Typed out by cells/ridge_sense.py", ""]
    lines.append(".subckt ridge_sense " + " ".join(ports))

    lines += ["", "* READ PATH CONTROL"]
    lines.append("Xread_decoder CLK RE CAL " + " ".join(bus("RA", 4))
                 + " RWLEN REL CALL " + " ".join(bus("RWL", ROWS)) + " VDD_READ VSS read_decoder")
    lines.append("Xsae_chain CLK REL CALL SAE PCHB CALB THB RWLEN VDD_CHAIN VSS sae_chain")
    lines.append("Xladder SLEEP VREF VDD_REF VSS ref_ladder")

    lines += ["", "* WRITE PATH"]
    lines.append("Xwrite_decoder CLK WE " + " ".join(bus("WA", 4)) + " "
                 + " ".join(bus("WWL", ROWS)) + " VDD_WRITE VSS write_decoder")
    for column in range(COLUMNS):
        lines.append(f"Xdriver{column} CLK D{column} WBL{column} WBLB{column} VDD_WRITE VSS write_driver")

    lines += ["", "* ARRAY"]
    lines.append("Xarray " + " ".join(bus("WWL", ROWS) + bus("RWL", ROWS) + bus("WBL", COLUMNS)
                                      + bus("WBLB", COLUMNS) + bus("RBL", COLUMNS))
                 + " VDD VSS rf_array")

    lines += ["", "* SENSE SLICES"]
    for column in range(COLUMNS):
        trim = " ".join(f"TRIM{TRIM_BITS * column + bit}" for bit in range(TRIM_BITS))
        lines.append(f"Xslice{column} RBL{column} VREF PCHB CALB THB SAE {trim} Q{column} VDD_SENSE VSS sense_slice")

    lines += ["", "* WIRE LOADS"]
    for net, length in WIRES_UM.items():
        lines.append(capacitor(net, length))
    for net in (["RE", "WE", "SLEEP", "CAL"] + bus("RA", 4) + bus("WA", 4) + bus("D", COLUMNS)
                + bus("Q", COLUMNS)):
        lines.append(capacitor(net, PIN_WIRE_UM))
    for net in bus("TRIM", COLUMNS * TRIM_BITS):
        lines.append(capacitor(net, TRIM_WIRE_UM))
    for net in bus("RBL", COLUMNS):
        lines.append(capacitor(net, FANOUT_UM))

    lines += ["", ".ends ridge_sense"]
    print("\n".join(lines))


if __name__ == "__main__":
    main()
