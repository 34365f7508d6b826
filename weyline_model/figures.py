import math


def t_rbl(values, supply):
    """RBL fall from the supply to the trip point, in ns, as the model takes it."""
    current = values["i_read"] - values["i_keeper"]
    if current <= 0:
        return math.inf
    return values["c_rbl"] * (supply - values["v_trip"]) / current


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


def lines(figures):
    return [f"{name} = {value:.6g}" for name, value in figures.items()]
