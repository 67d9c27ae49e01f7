import pytest

from alkvern import flow
from alkvern.flow import FlowError


def timing_log(corner, setup, hold):
    return (f"Startpoint: t[3] (input port clocked by clk)\n"
            f"            -0.512   slack (VIOLATED)\n"
            f"== {corner} setup\nworst slack max {setup}\n"
            f"== {corner} hold\nworst slack min {hold}\n")


ROUTE_LOG = """[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 371.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 5 net violations.
[INFO ANT-0001] Found 7 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""

DRC_REPORT = """violation type: Short
	srcs: net _0412_ net _0413_
	bbox = ( 20.1, 30.2 ) - ( 20.3, 30.4) on Layer met1
violation type: Metal Spacing
	srcs: net _0101_ PIN/VGND
	bbox = ( 40.1, 10.2 ) - ( 40.3, 10.4) on Layer met2
"""

DEF = """VERSION 5.8 ;
DESIGN alkvern_ctrl ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 130500 121000 ) ;
"""

NETLIST = """module alkvern_ctrl (clk);
 input clk;
 sky130_fd_sc_hd__dfrtp_1 \\gray[0]$_DFF_PN0_  (.CLK(count_clk),
    .D(_0001_));
 sky130_fd_sc_hd__clkbuf_16 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__dlclkp_1 \\count_gate.gate  (.CLK(clknet_0_clk));
endmodule
"""


def test_slacks_of_a_corner():
    assert flow.parse_slacks(timing_log("slow", "-0.2500", "0.1250"), "slow") == (-0.25, 0.125)
    assert flow.parse_slacks(timing_log("fast", "1.5e-01", "-3.0000"), "fast") == (0.15, -3.0)


@pytest.mark.parametrize("values", [(-0.3, 0.2), (0.2, -0.3)])
def test_worst_corner_in_either_order(values):
    assert flow.worst(values) == -0.3


def test_worst_needs_a_corner():
    with pytest.raises(FlowError):
        flow.worst([])


@pytest.mark.parametrize("text", [
    "",
    "== slow setup\nworst slack max 0.1\n",
    "== slow hold\nworst slack min 0.1\n",
    timing_log("fast", "0.1", "0.2"),
    timing_log("slow", "INF", "0.2"),
    timing_log("slow", "0.1", "x"),
    timing_log("slow", "0.1", "0.2").replace("worst slack min", "worst slack max"),
    timing_log("slow", "0.1", "0.2") + "== slow setup\nworst slack max 0.3\n",
    "Error: timing.tcl, 12 can't read \"env(SPEF)\"\n" + timing_log("slow", "0.1", "0.2"),
])
def test_slacks_reject_garbled(text):
    with pytest.raises(FlowError):
        flow.parse_slacks(text, "slow")


def test_route_counts_last_drc_and_antenna():
    assert flow.parse_route(ROUTE_LOG, DRC_REPORT) == 3
    clean = ROUTE_LOG.replace("= 2.", "= 0.").replace("Found 1 net", "Found 0 net")
    assert flow.parse_route(clean, "") == 0


@pytest.mark.parametrize("log, report", [
    ("", DRC_REPORT),
    (ROUTE_LOG.replace("ANT-0002", "ANT-9999"), DRC_REPORT),
    (ROUTE_LOG.replace("DRT-0199", "DRT-9999"), DRC_REPORT),
    (ROUTE_LOG, ""),
    (ROUTE_LOG, DRC_REPORT + DRC_REPORT),
])
def test_route_rejects_missing_or_inconsistent(log, report):
    with pytest.raises(FlowError):
        flow.parse_route(log, report)


def test_die_and_cells():
    assert flow.parse_die(DEF) == (130.5, 121.0)
    assert flow.count_cells(NETLIST) == 3


@pytest.mark.parametrize("text", ["", DEF.replace("DIEAREA", "DIE"), DEF.replace("UNITS", "UNIT")])
def test_die_rejects_garbled(text):
    with pytest.raises(FlowError):
        flow.parse_die(text)


@pytest.mark.parametrize("text", ["module alkvern_ctrl (clk);\nendmodule\n", "",
                                  NETLIST + "module alkvern_correct (clk);\n sky130_fd_sc_hd__inv_1 a (.A(clk));\nendmodule\n"])
def test_cells_reject_empty_or_hierarchical_netlist(text):
    with pytest.raises(FlowError):
        flow.count_cells(text)


def fake_run(tmp_path, monkeypatch, slow, fast):
    work = tmp_path / "orfs"
    for corner, (setup, hold) in (("slow", slow), ("fast", fast)):
        (work / f"timing_{corner}.log").parent.mkdir(parents=True, exist_ok=True)
        (work / f"timing_{corner}.log").write_text(timing_log(corner, setup, hold))
    for path, text in ((flow.ROUTE_LOG, ROUTE_LOG), (flow.REPORTS / "5_route_drc.rpt", DRC_REPORT),
                       (flow.DESIGN / "6_final.def", DEF), (flow.DESIGN / "6_final.v", NETLIST)):
        (work / path).parent.mkdir(parents=True, exist_ok=True)
        (work / path).write_text(text)
    monkeypatch.setattr(flow, "run_flow", lambda folder: work)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return work


def test_bench_prints_worst_of_both_corners(tmp_path, monkeypatch, capsys):
    fake_run(tmp_path, monkeypatch, ("0.40", "-0.02"), ("-0.10", "0.30"))
    assert flow.main([]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = -0.1000" in out
    assert "hold_slack_ns = -0.0200" in out
    assert "violations = 3" in out


@pytest.mark.parametrize("missing", ["timing_fast.log", str(flow.ROUTE_LOG), str(flow.DESIGN / "6_final.def")])
def test_bench_fails_on_a_missing_report(tmp_path, monkeypatch, capsys, missing):
    work = fake_run(tmp_path, monkeypatch, ("0.40", "0.02"), ("0.10", "0.30"))
    (work / missing).unlink()
    assert flow.main([]) == 1
    assert "= " not in capsys.readouterr().out


def test_script_failure_is_reported(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(flow, "SCRIPT", tmp_path / "run.sh")
    monkeypatch.setattr(flow, "CACHE", tmp_path / "cache")
    (tmp_path / "run.sh").write_text("echo 'the flow failed' >&2\nexit 3\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.main([]) == 1
    assert "exited with 3" in capsys.readouterr().err


def flow_sources(root, rtl="module alkvern_ctrl; endmodule\n"):
    (root / "rtl").mkdir(parents=True, exist_ok=True)
    (root / "flow").mkdir(parents=True, exist_ok=True)
    (root / "rtl" / "alkvern_ctrl.sv").write_text(rtl)
    (root / "flow" / "config.mk").write_text("export NUM_CORES = 1\n")


def test_flow_key_follows_the_sources(tmp_path, monkeypatch):
    flow_sources(tmp_path)
    first = flow.flow_key(tmp_path)
    assert flow.flow_key(tmp_path) == first
    flow_sources(tmp_path, rtl="module alkvern_ctrl; wire a; endmodule\n")
    assert flow.flow_key(tmp_path) != first
    second = flow.flow_key(tmp_path)
    script = tmp_path / "run.sh"
    script.write_text("exit 0\n")
    monkeypatch.setattr(flow, "SCRIPT", script)
    assert flow.flow_key(tmp_path) != second


def test_flow_key_needs_sources(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "flow").mkdir()
    with pytest.raises(FlowError):
        flow.flow_key(tmp_path)


class Result:
    def __init__(self, returncode):
        self.returncode, self.stdout, self.stderr = returncode, "", "flow failed"


def test_flow_runs_once_for_two_callers(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(flow, "flow_key", lambda: "abc")
    monkeypatch.setattr(flow.subprocess, "run", lambda *args, **kwargs: calls.append(args) or Result(0))
    first = flow.run_flow(tmp_path, cache=tmp_path / "cache")
    second = flow.run_flow(tmp_path, cache=tmp_path / "cache")
    assert first == second == tmp_path / "cache" / "abc"
    assert len(calls) == 1
    assert (tmp_path / "flow_reused.txt").read_text().strip() == str(first)


def test_failed_flow_is_not_reused(tmp_path, monkeypatch):
    results = [Result(1), Result(0)]
    monkeypatch.setattr(flow, "flow_key", lambda: "abc")
    monkeypatch.setattr(flow.subprocess, "run", lambda *args, **kwargs: results.pop(0))
    with pytest.raises(FlowError):
        flow.run_flow(tmp_path, cache=tmp_path / "cache")
    assert flow.run_flow(tmp_path, cache=tmp_path / "cache") == tmp_path / "cache" / "abc"
    assert not results
