import shutil

import pytest

from alkvern import logic
from alkvern.logic import LogicError


@pytest.mark.parametrize("name", list(logic.BENCHES))
def test_bench_passes(name, tmp_path):
    figures = logic.run_bench(name, tmp_path)
    assert figures["failures"] == 0
    assert f"{name} PASS" in (tmp_path / f"tb_{name}.log").read_text()
    if name == "reset":
        assert figures["unknown_outputs"] == 0


def test_lint_clean(tmp_path):
    assert logic.lint(tmp_path) == 0


def test_netlist_gated_and_converting(tmp_path):
    result = logic.synthesize(tmp_path / "synth")
    assert 0 < result["ungated"] <= logic.MAX_UNGATED < result["flops"] < result["cells"]
    assert logic.run_bench("convert", tmp_path, result["netlist"])["failures"] == 0


def test_parse_counts():
    text = "FAIL vin 0.5: raw 1 data 2\nfailures = 1\nconvert FAIL\n"
    assert logic.parse("convert", text) == {"failures": 1}
    text = "unknown_outputs = 3\nfailures = 0\nreset PASS\n"
    assert logic.parse("reset", text) == {"failures": 0, "unknown_outputs": 3}


@pytest.mark.parametrize("text", [
    "",
    "convert PASS\n",
    "failures = 0\n",
    "failures = x\nconvert FAIL\n",
    "failures = 2\nconvert PASS\n",
    "failures = 0\nconvert FAIL\n",
    "failures = 0\nfailures = 0\nconvert PASS\n",
    "failures = 0\ntrim PASS\n",
    "VVP error: out of memory\nfailures = 0\nconvert PASS\n",
])
def test_parse_rejects_garbled(text):
    with pytest.raises(LogicError):
        logic.parse("convert", text)


def test_reset_needs_unknown_outputs():
    with pytest.raises(LogicError):
        logic.parse("reset", "failures = 0\nreset PASS\n")


def test_yosys_counts(tmp_path):
    (tmp_path / "flops.txt").write_text("27 objects.\n")
    assert logic.read_count(tmp_path / "flops.txt") == 27
    (tmp_path / "stat.txt").write_text("  12 - wires\n  830 7.9E+03 cells\n  5 sky130_fd_sc_hd__inv_1\n")
    assert logic.read_cells(tmp_path / "stat.txt") == 830
    (tmp_path / "garbled.txt").write_text("objects\n")
    for reader, name in [(logic.read_count, "garbled.txt"), (logic.read_count, "none.txt"),
                         (logic.read_cells, "garbled.txt"), (logic.read_cells, "none.txt")]:
        with pytest.raises(LogicError):
            reader(tmp_path / name)


def test_gating_limit_reported():
    assert logic.report_synthesis({"cells": 900, "flops": 200, "ungated": 30}) == 0
    assert logic.report_synthesis({"cells": 900, "flops": 200, "ungated": 31}) == 1


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "tb_broken.sv"
    broken.write_text("module tb_broken; initial begin $display(\"x\") end endmodule\n")
    with pytest.raises(LogicError):
        logic.compile_bench([broken], tmp_path / "tb_broken.vvp", "tb_broken", tmp_path)


def test_crash_fails(tmp_path, monkeypatch):
    (tmp_path / "tb_crash.sv").write_text("module tb_crash; initial $fatal(1, \"stop\"); endmodule\n")
    monkeypatch.setattr(logic, "TESTS", tmp_path)
    monkeypatch.setattr(logic, "BENCHES", {"crash": False})
    monkeypatch.setattr(logic, "RTL", [])
    monkeypatch.setattr(logic, "SIM_MODELS", [])
    with pytest.raises(LogicError):
        logic.run_bench("crash", tmp_path)


def test_missing_simulator_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(LogicError):
        logic.tool("iverilog")
    assert logic.main([]) != 0


def test_bad_arguments_fail():
    assert logic.main(["synth"]) != 0
    assert logic.main(["everything"]) != 0
