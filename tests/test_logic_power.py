import shutil

import pytest

from alkvern import logic_power
from alkvern.logic import synthesize
from alkvern.logic_power import PowerError, clock_period_ns, measure, parse_report, read_inputs
from alkvern.ngspice import ROOT

pytestmark = pytest.mark.skipif(any(shutil.which(name) is None for name in ("sta", "iverilog", "vvp", "yosys")),
                                reason="needs sta, iverilog and yosys")

RECORD = ROOT / "tests" / "cases" / "logic_inputs.txt"

# second converting frame of the record, between two valid pulses
FRAME = (4031.0, 5031.0)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    return synthesize(tmp_path_factory.mktemp("synth"))["netlist"]


@pytest.fixture(scope="module")
def converting(netlist, tmp_path_factory):
    return measure(RECORD, tmp_path_factory.mktemp("converting"), *FRAME, netlist=netlist)


def rewrite(path, change):
    lines = []
    for line in RECORD.read_text().splitlines():
        fields = line.split()
        change(fields)
        lines.append(" ".join(fields))
    path.write_text("\n".join(lines) + "\n")
    return path


def hold_disabled(fields):
    fields[3] = "0"


def half_rate(fields):
    fields[0] = str(2 * int(fields[0]))


def test_converting_frame(converting):
    assert converting["period_ns"] == pytest.approx(5.0, abs=1e-6)
    assert converting["share"] >= 0.99
    assert 0.1 < converting["current_ma"] < 0.6
    assert converting["switching_w"] > 0


def test_disabled_logic_only_clocks(netlist, converting, tmp_path):
    # with en low only the free-running flops and the clock gates see the clock
    idle = measure(rewrite(tmp_path / "idle.txt", hold_disabled), tmp_path, *FRAME, netlist=netlist)
    assert idle["switching_w"] == 0
    assert converting["current_ma"] > 1.3 * idle["current_ma"]

    # a clock pin costs some 4 uA in its cell and 2.5 fF on the clock net
    gates = netlist.read_text().count("sky130_fd_sc_hd__dlclkp_")
    clock_pins = gates + synthesize(tmp_path / "synth")["ungated"]
    cell_ua = idle["cells_w"] / 1.8 * 1e6 / clock_pins
    assert 2.5 < cell_ua < 7.0
    pin_ff = idle["input_nets_w"] / (0.5 * 1.8**2 * 2 / 5e-9) * 1e15 / clock_pins
    assert 1.5 < pin_ff < 4.0


def test_window_is_used(netlist, converting, tmp_path):
    # the bias wait runs the frame counter but converts nothing
    waiting = measure(RECORD, tmp_path, FRAME[0] - 2000, FRAME[1] - 2000, netlist=netlist)
    assert waiting["current_ma"] < 0.85 * converting["current_ma"]


def test_half_rate_halves_power(netlist, converting, tmp_path):
    slow = measure(rewrite(tmp_path / "half.txt", half_rate), tmp_path, 2 * FRAME[0], 2 * FRAME[1], netlist=netlist)
    assert slow["period_ns"] == pytest.approx(10.0, abs=1e-6)
    dynamic = (slow["total_w"] - slow["leakage_w"]) / (converting["total_w"] - converting["leakage_w"])
    assert dynamic == pytest.approx(0.5, abs=0.02)


def test_missing_file(tmp_path):
    with pytest.raises(PowerError, match="no input record"):
        measure(tmp_path / "absent.txt", tmp_path, *FRAME)


def test_garbled_line(tmp_path):
    lines = RECORD.read_text().splitlines()
    lines[1500] = "4031000 1 1 banana 0 00"
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PowerError, match="line 1501"):
        measure(path, tmp_path, *FRAME)


def test_truncated_file(tmp_path):
    text = RECORD.read_text()
    short = tmp_path / "short.txt"
    short.write_text(text[: len(text) * 9 // 10])
    with pytest.raises(PowerError, match="truncated"):
        read_inputs(short)

    lines = text.splitlines(keepends=True)
    short.write_text("".join(lines[: len(lines) * 9 // 10]))
    with pytest.raises(PowerError, match="truncated: it ends at"):
        measure(short, tmp_path, *FRAME)


def test_time_goes_back(tmp_path):
    lines = RECORD.read_text().splitlines()
    lines[10], lines[11] = lines[11], lines[10]
    path = tmp_path / "swapped.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PowerError, match="back in time"):
        read_inputs(path)


def test_clock_period():
    times = [index * 2500 for index in range(41)]
    clocks = ["1" if index % 2 else "0" for index in range(41)]
    assert clock_period_ns(times, clocks, 0, 100000) == pytest.approx(5.0)
    times[21] += 400
    with pytest.raises(PowerError, match="clock period"):
        clock_period_ns(times, clocks, 0, 100000)
    with pytest.raises(PowerError, match="clock rises"):
        clock_period_ns(times, clocks, 0, 8000)


def test_report_problems():
    good = "driven_nets = 10\nannotated_nets = 10\ninput_nets_w = 1e-5\nTotal 1e-4 2e-5 3e-9 1.2e-4 100.0%\n"
    assert parse_report(good)["total_w"] == pytest.approx(1.3e-4)
    with pytest.raises(PowerError, match="Warning 1452"):
        parse_report("Warning 1452: clock clk vcd period 10 differs from SDC clock period 5\n" + good)
    with pytest.raises(PowerError, match="no cells_w"):
        parse_report("driven_nets = 10\nannotated_nets = 10\ninput_nets_w = 1e-5\n")
    with pytest.raises(PowerError, match="no input_nets_w"):
        parse_report("driven_nets = 10\nannotated_nets = 10\nTotal 1e-4 2e-5 3e-9 1.2e-4 100.0%\n")


def test_command_fails_on_missing_file(tmp_path, capsys):
    code = logic_power.main([str(tmp_path / "absent.txt"), "--from", "0", "--to", "1000", "--folder", str(tmp_path)])
    assert code != 0
    assert "no input record" in capsys.readouterr().err
