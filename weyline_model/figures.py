import math

from .terms import NAMES

# RWL at its slope between half supply and 0.9 vdd reaches the supply after
# 1.25 times that rise
RAMP = 1.25


def t_charge(values, supply):
    """Time for the read current less the keeper's to take RBL from the supply to the trip point, in ns."""
    current = values["i_read"] - values["i_keeper"]
    if current <= 0:
        return math.inf
    return values["c_rbl"] * (supply - values["v_trip"]) / current


def t_rbl(values, supply):
    """RBL fall from RWL at half supply to the trip point, in ns, as the model takes it.

    The read current grows linearly while RWL climbs from half supply to the supply, and is whole
    after that; a bitline that trips before RWL is up does so on the ramp.
    """
    charge = t_charge(values, supply)
    ramp = RAMP * values["t_rwl_rise"]
    if charge >= ramp / 2:
        return ramp / 2 + charge
    return math.sqrt(2 * ramp * charge)


def model_terms(values, supply):
    """Every term of the model in ns: the parameters, and the bitline fall from its equation."""
    found = {name: values[name] for name in NAMES if name != "t_rbl"}
    found["t_rbl"] = t_rbl(values, supply)
    return found


def model_access(values, supply):
    """Read access of a 1 and of a 0, in ns, from the model's equations."""
    one = values["t_clk_wl"] + values["t_row"] + t_rbl(values, supply) + values["t_sense"]
    zero = values["t_clk_rd"] + values["t_latch"]
    return {1: one, 0: zero}


def error_pct(model, transistor):
    """The larger relative error over the two data values, in percent of the transistors' access."""
    errors = []
    for level in (0, 1):
        if level not in model or level not in transistor:
            raise ValueError(f"no access of a {level} to compare")
        if not transistor[level] > 0:
            raise ValueError(f"transistor access of a {level} is {transistor[level]}, not positive")
        errors.append(abs(model[level] - transistor[level]) / transistor[level] * 100)
    return max(errors)


def term_errors(model, transistor):
    """Each term's error in percent of the same interval in the transistor run.

    A term that the transistor run could not time, or whose interval there is not positive, has
    no relative error, and counts as infinite.
    """
    unknown = sorted(set(transistor) - set(model))
    if unknown:
        raise ValueError(f"the model has no term {', '.join(unknown)}")
    errors = {}
    for name, value in model.items():
        measured = transistor.get(name)
        errors[name] = abs(value - measured) / measured * 100 if measured and measured > 0 else math.inf
    return errors


def lines(figures):
    return [f"{name} = {value:.6g}" for name, value in figures.items()]
