import math

ARRAY_BITS = 16 * 256

# hold fails in either lobe and write in either data direction, read in one way only
MIRROR_REGIONS = {"hold": 2, "write": 2, "read": 1}


def tail(radius):
    """Upper tail probability Q of the standard normal distribution."""
    return 0.5 * math.erfc(radius / math.sqrt(2.0))


def fail_fraction(sigmas):
    """Cell fail fraction from the zero-margin radius of each mode."""
    missing = set(MIRROR_REGIONS) - set(sigmas)
    if missing:
        raise ValueError(f"no zero-margin radius for {', '.join(sorted(missing))}")
    return sum(MIRROR_REGIONS[mode] * tail(sigmas[mode]) for mode in MIRROR_REGIONS)


# Poisson array yield, Equation 7 of "SRAM Cell Optimization for Low AVT Transistors"
def array_yield_pct(fraction, bits=ARRAY_BITS):
    return 100.0 * math.exp(-bits * fraction)
