import sys

import numpy as np

from ridge_sense import read_wrdata, run_folder

DATA = "hold_butterfly.txt"
SWEEP, TOP, BOTTOM = "v-sweep", "v(q)", "v(qb)"


def _check_inverting(name, sweep, out):
    if not np.all(np.diff(sweep) > 0):
        raise ValueError("sweep must rise monotonically")
    if out[0] - out[-1] < 0.5 * (sweep[-1] - sweep[0]):
        raise ValueError(f"{name} does not invert across the sweep")


def lobes(sweep, top, bottom, points=4001):
    """Side of the largest square in each butterfly lobe, as (Q high, Q low).

    top is Q against QB = sweep and bottom is QB against Q = sweep. Along each
    diagonal Q = QB + c the two curves are met once each, and a square whose
    opposite corners sit on them has the QB distance between the crossings as
    its side. The lobes are split at the metastable point, where that distance
    changes sign going up. A cell with no metastable point holds one state
    only, and both of its lobes read zero.
    """
    sweep, top, bottom = (np.asarray(array, dtype=float) for array in (sweep, top, bottom))
    _check_inverting("Q", sweep, top)
    _check_inverting("QB", sweep, bottom)

    offset_top = top - sweep
    offset_bottom = sweep - bottom
    if not (np.all(np.diff(offset_top) < 0) and np.all(np.diff(offset_bottom) > 0)):
        raise ValueError("transfer curve rises faster than the sweep")
    low = max(offset_top[-1], offset_bottom[0])
    high = min(offset_top[0], offset_bottom[-1])
    if not high > low:
        raise ValueError("the two curves share no diagonal")
    diagonal = np.linspace(low, high, points)

    qb_on_top = np.interp(diagonal, offset_top[::-1], sweep[::-1])
    q_on_bottom = np.interp(diagonal, offset_bottom, sweep)
    qb_on_bottom = np.interp(q_on_bottom, sweep, bottom)
    side = qb_on_top - qb_on_bottom

    # Numerical noise near the stable points can add crossings, so keep
    # the split that leaves the larger smaller lobe.
    best = (0.0, 0.0)
    for split in np.flatnonzero((side[:-1] < 0) & (side[1:] >= 0)) + 1:
        pair = (max(side[split:].max(), 0.0), max((-side[:split]).max(), 0.0))
        if min(pair) > min(best):
            best = pair
    return best


def main():
    data = read_wrdata(run_folder() / DATA, [SWEEP, TOP, BOTTOM])
    q_high, q_low = lobes(data[SWEEP], data[TOP], data[BOTTOM])
    print(f"snm_q1_mv = {1e3 * q_high:.1f}")
    print(f"snm_q0_mv = {1e3 * q_low:.1f}")
    print(f"snm_mv = {1e3 * min(q_high, q_low):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"snm: {error}")
