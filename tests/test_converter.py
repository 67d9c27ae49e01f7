import os

import numpy as np
import pytest

from alkvern import converter
from alkvern.converter import ConverterError

VDD = 1.8
LEVEL = VDD / 2
NS = 1e-9


def square(time, *spans):
    signal = np.zeros_like(time)
    for start, stop in spans:
        signal[(time >= start * NS) & (time < stop * NS)] = VDD
    return signal


def test_extremes_over_the_window_only():
    time = np.linspace(0, 100 * NS, 1001)
    signal = np.where(time < 20 * NS, -0.3, 0.5 + 0.01 * time / NS)
    assert converter.extremes(time, signal, 30 * NS, 60 * NS) == pytest.approx((0.8, 1.1))
    assert converter.extremes(time, -signal, 30 * NS, 60 * NS) == pytest.approx((-1.1, -0.8))
    assert converter.extremes(time, signal, 0, 100 * NS) == pytest.approx((-0.3, 1.5))


def test_extremes_refuse_bad_windows_and_values():
    time = np.linspace(0, 100 * NS, 101)
    signal = np.ones_like(time)
    for start, stop in ((50 * NS, 40 * NS), (-1 * NS, 50 * NS), (50 * NS, 101 * NS)):
        with pytest.raises(ConverterError):
            converter.extremes(time, signal, start, stop)
    signal[60] = np.nan
    with pytest.raises(ConverterError):
        converter.extremes(time, signal, 50 * NS, 70 * NS)


def test_arm_margins_from_the_last_pulse_before_each_arm():
    time = np.linspace(0, 1000 * NS, 100001)
    arm = square(time, (200, 400), (700, 900))
    # pulses 30 ns and 6 ns before the first arm, one 12 ns before the second
    cmp = square(time, (100, 170), (190, 194), (300, 420), (600, 688))
    margins = converter.arm_margins(time, cmp, arm, LEVEL, 150 * NS)
    assert margins == pytest.approx([6.0 * NS, 12.0 * NS], abs=0.02 * NS)
    swapped = square(time, (100, 188), (300, 420), (600, 694))
    assert converter.arm_margins(time, swapped, arm, LEVEL, 150 * NS) == pytest.approx([12.0 * NS, 6.0 * NS],
                                                                                     abs=0.02 * NS)


def test_arm_margin_zero_when_high_at_arm_and_whole_search_when_quiet():
    time = np.linspace(0, 1000 * NS, 100001)
    arm = square(time, (200, 400), (700, 900))
    cmp = square(time, (150, 250))
    assert converter.arm_margins(time, cmp, arm, LEVEL, 100 * NS) == pytest.approx([0.0, 300 * NS], abs=0.02 * NS)


def test_arm_margins_refuse_missing_arm_and_short_run():
    time = np.linspace(0, 1000 * NS, 1001)
    with pytest.raises(ConverterError):
        converter.arm_margins(time, np.zeros_like(time), np.zeros_like(time), LEVEL, 100 * NS)
    with pytest.raises(ConverterError):
        converter.arm_margins(time, np.zeros_like(time), square(time, (50, 300)), LEVEL, 100 * NS)


def test_trips_take_the_first_rise_inside_each_arm_window():
    time = np.linspace(0, 1000 * NS, 100001)
    arm = square(time, (200, 400), (700, 900))
    cmp = square(time, (150, 160), (250, 260), (300, 320), (910, 950))
    found = converter.trips(time, cmp, arm, LEVEL)
    assert found[0] == pytest.approx(250 * NS, abs=0.02 * NS)
    assert found[1] is None


def test_vcm_shifts_keep_their_sign():
    time = np.linspace(0, 1000 * NS, 100001)
    az = square(time, (0, 150), (500, 650))
    arm = square(time, (200, 400), (700, 900))
    cmp = square(time, (250, 260), (800, 810))
    vcm = 1.2 + np.where(time > 220 * NS, 0.4e-3, 0.0) - np.where(time > 700 * NS, 0.7e-3, 0.0)
    shifts = converter.vcm_shifts(time, vcm, az, cmp, arm, LEVEL)
    assert shifts == pytest.approx([0.4e-3, -0.7e-3], abs=1e-6)


def test_vcm_shifts_need_an_az_fall():
    time = np.linspace(0, 1000 * NS, 10001)
    arm = square(time, (200, 400))
    cmp = square(time, (250, 260))
    with pytest.raises(ConverterError):
        converter.vcm_shifts(time, np.ones_like(time), np.zeros_like(time), cmp, arm, LEVEL)


def frame_table(top):
    start = converter.frame_start_ns()
    time = np.linspace(0, (start + 1200) * NS, 200001)
    table = {"time": time, "v(xcore.top)": top(time), "v(xcore.vcm)": np.full_like(time, 1.224)}
    table["v(az)"] = square(time, (0, start + 150))
    table["v(arm)"] = square(time, (start + 180, start + 500))
    table["v(xcore.cmp)"] = square(time, (start + 165, start + 170), (start + 400, start + 430))
    return table, [(900, 500, start + 1000)]


def test_wave_figures_of_a_frame():
    start = converter.frame_start_ns()
    table, conversions = frame_table(lambda time: np.where(time > (start + 300) * NS, 1.7, 0.05)
                                     - np.where(time > (start + 1100) * NS, 1.0, 0.0))
    table["v(xcore.top)"][time_index(table, start - 10)] = -0.5
    figures = converter.wave_figures(table, conversions, VDD)
    assert figures["top_min_v"] == pytest.approx(0.05)
    assert figures["top_max_v"] == pytest.approx(1.7)
    assert figures["top_headroom_v"] == pytest.approx(0.1)
    assert figures["arm_margin_ns"] == pytest.approx(10.0, abs=0.05)
    assert figures["trips_ns"][0] == pytest.approx(start + 400, abs=0.05)


def test_wave_figures_refuse_frames_without_a_trip():
    start = converter.frame_start_ns()
    table, conversions = frame_table(lambda time: np.full_like(time, 0.5))
    table["v(xcore.cmp)"] = np.zeros_like(table["time"])
    with pytest.raises(ConverterError):
        converter.wave_figures(table, conversions, VDD)
    table.pop("v(xcore.cmp)")
    with pytest.raises(ConverterError):
        converter.wave_figures(table, conversions, VDD)


def time_index(table, when_ns):
    return int(np.searchsorted(table["time"], when_ns * NS))


def test_wave_figures_leave_out_frames_beyond_the_span():
    start = converter.frame_start_ns()
    table, _ = frame_table(lambda time: np.where(time > (start + 600) * NS, -0.4, 0.3))
    conversions = [(900, 500, start + 500), (4095, 1023, start + 1000)]
    figures = converter.wave_figures(table, conversions, VDD, outside=(1,))
    assert figures["top_min_v"] == pytest.approx(0.3)
    assert converter.wave_figures(table, conversions, VDD)["top_min_v"] == pytest.approx(-0.4)
    with pytest.raises(ConverterError):
        converter.wave_figures(table, conversions, VDD, outside=(0, 1))


def test_power_window_of_a_named_frame():
    conversions = [(1, 1, 4026.0), (2, 2, 5026.0), (3, 3, 6026.0), (4, 4, 7026.0), (5, 5, 8026.0)]
    assert converter.power_window(conversions, 3) == (6026.0, 7026.0)
    assert converter.power_window(conversions) == (6026.0, 7026.0)
    assert converter.power_window(conversions, 1) == (4026.0, 5026.0)
    with pytest.raises(ConverterError):
        converter.power_window(conversions, 0)
    with pytest.raises(ConverterError):
        converter.power_window(conversions[:2] + [(3, 3, 6500.0)], 2)


def test_drift_keeps_the_tt_words_and_restores_the_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    seen = []

    def fake_convert(volts, folder, codes, **settings):
        assert codes == (12, 11)
        return {"stop_code": 12, "ramp_code": 11, "offset": 416, "gain": 4917, "data": [51, 973, 102, 512, 922]}

    def fake_run(volts, stop_code, ramp_code, folder, **settings):
        seen.append((os.environ.get("SIGNOFF_VDD"), os.environ.get("SIGNOFF_TEMP"), stop_code, ramp_code))
        if os.environ.get("SIGNOFF_TEMP") == "85":
            raise ConverterError("no conversions")
        return [(100, 0, 0.0), (500, 0, 0.0), (900, 0, 0.0)], 0.1, 0.3, {}, {}

    monkeypatch.setattr(converter, "convert", fake_convert)
    monkeypatch.setattr(converter, "run", fake_run)
    monkeypatch.setattr(converter.trim, "corrected", lambda raws, offset, gain, folder: [104, 511, 919])
    lines, whole = converter.drift(tmp_path, (12, 11))
    assert seen == [("1.62", "25", 12, 11), ("1.98", "25", 12, 11), (None, "-40", 12, 11), (None, "85", 12, 11)]
    assert "SIGNOFF_VDD" not in os.environ and os.environ["SIGNOFF_TEMP"] == "25"
    assert not whole
    assert "tt: data 102 512 922, error +0 +0 +0 LSB" in lines
    assert "1.62 V: data 104 511 919, error +2 -1 -3 LSB" in lines
    assert any(line.startswith("85 C: failed") for line in lines)


def test_drift_refuses_to_run_under_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    with pytest.raises(ConverterError):
        converter.drift(tmp_path)


def test_agreement_is_the_largest_difference_either_way():
    assert converter.agreement_lsb([102, 512, 921], [102, 514, 922]) == 2
    assert converter.agreement_lsb([102, 514, 922], [102, 512, 921]) == 2
    assert converter.agreement_lsb([105, 512, 921], [102, 512, 921]) == 3
    with pytest.raises(ConverterError):
        converter.agreement_lsb([102, 512], [102, 512, 921])
    with pytest.raises(ConverterError):
        converter.agreement_lsb([], [])


def test_mismatch_sample_only_for_a_seed_other_than_zero(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert not converter.mismatch_sample()
    for seed, sample in (("", False), ("0", False), ("3", True), ("1", True)):
        monkeypatch.setenv("SIGNOFF_SEED", seed)
        assert converter.mismatch_sample() is sample


def test_plan_keeps_the_input_above_the_span_out_of_the_figures():
    frames = converter.plan(VDD, False)
    codes = [code for code, _ in frames.codes]
    assert codes == [102, 512, 922]
    assert frames.volts[2] == pytest.approx(1.7)
    assert [frames.volts[index] for index in frames.agreement] == [value for _, value in frames.codes]
    assert [frames.names[index] for index in frames.outside] == ["above"]
    assert frames.names[frames.power_frame] == "50"
    assert frames.coded([51, 973, 101, 512, 1023, 921]) == [101, 512, 921]


def test_plan_of_a_sample_converts_midscale_alone():
    frames = converter.plan(VDD, True)
    assert frames.names == ("5", "95", "50") and len(frames.volts) == 1
    assert [code for code, _ in frames.codes] == [512]
    assert frames.agreement == () and frames.outside == ()
    assert frames.names[frames.power_frame] == "95"
    assert frames.coded([51, 973, 514]) == [514]
    assert frames.coded([973, 51, 498]) == [498]
    with pytest.raises(ConverterError):
        frames.coded([51, 973])
    with pytest.raises(ConverterError):
        converter.plan(VDD, False).coded([51, 973, 101, 514, 920])


def test_supplies_start_from_zero(tmp_path):
    text = converter.body([0.5], 6, 11, tmp_path / "logic.vvp", tmp_path / "cells.spice")
    for name in ("vdd", "vbench"):
        line = next(line for line in text.split("\n") if line.startswith(f"{name} "))
        assert line == f"{name} {name} 0 pwl(0 0 {converter.SUPPLY_RAMP_NS}n {{vdd}})"
    assert converter.SUPPLY_RAMP_NS < 10.0


RUSAGE = """Total iterations = 912345
Transient iterations = 812345
Accepted timepoints = 301234
Rejected timepoints = 1201
Total analysis time (seconds) = 905.5
Transient analysis time = 880.25
Transient load time = 610.5
Transient iterations for the last time point = 3"""


def test_usage_reads_the_transient_lines_only():
    found = converter.usage(RUSAGE)
    assert found == {"points": 301234, "rejected": 1201, "iterations": 812345, "transient_s": 880.25, "load_s": 610.5}


def test_usage_refuses_missing_and_garbled_lines():
    with pytest.raises(ConverterError):
        converter.usage(RUSAGE.replace("Accepted timepoints = 301234", ""))
    with pytest.raises(ConverterError):
        converter.usage(RUSAGE.replace("610.5", "n/a"))
    with pytest.raises(ConverterError):
        converter.usage("")


def test_point_rates_split_the_wait_from_the_frames():
    start = converter.frame_start_ns()
    wait = np.linspace(0, start, 3000, endpoint=False)
    frames = np.linspace(start, start + 2000, 8000, endpoint=False)
    time = np.concatenate([wait, frames, [start + 2000, start + 2100]]) * NS
    conversions = [(0, 0, start + 1000), (0, 0, start + 2000)]
    rates = converter.point_rates(time, conversions)
    assert rates["wait_points_per_us"] == pytest.approx(3000 / start * 1e3)
    assert rates["frame_points_per_us"] == pytest.approx(4000)
    with pytest.raises(ConverterError):
        converter.point_rates(time[:3000], conversions)
    with pytest.raises(ConverterError):
        converter.point_rates(time, [])
