# ============================================================================
# test_worst.py
# Worst picks over unequal figures in both orders
# ============================================================================
import math

import numpy as np
import pytest

from caspian.worst import WorstError, highest, lowest, worst_bandwidth, worst_sinad, worst_thd

THD = [("tt", -66.2), ("ss_cold", -61.5)]
BANDWIDTH = [("tt", 2.4e8), ("ss_cold", 1.6e8)]
SINAD = [("sample 3", 57.1), ("sample 4", 61.0)]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_thd_is_highest(order):
    assert worst_thd(THD[::order]) == ("ss_cold", -61.5)
    assert worst_thd(dict(THD[::order])) == ("ss_cold", -61.5)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_bandwidth_is_lowest(order):
    assert worst_bandwidth(BANDWIDTH[::order]) == ("ss_cold", 1.6e8)
    assert worst_bandwidth(dict(BANDWIDTH[::order])) == ("ss_cold", 1.6e8)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sinad_is_lowest(order):
    assert worst_sinad(SINAD[::order]) == ("sample 3", 57.1)


@pytest.mark.parametrize("order", [1, -1])
def test_plain_picks(order):
    figures = [("a", np.float64(-2.0)), ("b", 3), ("c", 1.5)][::order]
    assert highest(figures) == ("b", 3)
    assert lowest(figures) == ("a", -2.0)


@pytest.mark.parametrize("pick", [worst_thd, worst_bandwidth, worst_sinad])
@pytest.mark.parametrize("figures", [[], {}, [("tt", -65.0), ("ss_hot", math.nan)],
                                     [("tt", np.nan), ("ss_hot", -65.0)], [("tt", None)]])
def test_nan_or_empty_raises(pick, figures):
    with pytest.raises(WorstError):
        pick(figures)
