"""Vernier edges for the converter model: free stage delays, the stop code they give, and the joint edges."""

import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

from alkvern import measure, vernier
from alkvern.measure import MeasureError
from alkvern.ngspice import ROOT, SpiceError, level_includes, netlist_lines, run_folder
from alkvern.vernier import CODES, FIRST_EDGE, LAST_EDGE, STAGES, STEPS, VernierError

TOP = "vernier"
INSTANCE = "xdut"
LEVELS = ["spice/vernier.spice"]
SUPPLIES = ("vdd", "vss")
LEAD_NS = 1.0
HOLD_NS = 20.0
TAIL_NS = 20.0
SPAN_TARGET_NS = vernier.SPAN_TARGET_NS
EDGE_TOLERANCE_NS = 0.02
EDGE_WIDTH_NS = 0.018
JOINT_EDGES = (1, STEPS)
CALIBRATION_EDGES = (FIRST_EDGE, LAST_EDGE)
MAX_SEARCH_RUNS = 6
MAX_LOCATED_CODES = 3
RACE_CATCHES = (16, 15)
RACE_LEAST_CATCH = 12
CHECK_EDGE = 8
# starting guesses, from the nominal run at tt
SPAN_RACE_NS = 0.37
SPAN_CODE_STEP_NS = 0.27
RACE_SHIFT_GUESS_NS = 0.32
OFFSET_GUESS_NS = {0: 0.20, 1: 0.185}


class Device:
    def __init__(self, kind, drain, gate, source):
        self.kind, self.drain, self.gate, self.source = kind, drain, gate, source

    def other(self, node):
        return self.source if node == self.drain else self.drain


def logical_lines(text):
    """Deck lines with continuations joined, comments dropped and quoted expressions blanked."""
    lines = []
    for raw in text.split("\n"):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"'[^']*'|\{[^}]*\}", "0", line)
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def spice_cells(text):
    """{subcircuit: (ports, [(instance, nodes, cell)])}, lower case; the first definition of a name is kept."""
    cells, current = {}, None
    for line in logical_lines(text):
        words = line.lower().split()
        head = words[0]
        if head == ".subckt":
            name = words[1]
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = None if name in cells else (ports, [])
            if current is not None:
                cells[name] = current
        elif head == ".ends":
            current = None
        elif current is not None and head[0] in "xm":
            names = []
            for word in words[1:]:
                if "=" in word or word == "params:":
                    break
                names.append(word)
            if len(names) < 2:
                raise MeasureError(f"instance line without nodes: {line[:60]!r}")
            current[1].append((head, names[:-1], names[-1]))
    return cells


def flatten(cells, top=TOP):
    """Transistors of a subcircuit with their nodes named as ngspice names them below it (xlatch0.a)."""
    if top not in cells:
        raise MeasureError(f"the netlist defines no subcircuit {top}")
    devices = []

    def expand(name, mapping, prefix, depth):
        if depth > 20:
            raise MeasureError(f"subcircuit {name} nests too deeply")
        for instance, nodes, cell in cells[name][1]:
            local = [mapping.get(node, prefix + node) for node in nodes]
            if cell in cells:
                ports = cells[cell][0]
                if len(ports) != len(local):
                    raise MeasureError(f"{prefix}{instance} gives {len(local)} nodes to {cell}, which has {len(ports)}")
                expand(cell, dict(zip(ports, local)), f"{prefix}{instance}.", depth + 1)
            elif len(local) == 4 and ("fet" in cell or "mos" in cell):
                kind = "p" if ("pfet" in cell or "pmos" in cell) else "n"
                devices.append(Device(kind, local[0], local[1], local[2]))

    ports = cells[top][0]
    expand(top, dict(zip(ports, ports)), "", 0)
    return devices


def channel(devices, node):
    return [device for device in devices if node in (device.drain, device.source)]


def inverter_input(devices, node):
    """The one gate that drives the node through both an nfet and a pfet."""
    touching = channel(devices, node)
    gates = {device.gate for device in touching if device.kind == "n"} & {device.gate for device in touching if device.kind == "p"}
    gates -= {node}
    if len(gates) != 1:
        raise MeasureError(f"node {node} is driven by {len(gates)} complementary gates, one due")
    return gates.pop()


def stack_enable(devices, node, source):
    """The gate in series with the starved half of the stage that drives node from source: the latch's enable."""
    found = set()
    for device in channel(devices, node):
        if device.gate != source:
            continue
        middle = device.other(node)
        if middle in SUPPLIES:
            continue
        found |= {other.gate for other in channel(devices, middle) if other is not device and other.gate != source}
    if len(found) != 1:
        raise MeasureError(f"the stage at {node} is held by {len(found)} enables, one due")
    return found.pop()


def resolve_probes(devices, stages=STAGES):
    """Line nodes below the vernier: the start line's stage outputs, the stop nodes that hold them, and the
    nodes that feed stage 0 of each line.

    Stage j is the node whose inverter drives bit t<j>, and the stop node is the enable in series with it.
    """
    start, stop = [], []
    for stage in range(stages):
        node = inverter_input(devices, f"t{stage}")
        source = inverter_input(devices, node)
        if stage and source != start[-1]:
            raise MeasureError(f"stage {stage} ({node}) is fed by {source}, not by stage {stage - 1} ({start[-1]})")
        start.append(node)
        stop.append(stack_enable(devices, node, source))
    for stage in range(1, stages):
        if inverter_input(devices, stop[stage]) != stop[stage - 1]:
            raise MeasureError(f"stop node {stop[stage]} is not fed by {stop[stage - 1]}")
    return {"start_input": inverter_input(devices, start[0]), "start": start,
            "stop_input": inverter_input(devices, stop[0]), "stop": stop}


def netlist_text():
    """The leaves and levels a bench deck includes, as one text."""
    paths = [re.match(r'\.include "(.*)"', line)[1] for line in netlist_lines()]
    paths += [str(ROOT / path) for path in level_includes(LEVELS)]
    texts = []
    for path in paths:
        try:
            texts.append(Path(path).read_text())
        except OSError as error:
            raise MeasureError(f"cannot read {path}: {error}") from None
    return "\n".join(texts)


def probe_names(probes, instance=INSTANCE):
    names = [probes["start_input"], *probes["start"], probes["stop_input"], *probes["stop"]]
    return [f"{instance}.{name}" for name in names]


def first_crossing(time, signal, level, after, name, rising=None):
    """First crossing of the level after a time, in the direction given or in either."""
    directions = (True, False) if rising is None else (rising,)
    times = [value for direction in directions for value in measure.crossings(time, signal, level, direction)
             if value > after]
    if not times:
        raise MeasureError(f"{name} does not cross {level:.3f} V after {after:.3f} ns")
    return min(times)


def rising_at(index):
    """Both lines carry a rising edge into stage 0 and every stage inverts; index 0 is the line input."""
    return index % 2 == 0


def stage_delays(table, probes, vdd, instance=INSTANCE):
    """Free delays, ns, from one transient whose clock edge came after the start had run the whole start line.

    Launch delays run from the port edge (cmp or clk rising) to the node that feeds stage 0, and
    tau[j] from the node before stage j to its output, so stage j switches at
    port edge + launch + tau[0] + ... + tau[j].
    """
    time = np.asarray(table["time"], float)
    half = vdd / 2
    cmp = measure.crossings(time, table["cmp"], half, True)
    if not len(cmp):
        raise MeasureError("cmp does not rise")
    clocks = measure.crossings(time, table["clk"], half, True)
    clocks = clocks[clocks > cmp[0]]
    if not len(clocks):
        raise MeasureError("no clock edge after the start")
    stops = measure.crossings(time, table["stop"], half, True)
    stops = stops[stops > clocks[0]]
    if not len(stops):
        raise MeasureError("stop does not rise after the clock edge")
    found = {}
    for side, edge in (("start", cmp[0]), ("stop", clocks[0])):
        nodes = [probes[f"{side}_input"], *probes[side]]
        times = []
        for index, node in enumerate(nodes):
            name = f"{instance}.{node}"
            if name not in table:
                raise MeasureError(f"no vector {name}")
            times.append(first_crossing(time, table[name], half, edge, name, rising_at(index)))
        steps = np.diff(times)
        if np.any(steps <= 0):
            raise MeasureError(f"the {side} line switches out of order at stage {int(np.argmin(steps))}")
        found[side] = times
        found[f"launch_{side}_ns"] = times[0] - edge
        found[f"tau_{side}_ns"] = steps.tolist()
    caught = [stage for stage, (a, b) in enumerate(zip(found["start"][1:], found["stop"][1:])) if a >= b]
    if caught:
        raise MeasureError(f"the stop reached stage {caught[0]} before the start, so the start line did not run freely")
    return {"launch_start_ns": found["launch_start_ns"], "launch_stop_ns": found["launch_stop_ns"],
            "tau_start_ns": found["tau_start_ns"], "tau_stop_ns": found["tau_stop_ns"],
            "stop_delay_ns": float(stops[0] - clocks[0])}


def free_edges(delays):
    """Start arrival less stop arrival at every stage, ns, for a start that leads the clock edge by nothing.

    Stage k is passed when the interval exceeds this plus the latch's own offset, so it places F edge k.
    """
    start = delays["launch_start_ns"] + np.cumsum(delays["tau_start_ns"])
    stop = delays["launch_stop_ns"] + np.cumsum(delays["tau_stop_ns"])
    return (start - stop).tolist()


def race_arrivals(table, probes, vdd, start_ns, end_ns, passed, instance=INSTANCE):
    """Interval and race arrival differences {stage: ns} (start arrival from cmp less stop arrival from the
    clock) of one frame, at the line inputs (stage -1) and at the stages its start passed."""
    time = np.asarray(table["time"], float)
    half = vdd / 2
    cmp = measure.crossings(time, table["cmp"], half, True)
    cmp = cmp[(cmp > start_ns) & (cmp < end_ns)]
    if len(cmp) != 1:
        raise MeasureError(f"{len(cmp)} cmp edges in the frame at {start_ns:g} ns, one due")
    clocks = measure.crossings(time, table["clk"], half, True)
    clocks = clocks[clocks > cmp[0]]
    if not len(clocks):
        raise MeasureError(f"no clock edge after the start at {cmp[0]:g} ns")
    found = {}
    nodes = [(probes["start_input"], probes["stop_input"])] + list(zip(probes["start"], probes["stop"]))
    # the reset of the frame before may still run down the lines, in the other direction
    for index, (start, stop) in enumerate(nodes[:passed + 1]):
        rising = rising_at(index)
        start_at = first_crossing(time, table[f"{instance}.{start}"], half, cmp[0], start, rising)
        stop_at = first_crossing(time, table[f"{instance}.{stop}"], half, clocks[0], stop, rising)
        found[index - 1] = (start_at - cmp[0]) - (stop_at - clocks[0])
    return float(clocks[0] - cmp[0]), found


def race_gains(interval, arrivals, free):
    """Samples (lead ns, gain ns) of how much faster a stop stage ran in a frame than free, by stage parity,
    with the lead the stop trailed the start by at that stage; parity 'launch' is the line inputs."""
    samples = {0: [], 1: [], "launch": []}
    residual = {stage: arrivals[stage] - free[stage + 1] for stage in arrivals}
    for stage in sorted(arrivals):
        lead = interval - arrivals[stage]
        if stage < 0:
            samples["launch"].append((lead, residual[stage]))
        else:
            samples[stage % 2].append((lead, residual[stage] - residual[stage - 1]))
    return samples


def merge_gains(parts):
    merged = {0: [], 1: [], "launch": []}
    for part in parts:
        for key, values in part.items():
            merged[key] += values
    for key, values in merged.items():
        if not values:
            raise MeasureError(f"no race sample of stage parity {key}")
        merged[key] = sorted(values)
    return merged


def gain_at(samples, lead):
    leads, gains = zip(*samples)
    return float(np.interp(lead, leads, gains))


def race_shift(gains, edges, offsets, k):
    """Extra lead, ns, that the stop gains up to stage k when it catches the start there.

    A stop that trails the start closely runs faster than a free one. At the interval of edge k, stage
    j < k is passed with a lead of edge k less edge j plus that stage's own latch offset, and gains what
    the race frames showed at that lead. edges and offsets are the current prediction of stages 0 to 17.
    """
    inputs = edges[0] - (edges[1] - edges[0])
    shift = gain_at(gains["launch"], edges[k] - inputs + offsets[1])
    for stage in range(k):
        shift += gain_at(gains[stage % 2], edges[k] - edges[stage] + offsets[stage % 2])
    return shift


def predict(delays, gains, offsets, rounds=4):
    """Edges of stages 0 to 17, ns: free arrival, race shift and the latch offset of the stage's parity. The
    shift depends on the edges, so the prediction is repeated from the free edges."""
    free = free_edges(delays)
    shifts = [0.0] * STAGES
    for _ in range(rounds):
        edges = [free[stage] + shifts[stage] + offsets[stage % 2] for stage in range(STAGES)]
        shifts = [race_shift(gains, edges, offsets, stage) for stage in range(STAGES)]
    return [free[stage] + shifts[stage] + offsets[stage % 2] for stage in range(STAGES)]


def calibrate_race(delays, gains, located, rounds=6):
    """Latch offsets {parity: ns} that put the predicted edges 2 and 15 on the located ones, and the
    prediction of stages 0 to 17 with them."""
    missing = [k for k in CALIBRATION_EDGES if k not in located]
    if missing:
        raise MeasureError(f"F edges {missing} are needed to calibrate the predictor")
    offsets = dict(OFFSET_GUESS_NS)
    for _ in range(rounds):
        edges = predict(delays, gains, offsets)
        offsets = {k % 2: offsets[k % 2] + located[k] - edges[k] for k in CALIBRATION_EDGES}
    return offsets, predict(delays, gains, offsets)


def free_span(delays):
    """Span of the sixteen resolving stages (1 to 16), ns."""
    difference = np.subtract(delays["tau_start_ns"], delays["tau_stop_ns"])
    return float(np.sum(difference[1:STEPS + 1]))


def predictor_error(predicted, reference, edges=range(FIRST_EDGE + 1, LAST_EDGE)):
    """Largest distance, ns, between predicted and reference edges over the inner edges."""
    missing = [k for k in edges if k not in predicted or k not in reference]
    if missing:
        raise MeasureError(f"F edges {missing} are missing")
    return max(abs(predicted[k] - reference[k]) for k in edges)


def code_widths(edges):
    """Width of every code F = 2..16, ns: edge k less edge k - 1. A count that falls back reads negative."""
    missing = [k for k in range(1, STEPS + 1) if k not in edges]
    if missing:
        raise MeasureError(f"F edges {missing} are missing")
    return {k: edges[k] - edges[k - 1] for k in range(2, STEPS + 1)}


def search_code(span_of, target=SPAN_TARGET_NS, runs=MAX_SEARCH_RUNS):
    """The stop code whose span is nearest the target, from spans measured at a few codes.

    The span falls as the code rises, close to linearly, so each next code is where the line through the
    two nearest spans meets the target. Fails when the search ends on code 0 or 15 or takes more than runs
    codes. Returns (code, {code: span}).
    """
    spans = {}

    def measure_at(code):
        if len(spans) >= runs:
            raise VernierError(f"stop-code search unresolved after {runs} codes: {spans}")
        spans[code] = span_of(code)
        if not math.isfinite(spans[code]):
            raise VernierError(f"span at code {code} is not a number")
        ordered = [spans[c] for c in sorted(spans)]
        if any(later >= earlier for earlier, later in zip(ordered, ordered[1:])):
            raise VernierError(f"the span does not fall as the code rises: {spans}")

    code = (CODES - 1) // 2
    measure_at(code)
    while True:
        below = [c for c in spans if spans[c] <= target]
        above = [c for c in spans if spans[c] > target]
        low = max(above) if above else None
        high = min(below) if below else None
        if low is not None and high is not None and high - low == 1:
            break
        if high == 0 or low == CODES - 1:
            break
        known = sorted(spans, key=lambda c: abs(spans[c] - target))[:2]
        if len(known) == 2 and spans[known[0]] != spans[known[1]]:
            slope = (spans[known[0]] - spans[known[1]]) / (known[0] - known[1])
        else:
            slope = -SPAN_CODE_STEP_NS
        if slope >= 0:
            raise VernierError(f"the span does not fall as the code rises: {spans}")
        nearest = known[0]
        guess = int(round(nearest + (target - spans[nearest]) / slope))
        lowest = low + 1 if low is not None else 0
        highest = high - 1 if high is not None else CODES - 1
        guess = min(max(guess, lowest), highest)
        if guess in spans:
            guess = guess + 1 if spans[guess] > target else guess - 1
        measure_at(guess)
    best = min(spans, key=lambda c: (abs(spans[c] - target), -c))
    if best in (0, CODES - 1):
        raise VernierError(f"stop-code search ended on end code {best}, span {spans[best]:.3f} ns")
    return best, spans


class FreeBench(vernier.Bench):
    """The vernier bench's session, keeping the line nodes too, for free-delay runs between its frames."""

    def __init__(self, folder=None, vdd=None):
        self.probes = resolve_probes(flatten(spice_cells(netlist_text())))
        folder = Path(folder) if folder else run_folder("vernier_free")
        folder.mkdir(parents=True, exist_ok=True)
        super().__init__(folder, vdd, probes=[f"v({name})" for name in probe_names(self.probes)])
        self.free_runs = 0

    def free_delays(self, code):
        """Stage delays at a stop code from one transient: the clock is held low until HOLD_NS after the start,
        so the start runs the whole start line and the stop then runs the whole stop line."""
        schedule = vernier.Schedule(self.vdd)
        schedule.add(LEAD_NS, code)
        waves, _ = schedule.sources()
        starts, _ = schedule.starts()
        edge = starts[0] + 10.0 - LEAD_NS + HOLD_NS
        end = edge + TAIL_NS
        for name in waves:
            waves[name] += [(end + 1.0, waves[name][-1][1])]
        vdd = self.vdd
        # the clock held low, then one rising edge at edge, held high to the end
        waves["clk"] = [(0.0, 0.0), (edge, 0.0), (edge + vernier.EDGE_NS, vdd), (end + 1.0, vdd)]
        names = ["cmp", "clk", "stop", *probe_names(self.probes)]
        path = self.folder / "free.txt"
        if path.exists():
            path.unlink()
        self.free_runs += 1
        self.session.command(*vernier.alter_lines(waves), f"tran 100p {end:.4g}n 0 {vernier.TMAX}",
                             "wrdata free.txt " + " ".join(f"v({name})" for name in names))
        table = measure.read_table(path, names)
        table["time"] = table["time"] * 1e9
        return stage_delays(table, self.probes, vdd)


def locate_edges(bench, code, guesses, tolerance=EDGE_TOLERANCE_NS, history=None):
    """F edges {k: ns} at a code by the bench's own bracketing search, started at the guesses. An edge that
    lies outside the clock period reads as minus or plus infinity."""
    wanted = [(code, k, guess, EDGE_WIDTH_NS) for k, guess in guesses.items()]
    found = vernier.locate(bench, wanted, tolerance, history=history, fan=1, beyond=True)
    return {k: found[(code, k)] for k in guesses}


def offset_guesses(bare, readings, prior=None):
    """Latch offsets {parity: ns} to start the search from: the prior, held inside what readings (interval, F)
    at one code allow. bare holds the predicted edges of stages 0 to 17 with no offset, and F = n means
    edge n - 1 lies below the interval and edge n above it."""
    prior = dict(OFFSET_GUESS_NS if prior is None else prior)
    low, high = {0: -math.inf, 1: -math.inf}, {0: math.inf, 1: math.inf}
    for interval, count in readings:
        if 1 <= count - 1 < STAGES:
            parity = (count - 1) % 2
            high[parity] = min(high[parity], interval - bare[count - 1])
        if 1 <= count < STAGES:
            parity = count % 2
            low[parity] = max(low[parity], interval - bare[count])
    guesses = {}
    for parity in (0, 1):
        if low[parity] >= high[parity]:
            guesses[parity] = prior[parity]
        elif math.isfinite(low[parity]) and math.isfinite(high[parity]) and not low[parity] < prior[parity] < high[parity]:
            guesses[parity] = (low[parity] + high[parity]) / 2
        else:
            guesses[parity] = min(max(prior[parity], low[parity]), high[parity])
    return guesses


def inside_period(edges):
    """Edges with one found outside the clock period moved to the period's end, so a span taken from them is a
    bound: at least the span for an edge past the period, at most for one ahead of it."""
    return {k: min(max(value, 0.0), vernier.PERIOD_NS) for k, value in edges.items()}


def arrivals(delays):
    """Free arrival differences of the line inputs and stages 0 to 17, ns."""
    return [delays["launch_start_ns"] - delays["launch_stop_ns"], *free_edges(delays)]


def race_frames(bench, code, delays, history):
    """Race gains from one transient of two frames whose start is caught near the end of the line, at
    about edges 16 and 15, so the stop trails the start by every lead from the latch offset to a period."""
    free = arrivals(delays)
    guesses = predict(delays, {key: [(0.0, 0.0)] for key in (0, 1, "launch")}, dict(OFFSET_GUESS_NS))
    step = free_span(delays) / STEPS
    intervals = [min(guesses[k] + RACE_SHIFT_GUESS_NS - 0.25 * step, vernier.PERIOD_NS - vernier.LATE_NS)
                 for k in RACE_CATCHES]
    # both frames in one transient, whose table holds the line nodes of both
    readings, _, starts = bench.transient([(interval, code, 0) for interval in intervals])
    names = ["cmp", "clk", *probe_names(bench.probes)]
    path = bench.folder / "race.txt"
    if path.exists():
        path.unlink()
    bench.session.command("wrdata race.txt " + " ".join(f"v({name})" for name in names))
    table = measure.read_table(path, names)
    table["time"] = table["time"] * 1e9
    parts = []
    for (interval, count), start in zip(readings, starts):
        history.setdefault(code, []).append((interval, count))
        if count < RACE_LEAST_CATCH:
            raise MeasureError(f"a race frame at {interval:.3f} ns was caught at stage {count}, "
                               f"{RACE_LEAST_CATCH} or more due")
        measured, found = race_arrivals(table, bench.probes, bench.vdd, start, start + vernier.FRAME_NS, count)
        parts.append(race_gains(measured, found, free))
    return merge_gains(parts)


def model_edges(folder=None, reference=None, check=False, code=None):
    """Stop code, F edges 1 to 16 at it and the free delays behind them, for the converter model.

    Edges 1, 2, 15 and 16 are located at the ports; the inner ones are predicted from the free delays and
    two race frames, with one latch offset for each parity set by edges 2 and 15. predictor_error_ps is
    the largest distance of the prediction from the located edges 1 and 16 (and the check edge, also
    located with check), or from every inner edge of reference when that is given. Edges 1 and 16 carry
    the edge detector's delay near a clock edge, which the predictor leaves out.
    """
    bench = FreeBench(folder)
    try:
        delays = {}

        def free_span_at(code):
            if code not in delays:
                delays[code] = bench.free_delays(code)
            return free_span(delays[code])

        correction = SPAN_RACE_NS
        tried = {}
        given = code
        while True:
            if given is None:
                code, _ = search_code(lambda c: free_span_at(c) + correction)
            elif given in tried:
                break
            else:
                code = given
                free_span_at(code)
            if code in tried:
                break
            if len(tried) >= MAX_LOCATED_CODES:
                raise VernierError(f"the stop code moved from {sorted(tried)} to {code} after calibration")
            history = {}
            gains = race_frames(bench, code, delays[code], history)
            bare = predict(delays[code], gains, {0: 0.0, 1: 0.0})
            guesses = predict(delays[code], gains, offset_guesses(bare, history[code]))
            located = locate_edges(bench, code, {k: guesses[k] for k in CALIBRATION_EDGES}, history=history)
            span = vernier.span_from_edges(inside_period(located))
            tried[code] = (gains, located, history, span)
            correction = span - free_span(delays[code])
        gains, located, history, span = tried[code]
        outside = [k for k in CALIBRATION_EDGES if not math.isfinite(located[k])]
        if outside:
            raise VernierError(f"F edges {outside} lie outside the clock period at the chosen code {code}")
        offsets, predicted = calibrate_race(delays[code], gains, located)
        wanted = {k: predicted[k] for k in JOINT_EDGES}
        if check:
            wanted[CHECK_EDGE] = predicted[CHECK_EDGE]
        located.update(locate_edges(bench, code, wanted, history=history))
        kept = (*CALIBRATION_EDGES, *JOINT_EDGES)
        edges = {k: located[k] if k in kept else predicted[k] for k in range(1, STEPS + 1)}
        if reference is not None:
            error = predictor_error(dict(enumerate(predicted)), reference)
        else:
            inside = [k for k in sorted(wanted) if math.isfinite(located[k])]
            error = predictor_error(dict(enumerate(predicted)), located, inside) if inside else math.nan
        result = {"stop_code": code, "edges_ns": [edges[k] for k in range(1, STEPS + 1)],
                  "stop_delay_ns": delays[code]["stop_delay_ns"],
                  "tau_start_ns": delays[code]["tau_start_ns"], "tau_stop_ns": delays[code]["tau_stop_ns"],
                  "span_ns": span, "free_span_ns": free_span(delays[code]), "predictor_error_ps": 1e3 * error,
                  "predicted": predicted, "located": located, "offsets": offsets, "gains": gains,
                  "free_spans": {c: free_span(d) for c, d in delays.items()},
                  "codes_located": sorted(tried), "free_runs": bench.free_runs, "frames": bench.frames}
    finally:
        bench.close()
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    result["cpu_s"] = sum(usage.ru_utime + usage.ru_stime for usage in used)
    return result


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    try:
        result = model_edges(check="--check" in arguments)
    except (VernierError, MeasureError, SpiceError) as error:
        print(f"vernier_free: {error}", file=sys.stderr)
        return 1
    print(f"stop_code = {result['stop_code']}")
    for k, value in enumerate(result["edges_ns"], 1):
        print(f"edge_ns_{k} = {value:.6g}")
    for side in ("start", "stop"):
        for stage, value in enumerate(result[f"tau_{side}_ns"]):
            print(f"tau_{side}_ns_{stage} = {value:.6g}")
    for code, span in sorted(result["free_spans"].items()):
        print(f"free_span_ns_code_{code} = {span:.6g}")
    for parity, name in ((0, "even"), (1, "odd")):
        print(f"latch_offset_ps_{name} = {1e3 * result['offsets'][parity]:.6g}")
    for name in ("span_ns", "free_span_ns", "stop_delay_ns", "predictor_error_ps", "free_runs", "frames", "cpu_s"):
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
