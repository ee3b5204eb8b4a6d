"""make lock's VCTRL preset"""

import pytest

from measure import loopdeck

TARGET = 3.2e9


def test_preset_on_a_known_line():
    # 250 MHz/V through (0.90 V, 3.2025 GHz): the target sits 10 mV lower
    points = [(0.90, 3.2025e9), (1.00, 3.2275e9)]
    vctrl, slope = loopdeck.preset_for(points, TARGET, 0.5, 1.35)
    assert vctrl == pytest.approx(0.89, abs=1e-6)
    assert slope == pytest.approx(250e6, rel=1e-9)


def test_preset_uses_the_two_points_nearest_the_target_in_either_order():
    # a far point with another gain must not set the line, whichever order the points come in
    near = [(0.88, 3.1975e9), (0.90, 3.2025e9)]
    far = (1.10, 3.30e9)
    for points in (near + [far], [far] + near[::-1]):
        vctrl, slope = loopdeck.preset_for(points, TARGET, 0.5, 1.35)
        assert vctrl == pytest.approx(0.89, abs=1e-6)
        assert slope == pytest.approx(250e6, rel=1e-9)


def test_preset_follows_the_read_vctrl_not_the_preset():
    # the same frequencies read 15 mV higher move the preset up by 15 mV
    base, _ = loopdeck.preset_for([(0.90, 3.2025e9), (1.00, 3.2275e9)], TARGET, 0.5, 1.35)
    moved, _ = loopdeck.preset_for([(0.915, 3.2025e9), (1.015, 3.2275e9)], TARGET, 0.5, 1.35)
    assert moved - base == pytest.approx(0.015, abs=1e-6)


def test_preset_is_held_in_the_window():
    vctrl, _ = loopdeck.preset_for([(0.90, 3.35e9), (1.00, 3.375e9)], TARGET, 0.5, 1.35)
    assert vctrl == 0.5


@pytest.mark.parametrize("points", [
    [(0.90, 3.2e9)],
    [(0.90, 3.2e9), (0.90, 3.21e9)],
    [(0.90, 3.21e9), (1.00, 3.20e9)],
])
def test_preset_refuses_too_few_points_or_no_gain(points):
    with pytest.raises(ValueError):
        loopdeck.preset_for(points, TARGET, 0.5, 1.35)
