"""Flow bench of alkvern_ctrl: the stock OpenROAD flow on sky130_fd_sc_hd, then
OpenSTA on the routed design at the slow and fast corners, one a session."""

import fcntl
import hashlib
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from alkvern.ngspice import ROOT, run_folder

SCRIPT = ROOT / "flow" / "run.sh"
CACHE = ROOT / "build" / "flow"
CORNERS = ("slow", "fast")
DESIGN = Path("results/sky130hd/alkvern_ctrl/base")
REPORTS = Path("reports/sky130hd/alkvern_ctrl/base")
ROUTE_LOG = Path("logs/sky130hd/alkvern_ctrl/base/5_2_route.log")
FINAL_LOG = Path("logs/sky130hd/alkvern_ctrl/base/6_report.log")

# the flow takes about 5 minutes of CPU; this only stops a hang
TIME_LIMIT = 1800

NUMBER = r"([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
SLACK = re.compile(rf"^worst slack (max|min) {NUMBER}\s*$")
STA_ERROR = re.compile(r"^(Error|\[ERROR)\b")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.IGNORECASE)
DIE_AREA = re.compile(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;")
DEF_UNITS = re.compile(r"^UNITS DISTANCE MICRONS (\d+) ;")
INSTANCE = re.compile(r"^\s*sky130_fd_sc_hd__\w+\s+\S+\s*\(")


class FlowError(RuntimeError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no {path}")
    return path.read_text(errors="replace")


def parse_slacks(text, corner):
    """Setup and hold slack in ns from one corner's timing log."""
    slacks = {}
    section = None
    for line in text.splitlines():
        if STA_ERROR.match(line):
            raise FlowError(f"{corner}: OpenSTA error: {line.strip()}")
        marker = re.match(r"^== (\w+) (setup|hold)\s*$", line)
        if marker:
            if marker.group(1) != corner:
                raise FlowError(f"{corner}: the log is for the {marker.group(1)} corner")
            section = marker.group(2)
            continue
        if section is None or not line.startswith("worst slack"):
            continue
        match = SLACK.match(line)
        if not match:
            raise FlowError(f"{corner}: unreadable slack line: {line.strip()!r}")
        side, value = match.groups()
        if (section, side) not in (("setup", "max"), ("hold", "min")):
            raise FlowError(f"{corner}: {side} slack under the {section} heading")
        if section in slacks:
            raise FlowError(f"{corner}: {section} slack printed twice")
        slacks[section] = float(value)
        section = None
    for section in ("setup", "hold"):
        if section not in slacks:
            raise FlowError(f"{corner}: no {section} slack")
    return slacks["setup"], slacks["hold"]


def worst(values):
    """The least of the corners' slacks."""
    values = list(values)
    if not values:
        raise FlowError("no corner was timed")
    return min(values)


def parse_route(log, drc_report):
    """Routing DRC and antenna violations left at the end of detailed routing."""
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise FlowError("the route log gives no violation count")
    antenna = ANTENNA_NETS.findall(log)
    if not antenna:
        raise FlowError("the route log gives no antenna check")
    drc = int(counts[-1])
    entries = sum(1 for line in drc_report.splitlines() if DRC_ENTRY.match(line))
    if entries != drc:
        raise FlowError(f"the route log counts {drc} violations and its DRC report {entries}")
    return drc + int(antenna[-1])


def parse_die(def_text):
    """Die width and height in um from the final DEF."""
    units = None
    for line in def_text.splitlines():
        match = DEF_UNITS.match(line)
        if match:
            units = int(match.group(1))
            continue
        match = DIE_AREA.match(line)
        if match:
            if not units:
                raise FlowError("DIEAREA comes before the DEF's units")
            x0, y0, x1, y1 = (int(value) for value in match.groups())
            return (x1 - x0) / units, (y1 - y0) / units
    raise FlowError("the DEF gives no die area")


def count_cells(netlist):
    modules = re.findall(r"^\s*module\s", netlist, re.MULTILINE)
    if len(modules) != 1:
        raise FlowError(f"the routed netlist holds {len(modules)} modules, not one flat module")
    cells = sum(1 for line in netlist.splitlines() if INSTANCE.match(line))
    if not cells:
        raise FlowError("the routed netlist holds no cells")
    return cells


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def flow_key(root=ROOT):
    """Hash of what the flow reads from the project, the RTL and the flow's own files, and of the kit and
    flow it runs on."""
    digest = hashlib.sha256()
    sources = sorted((root / "rtl").glob("*.sv")) + sorted(path for path in (root / "flow").iterdir() if path.is_file())
    if not sources:
        raise FlowError(f"no RTL or flow files under {root}")
    for path in [*sources, Path(SCRIPT)]:
        digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        digest.update(f"{name}={os.environ.get(name, '')}".encode() + b"\0")
    return digest.hexdigest()[:16]


def run_flow(folder, cache=None):
    """ORFS work folder of the routed design.

    The flow bench and the converter's tt run both need the routed design, and signoff may start them
    together, so the flow runs once for each set of sources, in a folder named by their hash, and a caller
    that finds another running waits on its lock. folder is kept for a run log of the caller's own.
    """
    key = flow_key()
    cache = Path(cache or CACHE)
    cache.mkdir(parents=True, exist_ok=True)
    work = cache / key
    done_mark = cache / f"{key}.done"
    with open(cache / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if done_mark.exists():
            (Path(folder) / "flow_reused.txt").write_text(f"{work}\n")
            return work
        try:
            done = subprocess.run(["bash", str(SCRIPT), str(work)], capture_output=True, text=True,
                                  timeout=TIME_LIMIT)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow ran past {TIME_LIMIT} s") from None
        if done.returncode != 0:
            raise FlowError(f"the flow script exited with {done.returncode}:\n{(done.stdout + done.stderr)[-3000:]}")
        done_mark.write_text(f"{work}\n")
    return work


def bench(folder):
    work = run_flow(folder)
    setups, holds = [], []
    for corner in CORNERS:
        setup, hold = parse_slacks(read(work / f"timing_{corner}.log"), corner)
        print(f"{corner}: setup {setup:.3f} ns, hold {hold:.3f} ns")
        setups.append(setup)
        holds.append(hold)
    violations = parse_route(read(work / ROUTE_LOG), read(work / REPORTS / "5_route_drc.rpt"))
    width, height = parse_die(read(work / DESIGN / "6_final.def"))
    cells = count_cells(read(work / DESIGN / "6_final.v"))
    print(f"die: {width:.2f} um by {height:.2f} um, {width * height:.0f} um2, {cells} cells")
    return worst(setups), worst(holds), violations


def main(arguments):
    if arguments:
        print(f"error: unknown arguments {arguments}", file=sys.stderr)
        return 1
    try:
        setup, hold, violations = bench(run_folder("flow"))
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"cpu: {cpu_seconds():.0f} s")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
