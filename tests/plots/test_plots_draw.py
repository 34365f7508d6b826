import os

import matplotlib.image
import numpy as np
import pytest

from weyline_yield import curves

SUPPLY = 1.2
LARGEST_PNG = 60_000


def written(path):
    assert os.path.getsize(path) < LARGEST_PNG
    height, width = matplotlib.image.imread(path).shape[:2]
    assert (width, height) == (600, 400)


def inverter(sweep, threshold, width=0.01):
    return SUPPLY / (1 + np.exp((sweep - threshold) / width))


def butterfly(threshold_qb, threshold_q, label):
    sweep = np.linspace(0, SUPPLY, 401)
    out_qb, out_q = inverter(sweep, threshold_qb), inverter(sweep, threshold_q)
    return {"sweep": sweep, "out_qb": out_qb, "out_q": out_q, "lobes": curves.butterfly_lobes(sweep, out_qb, out_q),
            "label": label}


def test_read_access(plots, tmp_path):
    series = [{"corner": corner, "temp": temp, "supplies": [1.2, 1.5, 1.8], "access_ns": access}
              for corner, temp, access in (("tt", 25, [3.3, 1.7, 1.2]), ("ss", 0, [4.7, 2.4, 1.6]))]
    written(plots.draw_read_access(series, 8.0, str(tmp_path / "read_access.png")))


def test_squares_match_the_sampler(plots):
    point = butterfly(0.55, 0.65, "made up")
    squares = plots.largest_square(point["sweep"], point["out_qb"], point["out_q"])
    assert [side for _, _, side in squares] == pytest.approx(point["lobes"], abs=1e-6)


def test_butterfly(plots, tmp_path):
    points = [butterfly(0.6, 0.6, "nominal"), butterfly(0.5, 0.65, "shifted")]
    written(plots.draw_butterfly(points, "made up, tt, 1.2 V, 25 C", str(tmp_path / "butterfly.png")))


def test_write(plots, tmp_path):
    bitline = np.linspace(SUPPLY, -0.1, 131)
    points = [{"bitline": bitline, "difference": np.where(bitline > flip, SUPPLY, -SUPPLY), "flip": flip,
               "side": "xone", "label": label} for flip, label in ((0.39, "nominal"), (0.31, "shifted"))]
    written(plots.draw_write(points, "made up, fs, 1.2 V, 0 C", str(tmp_path / "write.png")))


def test_shmoo(plots, case, tmp_path):
    rows = plots.read_shmoo(case("shmoo.csv"))
    written(plots.draw_shmoo(rows, {"tt": 25, "ss": 0, "ff": 70}, str(tmp_path / "shmoo.png")))
