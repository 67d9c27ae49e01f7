import pytest

from alkvern import ramp
from alkvern.ramp import TrimError


def linear(base, unit):
    return lambda code: base + unit * code


def test_search_finds_nearest_code():
    code, slope = ramp.search_code(linear(1.0, 0.05), target=1.86)
    assert code == 17
    assert slope == pytest.approx(1.85)
    code, slope = ramp.search_code(linear(1.0, 0.05), target=1.89)
    assert code == 18
    assert slope == pytest.approx(1.9)


def test_search_counts_runs():
    calls = []

    def slope_of(code):
        calls.append(code)
        return 1.0 + 0.05 * code

    ramp.search_code(slope_of, target=1.86)
    assert len(calls) == len(set(calls)) <= 7


def test_search_fails_on_end_codes():
    with pytest.raises(TrimError, match="end code 31"):
        ramp.search_code(linear(0.5, 0.01))
    with pytest.raises(TrimError, match="end code 0"):
        ramp.search_code(linear(2.5, 0.05))


def test_largest_step_picks_worst_in_either_order():
    assert ramp.largest_step_pct([10.0, 10.3, 10.5, 10.9]) == pytest.approx(100 * 0.4 / 10.5)
    assert ramp.largest_step_pct([10.0, 10.6, 10.8, 11.0]) == pytest.approx(6.0)


def test_largest_step_rejects_falling_or_missing_current():
    with pytest.raises(TrimError, match="falls from code 1 to 2"):
        ramp.largest_step_pct([10.0, 10.5, 10.4])
    with pytest.raises(TrimError):
        ramp.largest_step_pct([0.0, 1.0])
    with pytest.raises(TrimError):
        ramp.largest_step_pct([1.0])


def test_output_resistance():
    # 20 mV and 0.4 nA give 50 Mohm, whichever way the points are listed
    assert ramp.output_resistance((1.30, 1.32), (12.0004e-6, 12.0e-6)) == pytest.approx(50e6)
    assert ramp.output_resistance((1.32, 1.30), (12.0e-6, 12.0004e-6)) == pytest.approx(50e6)
    with pytest.raises(TrimError):
        ramp.output_resistance((1.3, 1.3), (1e-6, 2e-6))
    with pytest.raises(TrimError):
        ramp.output_resistance((1.3, 1.32), (1e-6, 1e-6))


def test_bench_fails_without_netlists(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(ramp.ngspice, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ramp.main() == 1
    assert "ramp bench failed" in capsys.readouterr().err


def ramp_points(slope, curve):
    """Crossings of a ramp whose time runs off the line by curve * (v - 5% level) * (v - 95% level)."""
    low, high = 0.25029, 1.15068
    levels = [0.30010, 0.50029, 0.70049, 0.90068, 1.10088]

    def when(volts):
        return volts / slope + curve * (volts - low) * (volts - high)

    return (low, when(low)), (high, when(high)), [(volts, when(volts)) for volts in levels]


def test_bow_of_a_straight_ramp_is_zero():
    assert ramp.bow_lsb(*ramp_points(1.875e6, 0.0)) == pytest.approx(0, abs=1e-9)


def test_bow_of_a_parabola():
    # 1 ns/V^2 gives -0.20267 ns at midscale, which is -0.3891 LSB at 1.875 V/us
    assert ramp.bow_lsb(*ramp_points(1.875e6, 1e-9)) == pytest.approx(-0.3891, abs=1e-3)
    assert ramp.bow_lsb(*ramp_points(1.875e6, -1e-9)) == pytest.approx(0.3891, abs=1e-3)
    assert ramp.bow_lsb(*ramp_points(0.9375e6, 1e-9)) == pytest.approx(-0.1946, abs=1e-3)


def test_bow_picks_the_larger_deviation_in_either_order():
    step = 1 / 1024 / 1.875e6
    low, high = (0.25, 0.0), (1.15, 0.9 / 1.875e6)
    inner = [(0.5, 0.25 / 1.875e6 + 0.3 * step), (0.7, 0.45 / 1.875e6 - 0.5 * step)]
    assert ramp.bow_lsb(low, high, inner) == pytest.approx(-0.5)
    assert ramp.bow_lsb(low, high, inner[::-1]) == pytest.approx(-0.5)
    inner = [(0.5, 0.25 / 1.875e6 + 0.6 * step), (0.7, 0.45 / 1.875e6 - 0.5 * step)]
    assert ramp.bow_lsb(low, high, inner[::-1]) == pytest.approx(0.6)


def test_bow_fails_on_a_missing_crossing():
    low, high, inner = ramp_points(1.875e6, 1e-9)
    with pytest.raises(TrimError, match="no crossing of 0.70049"):
        ramp.bow_lsb(low, high, inner[:2] + [(0.70049, None)] + inner[3:])
    with pytest.raises(TrimError, match="no crossing"):
        ramp.bow_lsb(low, (high[0], float("nan")), inner)
    with pytest.raises(TrimError, match="out of order"):
        ramp.bow_lsb(high, low, inner)
    with pytest.raises(TrimError):
        ramp.bow_lsb(low, high, [])
