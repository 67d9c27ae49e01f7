import math

import numpy as np
import pytest

from alkvern import loop
from alkvern.loop import LoopError


def injection_runs(y11, y12, y21, y22):
    """Both probe runs of a two-port (currents into the network at a and b) solved directly."""
    runs = []
    # voltage run: v(b) = v(a) + 1, the current out of a enters b
    va_v = -(y12 + y22) / (y11 + y12 + y21 + y22)
    ib_v = y21 * va_v + y22 * (va_v + 1)
    runs += [va_v, ib_v]
    # current run: one unit into a, a and b joined
    va_i = 1 / (y11 + y12 + y21 + y22)
    ib_i = (y21 + y22) * va_i
    runs += [va_i, ib_i]
    return runs


def test_one_way_loop_is_gm_times_r():
    gm, load = 1e-3, 1e5
    gain = loop.double_injection(*injection_runs(1 / load, gm, 0, 0))
    assert gain == pytest.approx(100)


def test_two_way_loop_matches_admittances():
    y11, y12, y21, y22 = 2e-5 + 1e-6j, 3e-3 - 2e-4j, 4e-6 + 3e-6j, 1e-5 + 7e-6j
    gain = loop.double_injection(*injection_runs(y11, y12, y21, y22))
    assert gain == pytest.approx((y12 - y21) / (y11 + y22 + 2 * y21))
    assert abs(gain - y12 / (y11 + y22)) > 1e-3 * abs(gain)


def test_voltage_run_alone_differs_at_a_high_impedance_break():
    # a gate driven by a high-impedance output: v injection alone reads far too high
    y11, y12, y22 = 1e-7, 1e-4, 1e-5
    va_v, ib_v, va_i, ib_i = injection_runs(y11, y12, 0, y22)
    assert loop.double_injection(va_v, ib_v, va_i, ib_i) == pytest.approx(y12 / (y11 + y22))
    assert -va_v / (va_v + 1) == pytest.approx(y12 / y11, rel=0.2)


def test_double_injection_rejects_bad_runs():
    with pytest.raises(LoopError, match="unequal"):
        loop.double_injection([1, 2], [1, 2], [1], [1, 2])
    with pytest.raises(LoopError, match="not finite"):
        loop.double_injection([1, np.nan], [1, 2], [1, 2], [1, 2])
    with pytest.raises(LoopError, match="empty"):
        loop.double_injection([], [], [], [])


def one_pole_with_delay(freqs, gain, pole, delay):
    return gain / (1 + 1j * freqs / pole) * np.exp(-2j * math.pi * freqs * delay)


def test_margin_of_pole_and_delay():
    freqs = np.logspace(1, 8, 2801)
    crossing = 1e3 * math.sqrt(100 ** 2 - 1)
    delay = 40 / (360 * crossing)
    due = 180 - math.degrees(math.atan(crossing / 1e3)) - 40
    assert loop.phase_margin(freqs, one_pole_with_delay(freqs, 100, 1e3, delay)) == pytest.approx(due, abs=0.1)


def test_margin_ignores_rise_from_zero():
    freqs = np.logspace(1, 9, 3201)
    rise = (1j * freqs / 1e3) / (1 + 1j * freqs / 1e3)
    gain = rise * one_pole_with_delay(freqs, 100, 1e4, 0)
    crossing = 1e4 * math.sqrt(100 ** 2 - 1)
    due = 180 - math.degrees(math.atan(crossing / 1e4)) + math.degrees(math.atan(1e3 / crossing))
    assert loop.phase_margin(freqs, gain) == pytest.approx(due, abs=0.1)


@pytest.mark.parametrize("phases", [(-100, -150), (-150, -100)])
def test_margin_takes_the_worst_crossing(phases):
    freqs = np.arange(1.0, 8.0)
    magnitude = np.array([10, 2, 0.5, 2, 0.5, 0.2, 0.1])
    phase = np.radians([0, phases[0], phases[0], phases[1], phases[1], phases[1], phases[1]])
    gain = magnitude * np.exp(1j * phase)
    assert loop.phase_margin(freqs, gain) == pytest.approx(30, abs=1)


def test_margin_rejects_bad_loops():
    freqs = np.logspace(1, 6, 51)
    with pytest.raises(LoopError, match="never rises"):
        loop.phase_margin(freqs, 0.5 / (1 + 1j * freqs / 1e3))
    with pytest.raises(LoopError, match="positive real"):
        loop.phase_margin(freqs, -100 / (1 + 1j * freqs / 1e3))
    with pytest.raises(LoopError, match="does not fall"):
        loop.phase_margin(freqs, 1e6 / (1 + 1j * freqs / 1e3))
    with pytest.raises(LoopError, match="differ"):
        loop.phase_margin(freqs[:-1], 100 / (1 + 1j * freqs / 1e3))
    with pytest.raises(LoopError, match="not finite"):
        loop.phase_margin(freqs, np.full(freqs.size, np.nan, dtype=complex))
    with pytest.raises(LoopError, match="do not rise"):
        loop.phase_margin(freqs[::-1], 100 / (1 + 1j * freqs / 1e3))


NETLIST = """.subckt other a b
XM4 a cb b b sky130_fd_pr__nfet_01v8 L=1 W=1
.ends
.subckt ramp vdd vss iramp ramp
XM1 x g vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8
XM4 ramp cb x vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=25 nf=2
+ ps=1 m=8
XM40 cb x tail vss sky130_fd_pr__nfet_01v8 L=8 W=1
.ends
"""


def test_broken_cell_moves_only_the_gate():
    text = loop.broken_cell(NETLIST)
    lines = text.split("\n")
    assert lines[0] == ".subckt ramp_loop vdd vss iramp ramp vz=0 iz=0"
    assert "XM4 ramp cb_probe x vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=25 nf=2" in lines
    assert "+ ps=1 m=8" in lines
    assert "XM40 cb x tail vss sky130_fd_pr__nfet_01v8 L=8 W=1" in lines
    assert "vprobe cb_probe cb dc 0 ac {vz}" in lines
    assert "iprobe 0 cb dc 0 ac {iz}" in lines
    assert lines[-1] == ".ends"
    assert "other" not in text


def test_broken_cell_rejects_a_wrong_netlist():
    with pytest.raises(LoopError, match="no subcircuit"):
        loop.broken_cell(NETLIST, cell="comparator")
    with pytest.raises(LoopError, match="0 devices"):
        loop.broken_cell(NETLIST, device="XM9")
    with pytest.raises(LoopError, match="not on"):
        loop.broken_cell(NETLIST, net="g")
    with pytest.raises(LoopError, match="no .ends"):
        loop.broken_cell(".subckt ramp a\nXM4 a cb a a n\n")


def test_read_table(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" frequency a b\n 1 2 3\n 10 4 5\n")
    freqs, found = loop.read_table(path, ["b", "a"])
    assert list(freqs) == [1, 10]
    assert list(found["a"]) == [2, 4] and list(found["b"]) == [3, 5]
    with pytest.raises(LoopError, match="lacks c"):
        loop.read_table(path, ["a", "c"])
    path.write_text(" frequency a b\n 1 2 3\n 10 4\n")
    with pytest.raises(LoopError):
        loop.read_table(path, ["a"])
    path.write_text(" frequency a b\n 1 2 x\n 10 4 5\n")
    with pytest.raises(LoopError):
        loop.read_table(path, ["a"])
    path.write_text("")
    with pytest.raises(LoopError, match="empty"):
        loop.read_table(path, ["a"])
