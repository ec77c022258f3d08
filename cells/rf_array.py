#!/usr/bin/env python3
ROWS = COLUMNS = 16
COLUMN_UM = 40.0  # 16 cells of 2.5 um
ROW_UM = 56.0  # 16 cells of 3.5 um
WIRE_FF_PER_UM = 0.2

# Bitlines of minimum-pitch neighbours couple by about 0.12 fF/um (the kit's
# extraction rules at 0.14 um spacing). A VSS wire lies between the RBL and
# each write bitline, and it takes most of that field, so only the fringe over
# the shield is kept, 0.01 fF/um of the next-but-one track.
COUPLING_FF_PER_UM = 0.01


def numbered(name, count):
    return [f"{name}{i}" for i in range(count)]


def main():
    ports = (numbered("WWL", ROWS) + numbered("RWL", ROWS) + numbered("WBL", COLUMNS)
             + numbered("WBLB", COLUMNS) + numbered("RBL", COLUMNS) + ["VDD", "VSS"])
    lines = ["* typed out by cells/rf_array.py", f".subckt rf_array {' '.join(ports)}", "", "* CELLS"]
    for row in range(ROWS):
        for column in range(COLUMNS):
            lines.append(f"Xr{row}c{column} WBL{column} WBLB{column} WWL{row} RWL{row} RBL{column} VDD VSS rf_cell")

    lines += ["", "* COLUMN WIRES"]
    column_ff = COLUMN_UM * WIRE_FF_PER_UM
    coupling_ff = COLUMN_UM * COUPLING_FF_PER_UM
    for column in range(COLUMNS):
        for net in ("RBL", "WBL", "WBLB"):
            lines.append(f"C_{net}{column} {net}{column} VSS {column_ff:g}f")
        for net in ("WBL", "WBLB"):
            lines.append(f"C_RBL{column}_{net}{column} RBL{column} {net}{column} {coupling_ff:g}f")

    lines += ["", "* ROW WIRES"]
    row_ff = ROW_UM * WIRE_FF_PER_UM
    for row in range(ROWS):
        for net in ("WWL", "RWL"):
            lines.append(f"C_{net}{row} {net}{row} VSS {row_ff:g}f")

    lines.append(".ends rf_array")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
