import math

import numpy as np

from . import curves, stats
from .points import scale_to_radius

TARGET_SIGMA = 5.0
RAYS = {"hold": 4, "write": 4, "read": 3}
FINE_POINTS = 11
TARGET_YIELD = 0.99


class SearchError(Exception):
    pass


def factorial_margins(mode, radius, run_name):
    rows = scale_to_radius(mode.levels, radius) * mode.sigmas
    return mode.margins(rows, run_name, keep=RAYS[mode.name])


def worst_directions(levels, margins, count):
    order = np.argsort(margins, kind="stable")[:count]
    return levels[order] / np.linalg.norm(levels[order], axis=1)[:, None]


def ray_margins(mode, directions, radii, run_name):
    """Worst margin over the directions at each radius, and whether it is only a bound."""
    rows = np.array([radius * direction * mode.sigmas for direction in directions for radius in radii])
    radius_of_row = np.tile(np.arange(len(radii)), len(directions))
    margins = mode.margins(rows, run_name, groups=radius_of_row, keep=1).reshape(len(directions), len(radii))
    bounds = np.asarray(mode.bounds, dtype=bool).reshape(len(directions), len(radii))
    worst = margins.argmin(axis=0)
    columns = np.arange(len(radii))
    return margins[worst, columns], bounds[worst, columns]


def zero_radius(mode, directions, run_name):
    """Radius at which the worst margin along the directions first reaches zero.

    Coarse batches of radii run one after another until one brackets the zero, then a fine
    grid inside the bracket gives the answer by linear interpolation.
    """
    radii, margins, bounds = np.empty(0), np.empty(0), np.empty(0, dtype=bool)
    for index, batch in enumerate(mode.batches):
        found, found_bounds = ray_margins(mode, directions, batch, f"{run_name}_coarse{index}")
        radii, margins = np.concatenate([radii, batch]), np.concatenate([margins, found])
        bounds = np.concatenate([bounds, found_bounds])
        below = np.nonzero(margins <= mode.zero)[0]
        if below.size:
            break
    else:
        raise SearchError(f"{mode.name} margin stays above zero out to {radii[-1]:.0f} sigma, "
                          "so its zero-margin radius is undecided")
    stop = below[0]
    if stop == 0:
        return 0.0
    fine = np.linspace(radii[stop - 1], radii[stop], FINE_POINTS)
    inner, inner_bounds = ray_margins(mode, directions, fine[1:-1], f"{run_name}_fine")
    fine_margins = np.concatenate([[margins[stop - 1]], inner, [margins[stop]]])
    fine_bounds = np.concatenate([[bounds[stop - 1]], inner_bounds, [bounds[stop]]])
    below = np.nonzero(fine_margins <= mode.zero)[0]
    if below.size == 0 or below[0] == 0:
        raise SearchError(f"{mode.name} margin has no zero between {fine[0]:.1f} and {fine[-1]:.1f} sigma "
                          "on the fine grid, although the coarse grid found one")
    # a bound is less negative than the margin, so interpolating to it would overstate the radius
    if fine_bounds[below[0]]:
        return float(fine[below[0] - 1])
    return curves.first_crossing(fine, fine_margins - mode.zero)


def describe(mode, levels, index):
    shifts = scale_to_radius(levels[index], TARGET_SIGMA)[0]
    return " ".join(f"{device.name}{shift:+.2f}" for device, shift in zip(mode.devices, shifts))


def factorial(modes):
    """Figures of the factorial bench, in print order, and notes for the log."""
    figures, sigmas, notes = {}, {}, []
    units = {"hold": ("hold_snm_mv", 1e3), "write": ("write_margin_mv", 1e3), "read": ("read_margin_ns", 1e9)}
    for mode in modes:
        margins = factorial_margins(mode, TARGET_SIGMA, f"{mode.name}_factorial")
        index, value = curves.worst(margins)
        name, scale = units[mode.name]
        figures[name] = value * scale
        notes.append(f"{mode.name}: worst of {len(margins)} points at {TARGET_SIGMA:g} sigma is "
                     f"{value * scale:.4g} ({describe(mode, mode.levels, index)} sigma)")
        if mode.bounds[index]:
            notes.append(f"{name} is only a bound, and the true margin is lower")
        directions = worst_directions(mode.levels, margins, RAYS[mode.name])
        sigmas[mode.name] = zero_radius(mode, directions, f"{mode.name}_search")
    for mode in modes:
        figures[f"{mode.name}_sigma"] = sigmas[mode.name]
    fraction = stats.fail_fraction(sigmas)
    figures["fail_fraction"] = fraction
    figures["yield_pct"] = stats.array_yield_pct(fraction)
    return figures, notes


def target_radius(target=TARGET_YIELD, regions=None, iterations=80):
    """Radius that gives the target array yield when every one of the regions fails there.

    By default the regions are those of every mode, which is the radius at which the modes tie.
    """
    regions = sum(stats.MIRROR_REGIONS.values()) if regions is None else regions
    fraction = -math.log(target) / stats.ARRAY_BITS / regions
    low, high = 0.0, 40.0
    for _ in range(iterations):
        middle = (low + high) / 2
        if stats.tail(middle) > fraction:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def supply_at_zero(supplies, margins, bounds=None):
    """Lowest supply above which the margin stays positive, and whether it is only a bound.

    The crossing above the highest failing supply comes from a quadratic through three neighbouring
    supplies, or from a straight line where the quadratic has no root between them. Returns None
    when the margin is positive at every supply.
    """
    supplies, margins = np.asarray(supplies, dtype=float), np.asarray(margins, dtype=float)
    bounds = np.zeros(margins.shape, dtype=bool) if bounds is None else np.asarray(bounds, dtype=bool)
    if (supplies.ndim != 1 or supplies.size < 3 or margins.shape != supplies.shape
            or bounds.shape != supplies.shape or np.any(np.diff(supplies) <= 0)):
        raise SearchError("Vmin needs margins at three or more rising supplies")
    if not np.all(np.isfinite(margins)):
        raise SearchError("Vmin needs finite margins")
    if np.all(margins > 0):
        return None
    if margins[-1] <= 0:
        raise SearchError(f"margin is not positive even at {supplies[-1]:g} V")
    index = int(np.nonzero(margins <= 0)[0][-1])
    low, high = supplies[index], supplies[index + 1]

    # the true margin lies below a bound, so a line to it would put the crossing too low
    if bounds[index]:
        return float(high), True
    first = min(max(index - 1, 0), supplies.size - 3)
    chosen = slice(first, first + 3)
    roots = []
    if not np.any(bounds[chosen]):
        coefficients = np.polyfit(supplies[chosen], margins[chosen], 2)
        roots = [root.real for root in np.roots(coefficients)
                 if abs(root.imag) < 1e-12 and low - 1e-12 <= root.real <= high + 1e-12]
    if not roots:
        return float(low + (high - low) * (-margins[index]) / (margins[index + 1] - margins[index])), False
    return float(max(roots)), False


def vmin_figures(supplies, worst, bounds):
    """Vmin of each mode and of the cell, in print order, and notes for the log.

    worst and bounds map each mode to its worst margin less its zero at each supply, and whether
    that margin is only a bound.
    """
    figures, notes = {}, []
    for name, margins in worst.items():
        found = supply_at_zero(supplies, margins, bounds[name])
        if found is None:
            figures[f"vmin_{name}_v"] = float(supplies[0])
            notes.append(f"{name}: margin positive at every supply down to {supplies[0]:g} V, so vmin_{name}_v "
                         "is that supply, a bound")
            continue
        figures[f"vmin_{name}_v"], bound = found
        if bound:
            notes.append(f"{name}: the failing margin next below {found[0]:g} V is only a bound, so "
                         f"vmin_{name}_v is taken at that supply")
    names = list(figures)
    figures["vmin_v"] = max(figures[name] for name in names)
    return figures, notes


def vmin_caveat():
    return (f"vmin_v is a bound that errs high: every mode is held at {target_radius():.2f} sigma, where the "
            f"three modes tie, while a mode that dominates needs only {target_radius(regions=2):.2f} sigma "
            f"(hold or write) or {target_radius(regions=1):.2f} sigma (read)")
