import math
import os
from pathlib import Path

import numpy as np


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RuntimeError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two data rows")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: value is not finite")
        rows.append(values)
    table = np.array(rows)
    return {name: table[:, header.index(name)] for name in names}
