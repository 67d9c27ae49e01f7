import math

import numpy as np
import pytest

from alkvern import vernier
from alkvern.measure import MeasureError

VDD = 1.8


class FakeLine:
    """A line whose F edges sit at offset + k * step(code), read the way the bench reads them."""

    def __init__(self, step_of_code, offset=-0.1):
        self.step_of_code, self.offset = step_of_code, offset
        self.frames = 0

    def edge(self, code, k):
        return self.offset + k * self.step_of_code(code)

    def run(self, frames):
        self.frames += len(frames)
        readings = []
        for interval, code, hold in frames:
            count = 1 + sum(1 for k in range(1, vernier.STAGES) if self.edge(code, k) < interval)
            readings.append((interval, count))
        return readings, None, None


def table_of(time, columns):
    return {"time": np.asarray(time, float), **{name: np.asarray(value, float) for name, value in columns.items()}}


def bits_for(count):
    """Port levels of t[17:0] with the first count latches passed; odd bits are inverted."""
    levels = {}
    for index in range(vernier.STAGES):
        passed = index < count
        levels[f"t{index}"] = VDD if passed != bool(index % 2) else 0.0
    return levels


def test_thermometer_counts_passed_latches():
    for count in (0, 1, 7, 18):
        time = np.array([0.0, 10.0])
        table = table_of(time, {name: [level, level] for name, level in bits_for(count).items()})
        assert vernier.thermometer(table, time, 5.0, VDD) == count


def test_thermometer_odd_bits_inverted():
    time = np.array([0.0, 10.0])
    # every bit high reads as only the even latches passed
    table = table_of(time, {f"t{index}": [VDD, VDD] for index in range(vernier.STAGES)})
    assert vernier.thermometer(table, time, 5.0, VDD) == 9


def test_thermometer_unresolved_bit_fails():
    time = np.array([0.0, 10.0])
    levels = bits_for(3)
    levels["t5"] = 0.9
    table = table_of(time, {name: [level, level] for name, level in levels.items()})
    with pytest.raises(MeasureError):
        vernier.thermometer(table, time, 5.0, VDD)


def test_frame_reading_interval_and_late_launch():
    time = np.arange(0.0, 60.0, 0.01)
    clock = np.where((time % 5.0) < 2.5, VDD, 0.0)
    start = 10.0
    # cmp rises 1.3 ns ahead of the edge at 20 ns; the stop follows that edge, F = 4
    cmp = np.where((time > 18.7) & (time < 27.0), VDD, 0.0)
    stop = np.where(time > 20.3, VDD, 0.0)
    levels = bits_for(4)
    columns = {"cmp": cmp, "clk": clock, "stop": stop}
    columns.update({name: np.full_like(time, level) for name, level in levels.items()})
    table = table_of(time * 1e-9, columns)
    table["time"] = time * 1e-9
    (interval, count, late, read, delay), = vernier.frame_readings(table, [start], [(1.3, 8, 0)], VDD)
    assert interval == pytest.approx(1.3, abs=0.02)
    assert count == 4 and late == 0
    assert delay == pytest.approx(0.3, abs=0.02)
    # the same stop one period later is a late launch
    stop = np.where(time > 25.3, VDD, 0.0)
    columns["stop"] = stop
    table = table_of(time * 1e-9, columns)
    (interval, count, late, read, delay), = vernier.frame_readings(table, [start], [(1.3, 8, 0)], VDD)
    assert late == 1


def test_frame_without_stop_fails():
    time = np.arange(0.0, 40.0, 0.01)
    columns = {"cmp": np.where(time > 18.7, VDD, 0.0), "clk": np.where((time % 5.0) < 2.5, VDD, 0.0),
               "stop": np.zeros_like(time)}
    columns.update({name: np.full_like(time, level) for name, level in bits_for(2).items()})
    with pytest.raises(MeasureError):
        vernier.frame_readings(table_of(time * 1e-9, columns), [10.0], [(1.3, 8, 0)], VDD)


def bounds_of(edges, half=0.005):
    return {k: (value - half, value + half) for k, value in edges.items()}


def test_span_and_least_step():
    edges = {k: 0.2 + 0.3 * (k - 1) for k in range(1, 17)}
    assert vernier.span_from_edges(edges) == pytest.approx(4.8)
    with pytest.raises(MeasureError):
        vernier.span_from_edges({1: 0.2, 16: 4.7})
    edges[5] += 0.1
    assert vernier.least_step(bounds_of(edges)) == pytest.approx(0.19)
    edges[5] -= 0.2
    assert vernier.least_step(bounds_of(edges)) == pytest.approx(0.19)
    edges[10] += 0.25
    assert vernier.least_step(bounds_of(edges)) == pytest.approx(0.04)
    with pytest.raises(MeasureError):
        vernier.span_from_edges({1: 0.2})


def test_least_step_of_an_empty_code_is_negative():
    # code 7 is never read: edges 7 and 8 share one bracket 20 ps wide
    edges = {k: 0.2 + 0.3 * (k - 1) for k in range(1, 17)}
    bounds = bounds_of(edges)
    bounds[7] = bounds[8] = (2.09, 2.11)
    assert vernier.least_step(bounds) == pytest.approx(-0.02)
    bounds = bounds_of(edges)
    bounds[11] = bounds[12] = (3.29, 3.31)
    bounds[3] = (0.79, 0.81)
    assert vernier.least_step(bounds) == pytest.approx(-0.02)


def test_least_step_refuses_an_inner_edge_outside_one_period():
    bounds = bounds_of({k: 0.2 + 0.3 * (k - 1) for k in range(1, 17)})
    bounds[9] = (math.inf, math.inf)
    with pytest.raises(MeasureError):
        vernier.least_step(bounds)
    bounds = bounds_of({k: 0.2 + 0.3 * (k - 1) for k in range(1, 17)})
    del bounds[16]
    with pytest.raises(MeasureError):
        vernier.least_step(bounds)


def test_least_step_leaves_out_a_code_closed_outside_the_period():
    bounds = bounds_of({k: 0.2 + 0.3 * (k - 1) for k in range(1, 17)})
    bounds[3] = (0.75, 0.76)
    bounds[16] = (math.inf, math.inf)
    assert vernier.least_step(bounds) == pytest.approx(0.245)


def test_edge_margin_both_ends_and_outside():
    bounds = bounds_of({k: 0.2 + 0.3 * (k - 1) for k in range(1, 17)})
    assert vernier.edge_margin(bounds) == pytest.approx(0.195)
    bounds[16] = (4.88, 4.89)
    assert vernier.edge_margin(bounds) == pytest.approx(0.11)
    bounds = bounds_of({k: 0.05 + 0.3 * (k - 1) for k in range(1, 17)})
    assert vernier.edge_margin(bounds) == pytest.approx(0.045)
    bounds[1] = (-math.inf, -math.inf)
    assert vernier.edge_margin(bounds) < 0
    bounds = bounds_of({k: 0.2 + 0.3 * (k - 1) for k in range(1, 17)})
    bounds[16] = (math.inf, math.inf)
    assert vernier.edge_margin(bounds) < 0


def test_code_steps_largest_change_and_order():
    nominal = vernier.SPAN_TARGET_NS / vernier.STEPS
    steps = {code: 0.38 - 0.01 * code for code in range(16)}
    largest, ordered = vernier.code_steps(steps)
    assert largest == pytest.approx(0.01 / nominal)
    assert ordered == 1
    steps[9] += 0.025
    largest, ordered = vernier.code_steps(steps)
    assert largest == pytest.approx(0.035 / nominal)
    assert ordered == 0
    steps = {code: 0.38 - 0.01 * code for code in range(16)}
    steps[3] -= 0.03
    assert vernier.code_steps(steps)[0] == pytest.approx(0.04 / nominal)
    del steps[15]
    assert vernier.code_steps(steps)[1] == 0
    del steps[7]
    with pytest.raises(MeasureError):
        vernier.code_steps(steps)
    with pytest.raises(MeasureError):
        vernier.code_steps({4: 0.3})


def test_joint_error_of_a_late_edge():
    edges = {k: 0.15 + 0.3125 * (k - 1) for k in range(3, 15)}
    on_line = [(0.05, 1), (0.3, 2), (4.9, 17)]
    assert vernier.joint_error(on_line, edges) == pytest.approx(0.0, abs=1e-9)
    # F = 1 read 80 ps beyond edge 1, and a stop one period late (G = 18 - 16)
    assert vernier.joint_error(on_line + [(0.23, 1)], edges) == pytest.approx(0.08, abs=1e-6)
    assert vernier.joint_error([(0.05, 2), (0.3, 2)], edges) == pytest.approx(0.1, abs=1e-6)
    assert vernier.joint_error([(0.3, 2), (0.05, 2)], edges) == pytest.approx(0.1, abs=1e-6)
    with pytest.raises(MeasureError):
        vernier.joint_error(on_line, {3: 0.8})


def test_hold_check():
    time = np.arange(0.0, 200.0, 0.1)
    columns = {"stop": np.full_like(time, VDD)}
    columns.update({name: np.full_like(time, level) for name, level in bits_for(6).items()})
    assert vernier.hold_check(table_of(time, columns), VDD, 10.0) == 1
    columns["t3"] = np.where(time > 90.0, VDD, 0.0)
    assert vernier.hold_check(table_of(time, columns), VDD, 10.0) == 0
    with pytest.raises(MeasureError):
        vernier.hold_check(table_of(time[:500], {name: value[:500] for name, value in columns.items()}), VDD, 10.0)


def test_hold_starts_at_the_logic_read():
    time = np.arange(0.0, 200.0, 0.1)
    columns = {"stop": np.full_like(time, VDD)}
    columns.update({name: np.full_like(time, level) for name, level in bits_for(6).items()})
    # launch at 10 ns: the logic reads at 29.7 ns
    columns["t6"] = np.where(time > 25.0, VDD, 0.0)
    assert vernier.hold_check(table_of(time, columns), VDD, 10.0) == 1
    columns["t6"] = np.where(time > 31.0, VDD, 0.0)
    assert vernier.hold_check(table_of(time, columns), VDD, 10.0) == 0


def rising_edges(wave):
    return [when for (when, before), (_, level) in zip(wave, wave[1:]) if level > before]


def test_clock_runs_only_where_a_stop_may_launch():
    schedule = vernier.Schedule(VDD)
    for lead, code in ((2.0, 6), (0.1, 6), (1.0, 6)):
        schedule.add(lead, code)
    waves, end = schedule.sources()
    starts, _ = schedule.starts()
    rises = rising_edges(waves["clk"])
    # one launching edge; cmp at 54.9 ns may reach its port after 55 ns, and either launch may come a period late
    assert starts == [10.0, 45.0, 85.0]
    assert rises == pytest.approx([20.0, 55.0, 60.0, 65.0, 95.0])
    # cmp rising close to a period's end gets the edge before as well
    close = vernier.Schedule(VDD)
    close.add(0.02, 6)
    edges = rising_edges(close.sources()[0]["clk"])
    launch = close.starts()[0][0] + 10.0
    assert edges[0] == pytest.approx(launch) and len(edges) == 3
    assert all(rise % vernier.PERIOD_NS == pytest.approx(0.0) for rise in rises)
    # low before each frame's edges, held high after the last
    assert waves["clk"][0][1] == 0.0 and waves["clk"][-1][1] == VDD
    falls = [when for (when, level), (_, before) in zip(waves["clk"][1:], waves["clk"]) if level < before]
    assert len(falls) == len(rises) - 1


def test_hold_frame_keeps_the_clock_running():
    schedule = vernier.Schedule(VDD)
    schedule.add(1.0, 6, vernier.HOLD_CYCLES + vernier.LOGIC_READ_CYCLES)
    waves, end = schedule.sources()
    rises = rising_edges(waves["clk"])
    assert len(rises) >= vernier.HOLD_CYCLES + vernier.LOGIC_READ_CYCLES
    assert all(later - earlier == pytest.approx(vernier.PERIOD_NS) for earlier, later in zip(rises, rises[1:]))
    assert rises[-1] < end


def test_schedule_times_increase():
    schedule = vernier.Schedule(VDD)
    for lead, code in ((0.01, 0), (4.99, 15), (2.5, 7)):
        schedule.add(lead, code)
    waves, end = schedule.sources()
    for wave in waves.values():
        times = [when for when, _ in wave]
        assert all(later > earlier for earlier, later in zip(times, times[1:]))
    # cmp rises (its driver input falls) 4.99 ns ahead of the second frame's launching edge
    starts, _ = schedule.starts()
    falls = [when for (when, level), (_, before) in zip(waves["cmp"][1:], waves["cmp"]) if level == 0 and before > 0]
    assert falls[1] == pytest.approx(starts[1] + 10.0 - 4.99 + vernier.EDGE_NS)


def test_locate_finds_edges():
    line = FakeLine(lambda code: 0.3)
    found = vernier.locate(line, [(4, 1, 0.2, 0.3), (4, 12, 3.5, 0.3)], 0.01)
    assert found[(4, 1)] == pytest.approx(0.2, abs=0.01)
    assert found[(4, 12)] == pytest.approx(3.5, abs=0.01)


def test_search_picks_code_nearest_target():
    # span 6.0 ns at code 0, 0.1 ns less each code: 5.0 ns at code 10
    line = FakeLine(lambda code: (6.0 - 0.1 * code) / 16)
    code, span, spans = vernier.search_stop_code(line)
    assert code == 10
    assert span == pytest.approx(5.0, abs=0.03)
    assert len(spans) <= 6


def test_search_on_end_code_fails():
    line = FakeLine(lambda code: (5.4 - 0.02 * code) / 16)
    with pytest.raises(vernier.VernierError):
        vernier.search_stop_code(line)
    line = FakeLine(lambda code: (4.6 - 0.02 * code) / 16)
    with pytest.raises(vernier.VernierError):
        vernier.search_stop_code(line)


def test_joint_intervals_cover_both_sides():
    intervals = vernier.joint_intervals(0.3125)
    spacing = vernier.JOINT_COARSE_NS
    assert min(intervals) == pytest.approx(spacing / 2)
    assert max(intervals) == pytest.approx(5.0 - spacing / 2)
    assert len(intervals) == 2 * math.ceil(2 * 0.3125 / spacing)
    assert not any(0.7 < value < 4.3 for value in intervals)


def test_joint_refinements_bisect_changes_only():
    points = [(0.03, 1), (0.09, 1), (0.15, 2), (0.21, 2), (4.95, 17), (4.89, 16)]
    assert sorted(vernier.joint_refinements(points)) == pytest.approx([0.12, 4.92])
    assert vernier.joint_refinements([(0.1, 1), (0.115, 2)]) == []
    assert vernier.joint_refinements([(0.16, 2), (0.1, 1)]) == pytest.approx([0.13])
    # the gap between the two windows is not a change to bisect
    assert vernier.joint_refinements([(0.6, 2), (4.4, 15)]) == []


def test_joint_sweep_resolves_each_edge():
    line = FakeLine(lambda code: 0.3125, offset=0.1)
    points = vernier.joint_sweep(line, 8, 0.3125)
    ordered = sorted(points)
    for (a, ga), (b, gb) in zip(ordered, ordered[1:]):
        if ga != gb and b - a < 1.0:
            assert b - a <= vernier.JOINT_RESOLUTION_NS
    assert any(abs(a - 0.4125) < 0.02 for a, _ in points)


def test_kit_cell_missing(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X\n.ends\n")
    assert "buf_2" in vernier.kit_cells(["sky130_fd_sc_hd__buf_2"], path)
    with pytest.raises(vernier.VernierError):
        vernier.kit_cells(["sky130_fd_sc_hd__inv_2"], path)
    with pytest.raises(vernier.VernierError):
        vernier.kit_cells(["sky130_fd_sc_hd__inv_2"], tmp_path / "none.spice")


def test_edge_past_one_period_is_infinite():
    line = FakeLine(lambda code: 0.34)
    found = vernier.locate(line, [(3, 1, 0.2, 0.3), (3, 16, 4.8, 0.1)], 0.01, beyond=True)
    assert found[(3, 1)] == pytest.approx(0.24, abs=0.01)
    assert math.isinf(found[(3, 16)])
    with pytest.raises(MeasureError):
        vernier.locate(line, [(3, 16, 4.8, 0.1)], 0.01)


def test_search_with_edge_past_one_period():
    # edge 15 lies past one period up to code 9, the middle code among them; 5.0 ns is reached at code 12
    line = FakeLine(lambda code: (7.4 - 0.2 * code) / 16)
    code, span, spans = vernier.search_stop_code(line)
    assert code == 12
    assert math.isinf(spans[7])


def test_edge_past_one_period_stops_probing():
    line = FakeLine(lambda code: 0.34)
    found = vernier.locate(line, [(3, 16, 4.9, 0.1)], 0.01, rounds=10, beyond=True)
    assert math.isinf(found[(3, 16)])
    assert line.frames <= 3


def test_locate_own_tolerance_per_edge():
    line = FakeLine(lambda code: 0.3, offset=0.013)
    found = vernier.locate(line, [(4, 2, 0.6, 0.04, 0.005), (4, 9, 2.7, 0.04, 0.08)], 0.02)
    assert found[(4, 2)] == pytest.approx(0.613, abs=0.003)
    assert found[(4, 9)] == pytest.approx(2.713, abs=0.04)


def test_edge_ahead_of_the_period_is_minus_infinite():
    line = FakeLine(lambda code: 0.3, offset=-0.35)
    found = vernier.locate(line, [(3, 1, 0.2, 0.1), (3, 5, 1.2, 0.1)], 0.01, beyond=True)
    assert found[(3, 1)] == -math.inf
    assert found[(3, 5)] == pytest.approx(1.15, abs=0.01)
    with pytest.raises(MeasureError):
        vernier.locate(line, [(3, 1, 0.2, 0.1)], 0.01)
    bounds = bounds_of({k: -0.35 + 0.3 * k for k in range(2, 17)})
    bounds[1] = (-math.inf, -math.inf)
    assert vernier.least_step(bounds) == pytest.approx(0.29)


def test_schedule_settles_a_new_code():
    schedule = vernier.Schedule(VDD)
    for lead, code in ((1.0, 3), (2.0, 3), (1.0, 9)):
        schedule.add(lead, code)
    starts, end = schedule.starts()
    assert starts[1] - starts[0] == pytest.approx(vernier.FRAME_NS)
    assert starts[2] - starts[1] == pytest.approx(vernier.FRAME_NS + vernier.CODE_SETTLE_NS)
    waves, _ = schedule.sources()
    # bit 0 of the code falls from 1 (code 3) to 1 (code 9), bit 1 falls before the third frame
    falls = [when for (when, level), (_, before) in zip(waves["sc1"][1:], waves["sc1"]) if level == 0 and before > 0]
    assert len(falls) == 1 and falls[0] < starts[2] - vernier.CODE_SETTLE_NS + 5.0



def test_span_only_measure():
    line = FakeLine(lambda code: (6.0 - 0.1 * code) / 16, offset=-0.05)
    figures = vernier.measure_span(line)
    assert figures["stop_code"] == 10
    assert figures["code_margin"] == 5
    assert figures["span_ns"] == pytest.approx(5.0, abs=0.02)


def test_search_interpolates_the_code():
    # 5.0 ns at code 3; a bisection from the middle code would visit five codes
    line = FakeLine(lambda code: (5.81 - 0.27 * code) / 16)
    code, span, spans = vernier.search_stop_code(line)
    assert code == 3
    assert len(spans) <= 3
    # 5.0 ns between codes 11 and 12, nearer 12
    line = FakeLine(lambda code: (8.17 - 0.27 * code) / 16)
    code, span, spans = vernier.search_stop_code(line)
    assert code == 12
    assert {11, 12} <= set(spans)


def test_search_reaches_a_far_code_with_a_steep_trim():
    line = FakeLine(lambda code: (6.1 - 0.3 * code) / 16)
    code, span, spans = vernier.search_stop_code(line)
    assert code == 4
    assert {3, 4} <= set(spans) and len(spans) <= 4


def test_edge_guesses_follow_the_alternation():
    edges = {k: 0.1 + 0.3 * k + 0.04 * (-1) ** k for k in (2, 4, 7, 10, 13, 15)}
    guesses = vernier.edge_guesses(edges, [3, 8, 16])
    assert guesses[3] == pytest.approx(0.96, abs=1e-6)
    assert guesses[8] == pytest.approx(2.54, abs=1e-6)
    assert guesses[16] == pytest.approx(4.94, abs=1e-6)


def test_edge_guesses_from_two_edges_are_a_line():
    guesses = vernier.edge_guesses({2: 0.5, 15: 4.4}, [8, 1])
    assert guesses[8] == pytest.approx(2.3)
    assert guesses[1] == pytest.approx(0.2)
    # one parity alone gives no alternation, so the line is kept
    guesses = vernier.edge_guesses({2: 0.5, 4: 1.1, 6: 1.7, 8: 2.3, 10: 2.9}, [5])
    assert guesses[5] == pytest.approx(1.4)


def test_edge_guesses_refuse_too_few_or_broken_edges():
    with pytest.raises(MeasureError):
        vernier.edge_guesses({2: 0.5}, [3])
    with pytest.raises(MeasureError):
        vernier.edge_guesses({2: 0.5, 15: math.nan}, [3])


def test_locate_starts_from_the_readings_known():
    line = FakeLine(lambda code: 0.3, offset=0.013)
    history = {4: [(0.605, 2), (0.62, 3), (2.0, 7)]}
    found = vernier.locate(line, [(4, 2, 0.5, 0.3)], 0.02, history=history)
    assert found[(4, 2)] == pytest.approx(0.6125, abs=0.001)
    assert line.frames == 0
    # the new readings join the history of their code, and those of another code do not count
    history[5] = [(0.605, 2), (0.62, 3)]
    found = vernier.locate(line, [(4, 9, 2.6, 0.04)], 0.02, history=history)
    assert found[(4, 9)] == pytest.approx(2.713, abs=0.01)
    assert len(history[4]) == 3 + line.frames
    assert len(history[5]) == 2


def test_locate_brackets_a_good_guess_in_one_run():
    line = FakeLine(lambda code: 0.3, offset=0.013)
    runs = []
    original = line.run

    def counted(frames):
        runs.append(len(frames))
        return original(frames)

    line.run = counted
    found = vernier.locate(line, [(4, 5, 1.52, 0.04, 0.05)], 0.05)
    assert found[(4, 5)] == pytest.approx(1.513, abs=0.025)
    assert runs == [2]


def test_locate_unresolved_edge_fails():
    # three runs cannot narrow edge 5 to 0.1 ps
    line = FakeLine(lambda code: 0.3, offset=0.013)
    with pytest.raises(MeasureError):
        vernier.locate(line, [(4, 5, 0.3, 0.001, 0.0001)], 0.0001, rounds=3)


def test_joint_sweep_takes_known_readings_in():
    line = FakeLine(lambda code: 0.3125, offset=0.1)
    known = [(0.4, 2), (0.43, 3), (2.5, 8), (4.8, 16)]
    points = vernier.joint_sweep(line, 8, 0.3125, known=known)
    coarse = len(vernier.joint_intervals(0.3125))
    assert (0.4, 2) in points and (2.5, 8) not in points
    assert not any(abs(a - 0.45) < 0.02 and (a, g) not in known for a, g in points[:coarse])
    ordered = sorted(points)
    for (a, ga), (b, gb) in zip(ordered, ordered[1:]):
        if ga != gb and b - a < 1.0:
            assert b - a <= vernier.JOINT_RESOLUTION_NS


def test_search_calls_a_close_pair_on_finer_spans():
    # 5.05 ns at code 4 and 4.92 ns at code 5: too close to call at 40 ps, plain at 10 ps
    line = FakeLine(lambda code: (5.57 - 0.13 * code) / 16, offset=-0.037)
    code, span, spans = vernier.search_stop_code(line)
    assert code == 4
    assert span == pytest.approx(5.05, abs=0.013)
    # and 5.08 ns against 4.95 ns the other way
    line = FakeLine(lambda code: (5.60 - 0.13 * code) / 16, offset=-0.037)
    code, span, spans = vernier.search_stop_code(line)
    assert code == 5
    assert span == pytest.approx(4.95, abs=0.013)


def test_search_steps_on_from_a_span_past_the_period():
    # edge 15 at code 7 lies past one period; 5.0 ns at code 11
    line = FakeLine(lambda code: (7.97 - 0.27 * code) / 16)
    code, span, spans = vernier.search_stop_code(line)
    assert code == 11
    assert math.isinf(spans[7]) and 9 in spans and len(spans) <= 4


def test_coarser_first_search_keeps_the_code_in_fewer_frames():
    fine, coarse = (FakeLine(lambda code: (5.81 - 0.27 * code) / 16) for _ in range(2))
    assert vernier.search_stop_code(fine)[0] == 3
    assert vernier.search_stop_code(coarse, first_tolerance=2 * vernier.SEARCH_TOLERANCE_NS)[0] == 3
    assert coarse.frames < fine.frames


class NarrowLine(FakeLine):
    """Edge 9 late by 250 ps, so code 9 is some 60 ps wide and code 8 some 560 ps."""

    def edge(self, code, k):
        return super().edge(code, k) + (0.25 if k == 9 else 0.0)


def test_sample_resolves_the_narrowest_code_alone():
    step = lambda code: (5.81 - 0.27 * code) / 16
    true_width = step(3) - 0.25
    full = NarrowLine(step)
    figures, *_ = vernier.measure_trimmed(full, vernier.Line(), coarse=1)
    sample = NarrowLine(step)
    sampled, *_ = vernier.measure_trimmed(sample, vernier.Line(), coarse=vernier.SAMPLE_COARSENESS)
    tolerance = vernier.SAMPLE_COARSENESS * vernier.EDGE_TOLERANCE_NS
    assert sampled["stop_code"] == figures["stop_code"] == 3
    assert true_width - 2 * tolerance <= sampled["min_step_ps"] / 1e3 <= true_width
    assert sample.frames < full.frames


def test_sample_leaves_wide_codes_on_their_coarse_brackets():
    step = lambda code: (5.81 - 0.27 * code) / 16
    line = FakeLine(step)
    sampled, *_ = vernier.measure_trimmed(line, vernier.Line(), coarse=vernier.SAMPLE_COARSENESS)
    coarse = 2 * vernier.SAMPLE_COARSENESS * vernier.EDGE_TOLERANCE_NS
    assert step(3) - 2 * coarse <= sampled["min_step_ps"] / 1e3 <= step(3)
    assert sampled["min_step_ps"] / 1e3 >= vernier.REFINE_BELOW_NS


def test_refinement_needs_a_code_inside_the_period():
    bounds = {k: (math.inf, math.inf) for k in range(1, vernier.STEPS + 1)}
    with pytest.raises(MeasureError):
        vernier.refine_least(FakeLine(lambda code: 0.3), vernier.Line(), 3, bounds, 0.04)


def test_search_leaves_a_tie_to_the_shorter_span():
    # 5.065 ns at code 4 and 4.94 ns at code 5, 5 ps apart in distance either way
    for lift in (0.0, -0.002):
        line = FakeLine(lambda code: (5.585 + lift - 0.13 * code + 0.005 * (code == 5)) / 16, offset=-0.037)
        code, span, spans = vernier.search_stop_code(line)
        assert code == 5


class SqueezedLine(FakeLine):
    """Edges 1 and 2 crowded just after the clock edge, the rest a step apart, as at a joint."""

    def edge(self, code, k):
        return {0: 0.025, 1: 0.035, 2: 0.045}.get(k, 0.045 + (k - 2) * 0.3125)


def test_locate_resolves_edges_crowded_at_one_end():
    line = SqueezedLine(lambda code: 0.3125)
    history = {7: [(0.0204, 0), (0.3, 3)]}
    found = vernier.locate(line, [(7, 2, 0.3, 0.3)], 0.02, rounds=6, bounds=True, history=history)
    low, high = found[(7, 2)]
    assert low < 0.045 < high and high - low <= 0.02


class OutlierLine(FakeLine):
    """A line that reads one count too high at one interval near the clock edge, as a late launch would."""

    def run(self, frames):
        readings, table, starts = super().run(frames)
        return [(interval, count + 2 if abs(interval - 0.12) < 1e-9 else count)
                for interval, count in readings], table, starts


def test_crossed_readings_give_a_negative_width_not_a_failure():
    line = OutlierLine(lambda code: 0.3125, offset=0.1)
    history = {6: line.run([(interval, 6, 0) for interval in (0.12, 0.18, 0.95)])[0]}
    wanted = [(6, k, 0.1 + k * 0.3125, 0.05) for k in range(1, vernier.STEPS + 1)]
    bounds = vernier.locate(line, wanted, 0.02, beyond=True, bounds=True, history=history)
    bounds = {k: bounds[(6, k)] for k in range(1, vernier.STEPS + 1)}
    assert bounds[1][0] > bounds[1][1]
    assert vernier.least_step(bounds) < 0


def test_least_step_reads_crossed_bounds_at_their_extremes():
    bounds = {k: (0.1 + k * 0.3, 0.11 + k * 0.3) for k in range(1, vernier.STEPS + 1)}
    assert vernier.least_step(bounds) == pytest.approx(0.29)
    bounds[5] = (1.81, 1.25)
    assert vernier.least_step(bounds) == pytest.approx(1.25 - 1.31)
