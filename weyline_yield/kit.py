import math

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def threshold_sigma(model, width, length):
    """Threshold mismatch sigma in volts of one device, W and L in um."""
    if width <= 0 or length <= 0:
        raise ValueError(f"device size must be positive, got W={width} L={length}")
    area = width * length
    if model == PFET:
        return 5.856e-3 / math.sqrt(area)
    if model == NFET:
        return (3.356e-3 / math.sqrt(area)
                * (0.992 + 0.064 / length)
                * (0.965 + 0.245 / width)
                * (0.999 + 0.056 / area))
    raise ValueError(f"no mismatch formula for model {model}")
