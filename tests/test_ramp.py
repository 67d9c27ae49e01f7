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
