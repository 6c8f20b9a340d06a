import numpy as np
import pytest

from gaito import search_tt

LOG = """target_count = 114
window_0_open_ns = 4.145
count_0 = 116
count_0 = 117
pin_band = 3
"""


def test_figures_keep_the_last_value_of_each_name():
    found = search_tt.figures(LOG)
    assert found["target_count"] == "114"
    assert found["count_0"] == "117"
    assert found["pin_band"] == "3"


def test_deck_parameters_keep_the_last_definition():
    deck = ".param bandlogic=0\n.param bandlogic=1 target_ghz=14.19 stop_ns=77\n.param refns=0.25 divide=2\n"
    found = search_tt.parameters(deck)
    assert found == {"bandlogic": 1.0, "target_ghz": 14.19, "stop_ns": 77.0, "refns": 0.25, "divide": 2.0}


def test_window_mean_of_a_ramp_and_a_step():
    t = np.linspace(0.0, 10e-9, 1001)
    assert search_tt.window_mean(t, t * 1e9, 2e-9, 6e-9) == pytest.approx(4.0)
    step = np.where(t < 5e-9, 0.2, 0.8)
    assert search_tt.window_mean(t, step, 4e-9, 8e-9) == pytest.approx(0.65, abs=0.01)
    assert search_tt.window_mean(t, step, 6e-9, 4e-9 + 4e-9) == pytest.approx(0.8)


def test_nearest_band_by_carrier():
    assert search_tt.nearest({0: 14.47e9, 1: 14.19e9, 2: 13.91e9, 3: 13.64e9}, 14.0) == 2
    assert search_tt.nearest({0: 13.64e9, 1: 13.91e9, 2: 14.19e9, 3: 14.47e9}, 14.0) == 1
