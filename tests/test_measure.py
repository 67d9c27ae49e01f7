import numpy as np
import pytest

from alkvern import measure
from alkvern.measure import MeasureError

VDD = 1.8


def write_table(path, time, columns):
    with open(path, "w") as out:
        for index, when in enumerate(time):
            out.write(" ".join(f"{when:.6e} {column[index]:.6e}" for column in columns) + "\n")


def square(time, high_from, high_to):
    return np.where((time >= high_from) & (time < high_to), VDD, 0.0)


def test_table_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    write_table(tmp_path / "a.txt", time, [time * 2, -time])
    table = measure.read_table(tmp_path / "a.txt", ["up", "down"])
    assert np.allclose(table["up"], time * 2)
    assert np.allclose(table["down"], -time)


def test_table_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "none.txt", ["a"])
    (tmp_path / "bad.txt").write_text("0 1\n1e-9 x\n")
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "bad.txt", ["a"])
    (tmp_path / "short.txt").write_text("0 1\n1e-9 2\n")
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "short.txt", ["a", "b"])
    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "empty.txt", ["a"])
    (tmp_path / "nan.txt").write_text("0 nan\n")
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "nan.txt", ["a"])


def test_crossing_direction_and_time():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 2.0, 0.0, 2.0])
    assert np.allclose(measure.crossings(time, signal, 0.5, True), [0.25, 2.25])
    assert np.allclose(measure.crossings(time, signal, 0.5, False), [1.75])


def test_words_at_strobe_known_codes():
    time = np.linspace(0, 100e-9, 10001)
    # strobe pulses at 20 ns and 60 ns; the word is 5 (101) at the first, 6 (110) at the second
    strobe = square(time, 20e-9, 25e-9) + square(time, 60e-9, 65e-9)
    bit0 = square(time, 0, 40e-9)
    bit1 = square(time, 40e-9, 100e-9)
    bit2 = np.full_like(time, VDD)
    table = {"time": time, "valid": strobe, "b0": bit0, "b1": bit1, "b2": bit2}
    assert measure.words_at_strobe(table, "valid", ["b0", "b1", "b2"], VDD) == [5, 6]
    # bit order matters: msb first reads other words
    assert measure.words_at_strobe(table, "valid", ["b2", "b1", "b0"], VDD) == [5, 3]


def test_word_with_a_mid_rail_bit_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        measure.word_at(time, [np.full_like(time, 0.9)], 5e-9, VDD)


def test_mean_current_known_answer():
    time = np.linspace(0, 1e-6, 1001)
    current = np.where(time < 0.5e-6, 1e-3, 3e-3)
    assert measure.mean_current(time, current, 0, 1e-6) == pytest.approx(2e-3, rel=2e-3)
    assert measure.mean_current(time, current, 0.6e-6, 0.9e-6) == pytest.approx(3e-3, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.mean_current(time, current, 0.9e-6, 0.6e-6)
    with pytest.raises(MeasureError):
        measure.mean_current(time, current, 0, 2e-6)


def test_code_centre():
    assert measure.code_centre(0.5) == (512, pytest.approx(0.2 + 512.5 / 1024))
    assert measure.code_centre(0.05)[0] == 51
    assert measure.code_centre(0.95)[0] == 973


def test_trim_words_map_both_points():
    # a raw code 1.6 times finer than the output, offset 40 raw codes
    raw_low, raw_high = 40 + round(51 / 0.6), 40 + round(973 / 0.6)
    offset, gain = measure.trim_words(raw_low, raw_high, 51, 973)
    assert gain == pytest.approx(0.6 * 8192, rel=2e-3)
    assert round((raw_low - offset) * gain / 8192) == 51
    assert round((raw_high - offset) * gain / 8192) == 973
    # swapped points are refused rather than giving a negative gain
    with pytest.raises(MeasureError):
        measure.trim_words(raw_high, raw_low, 51, 973)


def test_code_error_both_signs():
    assert measure.code_error(514, 512) == 2
    assert measure.code_error(510, 512) == 2
    with pytest.raises(MeasureError):
        measure.code_error(1024, 512)


def test_level_includes_drop_a_drawn_cell(tmp_path, monkeypatch):
    from alkvern import ngspice
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt vernier vdd vss\nm1 a b c d n\n.ends\n.subckt bias vdd vss\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert ngspice.level_includes(["spice/vernier.spice", "spice/alkvern_core.spice"]) == ["spice/alkvern_core.spice"]
    netlist.write_text(".SUBCKT vernier_latch vdd vss\n.ends\n")
    assert ngspice.level_includes(["spice/vernier.spice"]) == ["spice/vernier.spice"]
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    with pytest.raises(ngspice.SpiceError):
        ngspice.level_includes(["spice/vernier.spice"])
