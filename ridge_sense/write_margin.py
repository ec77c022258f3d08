import sys

import numpy as np

from ridge_sense import read_wrdata, run_folder

SUPPLY = "v(vdd)"

# file, wordline and cell of each sweep, with the value stored at its start
POLARITIES = (
    ("write_zero.txt", "v(wwl1)", "x1", 1),
    ("write_one.txt", "v(wwl0)", "x0", 0),
)


class NoFlip(ValueError):
    pass


def flip_level(wordline, q, qb, stored):
    """Wordline level at which Q and QB first cross, between sweep points."""
    wordline, q, qb = (np.asarray(array, dtype=float) for array in (wordline, q, qb))
    if not np.all(np.diff(wordline) > 0):
        raise ValueError("wordline must rise monotonically")
    split = q - qb if stored else qb - q
    if split[0] <= 0:
        raise ValueError(f"cell does not hold {stored} at the start of the sweep")
    crossed = np.flatnonzero(split <= 0)
    if crossed.size == 0:
        raise NoFlip(f"no flip from {stored} up to a wordline of {wordline[-1]:.3f} V")
    i = crossed[0]
    share = split[i - 1] / (split[i - 1] - split[i])
    return wordline[i - 1] + share * (wordline[i] - wordline[i - 1])


def supply_level(supply):
    supply = np.asarray(supply, dtype=float)
    if np.ptp(supply) > 1e-3 * abs(supply.mean()) or supply.mean() <= 0:
        raise ValueError("supply is not a steady positive level")
    return supply.mean()


def margin(data, wordline, cell, stored):
    vdd = supply_level(data[SUPPLY])
    return vdd - flip_level(data[wordline], data[f"v({cell}.q)"], data[f"v({cell}.qb)"], stored)


def main():
    folder = run_folder()
    for name, wordline, cell, stored in POLARITIES:
        columns = [wordline, SUPPLY, f"v({cell}.q)", f"v({cell}.qb)"]
        value = margin(read_wrdata(folder / name, columns), wordline, cell, stored)
        print(f"margin_mv = {1e3 * value:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"write_margin: {error}")
