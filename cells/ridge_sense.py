ROWS = 16
COLUMNS = 16
TRIM_BITS = 6

CELL_WIDTH_UM = 3.5
CELL_HEIGHT_UM = 2.5
WIRE_FF_PER_UM = 0.2

ARRAY_WIDTH_UM = COLUMNS * CELL_WIDTH_UM
ARRAY_HEIGHT_UM = ROWS * CELL_HEIGHT_UM

# Wire lengths from the floor plan: write drivers above the array, sense slices and the SAE
# chain below it, decoders and the ladder on its left. CLK runs along the drivers, down the
# decoders' side and along the chain.
WIRES_UM = {
    "CLK": 2 * ARRAY_WIDTH_UM + ARRAY_HEIGHT_UM,
    "SAE": ARRAY_WIDTH_UM,
    "PCHB": ARRAY_WIDTH_UM,
    "CALB": ARRAY_WIDTH_UM,
    "THB": ARRAY_WIDTH_UM,
    "VREF": ARRAY_WIDTH_UM + 10,
    "RWLEN": ARRAY_HEIGHT_UM,
    "REL": ARRAY_HEIGHT_UM,
    "CALL": ARRAY_HEIGHT_UM,
}
PIN_WIRE_UM = 10
TRIM_WIRE_UM = 30


def bus(name, count):
    return [f"{name}{index}" for index in range(count)]


def capacitor(net, length_um):
    return f"C_{net} {net} VSS {length_um * WIRE_FF_PER_UM:.1f}f"


def main():
    # The supplies lead the list. ngspice 45 loses a port named VDD that stands beyond the
    # hundredth place of a subcircuit line, because it matches the vdd parameter there.
    ports = (["VDD", "VSS", "CLK", "RE"] + bus("RA", 4) + ["WE"] + bus("WA", 4) + bus("D", COLUMNS)
             + ["SLEEP", "CAL"] + bus("TRIM", COLUMNS * TRIM_BITS) + bus("Q", COLUMNS))
    lines = ["* Typed out by cells/ridge_sense.py", ""]
    lines.append(".subckt ridge_sense " + " ".join(ports))

    lines += ["", "* READ PATH CONTROL"]
    lines.append("Xread_decoder CLK RE CAL " + " ".join(bus("RA", 4))
                 + " RWLEN REL CALL " + " ".join(bus("RWL", ROWS)) + " VDD VSS read_decoder")
    lines.append("Xsae_chain CLK REL CALL SAE PCHB CALB THB RWLEN VDD VSS sae_chain")
    lines.append("Xladder SLEEP VREF VDD VSS ref_ladder")

    lines += ["", "* WRITE PATH"]
    lines.append("Xwrite_decoder CLK WE " + " ".join(bus("WA", 4)) + " "
                 + " ".join(bus("WWL", ROWS)) + " VDD VSS write_decoder")
    for column in range(COLUMNS):
        lines.append(f"Xdriver{column} CLK D{column} WBL{column} WBLB{column} VDD VSS write_driver")

    lines += ["", "* ARRAY"]
    lines.append("Xarray " + " ".join(bus("WWL", ROWS) + bus("RWL", ROWS) + bus("WBL", COLUMNS)
                                      + bus("WBLB", COLUMNS) + bus("RBL", COLUMNS))
                 + " VDD VSS rf_array")

    lines += ["", "* SENSE SLICES"]
    for column in range(COLUMNS):
        trim = " ".join(f"TRIM{TRIM_BITS * column + bit}" for bit in range(TRIM_BITS))
        lines.append(f"Xslice{column} RBL{column} VREF PCHB CALB THB SAE {trim} Q{column} VDD VSS sense_slice")

    lines += ["", "* WIRE LOADS"]
    for net, length in WIRES_UM.items():
        lines.append(capacitor(net, length))
    for net in (["RE", "WE", "SLEEP", "CAL"] + bus("RA", 4) + bus("WA", 4) + bus("D", COLUMNS)
                + bus("Q", COLUMNS)):
        lines.append(capacitor(net, PIN_WIRE_UM))
    for net in bus("TRIM", COLUMNS * TRIM_BITS):
        lines.append(capacitor(net, TRIM_WIRE_UM))

    lines += ["", ".ends ridge_sense"]
    print("\n".join(lines))


if __name__ == "__main__":
    main()
