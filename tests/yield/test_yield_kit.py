import pytest

from weyline_yield import kit


@pytest.mark.parametrize("model, width, length, millivolts", [
    (kit.NFET, 0.42, 0.15, 55.4),
    (kit.NFET, 1.0, 0.3, 10.6),
    (kit.PFET, 0.42, 0.5, 12.78),
    (kit.PFET, 0.42, 0.15, 23.36),
])
def test_sigma_known_sizes(model, width, length, millivolts):
    assert kit.threshold_sigma(model, width, length) * 1e3 == pytest.approx(millivolts, rel=0.01)


def test_sigma_falls_with_area():
    small = kit.threshold_sigma(kit.NFET, 0.5, 0.3)
    large = kit.threshold_sigma(kit.NFET, 2.0, 0.3)
    assert large < small / 2


def test_sigma_rejects_unknown_model_and_size():
    with pytest.raises(ValueError, match="no mismatch formula"):
        kit.threshold_sigma("sky130_fd_pr__nfet_g5v0d10v5", 1.0, 0.5)
    with pytest.raises(ValueError, match="positive"):
        kit.threshold_sigma(kit.NFET, 0.0, 0.3)
