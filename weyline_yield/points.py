import itertools

import numpy as np

# stratified factorial points after "SRAM Cell Optimization for Low AVT Transistors" (Clark, Leshner
# and Tien), Sections 3.2 and 3.3, each scaled to the cell sigma as in Equation 6


def factorial_levels(count):
    """Every combination of -1, 0 and 1 over count devices, the all-zero one left out."""
    rows = [row for row in itertools.product((-1, 0, 1), repeat=count) if any(row)]
    return np.array(rows, dtype=float)


def scale_to_radius(levels, radius):
    """Scale each row so that its length in sigma units equals radius."""
    levels = np.atleast_2d(np.asarray(levels, dtype=float))
    norms = np.linalg.norm(levels, axis=1)
    if np.any(norms == 0):
        raise ValueError("a factorial point with no shift has no direction")
    return levels * (radius / norms)[:, None]
