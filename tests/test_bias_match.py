import math

import pytest

from alkvern import bias_match
from alkvern.bias_match import MatchError


def readings(start_n, stop_n, start_p, stop_p):
    found = {}
    for stage in range(bias_match.STAGES):
        found[f"vn_start{stage}"], found[f"vn_stop{stage}"] = start_n, stop_n
        found[f"vp_start{stage}"], found[f"vp_stop{stage}"] = -start_p, -stop_p
    return found


def test_spread_of_known_values():
    assert bias_match.spread([1.0, 2.0, 3.0]) == pytest.approx(0.5)
    assert bias_match.spread([2.0, 2.0]) == 0


def test_spread_needs_two_finite_values():
    with pytest.raises(MatchError):
        bias_match.spread([1.0])
    with pytest.raises(MatchError):
        bias_match.spread([1.0, math.nan])


def test_ratios_are_start_over_stop_on_each_side():
    ratios = bias_match.line_ratios(readings(2e-5, 1e-5, 1e-5, 4e-5))
    assert ratios == {"n": pytest.approx(2.0), "p": pytest.approx(0.25)}
    swapped = bias_match.line_ratios(readings(1e-5, 2e-5, 4e-5, 1e-5))
    assert swapped == {"n": pytest.approx(0.5), "p": pytest.approx(4.0)}


def test_ratio_averages_the_stages():
    found = readings(1e-5, 1e-5, 1e-5, 1e-5)
    found["vn_start0"] = 1e-5 * (1 + bias_match.STAGES)
    assert bias_match.line_ratios(found)["n"] == pytest.approx(2.0)


def test_missing_or_zero_current_fails():
    found = readings(1e-5, 1e-5, 1e-5, 1e-5)
    del found["vp_stop3"]
    with pytest.raises(MatchError):
        bias_match.line_ratios(found)
    found = readings(1e-5, 0.0, 1e-5, 1e-5)
    with pytest.raises(MatchError):
        bias_match.line_ratios(found)


def test_currents_read_from_the_op_print():
    text = "vn_start0#branch                 = -1.234000e-05\nnot a current\nv(vbn_start) = 0.6\n"
    assert bias_match.currents(text) == {"vn_start0": pytest.approx(-1.234e-5)}
