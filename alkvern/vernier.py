"""Vernier bench: stop-code search, code edges, the joint and the hold, measured at the block's ports."""

import math
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

from alkvern import measure
from alkvern.measure import MeasureError
from alkvern.ngspice import PDK_ROOT, Session, SpiceError, corner, deck, run_folder

PERIOD_NS = 5.0
FRAME_NS = 35.0
SETTLE_NS = 10.0
STEPS = 16
STAGES = 18
CODES = 16
SPAN_TARGET_NS = 16 * 0.3125
JOINT_WINDOW_STEPS = 2
JOINT_COARSE_NS = 0.06
JOINT_RESOLUTION_NS = 0.02
CODE_SETTLE_NS = 150.0
HOLD_CYCLES = 30
EDGE_NS = 0.05
PROBE_MARGIN_NS = 0.02
FIRST_EDGE = 2
LAST_EDGE = 15
LAST_PROBE_NS = 0.005
LATE_NS = 0.3
SPAN_TOLERANCE_NS = 0.01
SEARCH_TOLERANCE_NS = 0.04
EDGE_TOLERANCE_NS = 0.02
CODE_STEP_NS = 0.017
STAGE_EDGES = (2, 4, 7, 10, 13, 15)
EDGE_BOW_NS = 0.045
EDGE_ALTERNATION_NS = 0.02
EDGE_WIDTH_NS = 0.018
STEP_WIDTH_NS = 0.032
OFFSET_GUESS_NS = 0.05
SAMPLE_COARSENESS = 2
READ_CYCLES = 5
LOGIC_READ_CYCLES = 4
READ_AHEAD_NS = 0.3
CLOCK_MARGIN_NS = 0.5
REFINE_BELOW_NS = 0.15
KIT_CELLS = Path(PDK_ROOT, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
DRIVERS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__inv_2")
LOADS = ("sky130_fd_sc_hd__buf_1",)
TMAX = "1n"
BITS = [f"t{index}" for index in range(STAGES)]
PORTS = ["cmp", "clk", "stop", *BITS]


class VernierError(RuntimeError):
    pass


def kit_cells(names=DRIVERS + LOADS, path=KIT_CELLS):
    """The kit's own netlists of the driver and load cells."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise VernierError(f"no kit cell library: {error}") from None
    found = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise VernierError(f"kit cell {name} not found in {path}")
        found.append(match[0])
    return "\n".join(found)


def bench_body():
    t = " ".join(BITS)
    lines = [kit_cells(), "",
             "vdd vdd 0 {vdd}", "vss vss 0 0", "",
             "* logic levels through kit buffers, as the core receives them",
             "vbias_en_in bias_en_in 0 {vdd}",
             "xbias_en bias_en_in vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2",
             "vvrst_in vrst_in 0 pwl(0 {vdd} 1 {vdd})", "xvrst vrst_in vss vss vdd vdd vrst sky130_fd_sc_hd__buf_2",
             "varm_in arm_in 0 pwl(0 0 1 0)", "xarm arm_in vss vss vdd vdd arm sky130_fd_sc_hd__buf_2"]
    for bit in range(4):
        lines += [f"vsc{bit}_in sc{bit}_in 0 pwl(0 0 1 0)", f"xsc{bit} sc{bit}_in vss vss vdd vdd sc{bit} sky130_fd_sc_hd__buf_2"]
    lines += ["", "* 200 MHz clock through a clock buffer, a pwl that gives each frame the periods that may launch",
              "* its stop and a hold frame every period; the line sees the clock only through the edge detector,",
              "* which is idle once the stop has launched, and each clock edge costs some 24 time points",
              "vclk_in clk_in 0 pwl(0 0 1 0)",
              "xclk clk_in vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4", "",
              "* comparator output stage estimate: an inverter driven by a slow edge",
              "vcmp_in cmp_in 0 pwl(0 {vdd} 1 {vdd})", "xcmp cmp_in vss vss vdd vdd cmp sky130_fd_sc_hd__inv_2", "",
              f"xdut vdd vss bias_en cmp clk arm vrst sc0 sc1 sc2 sc3 stop {t} vernier", "",
              "* every output loaded by the logic's input cell, as in the converter"]
    for name in ["stop", *BITS]:
        lines.append(f"x{name}_logic {name} vss vss vdd vdd {name}_logic sky130_fd_sc_hd__buf_1")
    # at the default trtol the same frame read up to 25 ps apart from one run to the next,
    # because the step control of the slow starved edges depends on where the breakpoints fall;
    # KLU reads the same frames to 0.1 ps at about three quarters of the CPU time; bypass skips the
    # devices whose terminals have not moved, a quarter less CPU with the latch outputs within 3 ps
    lines += ["", ".option trtol=1 klu bypass=1", ".save " + " ".join(f"v({name})" for name in PORTS)]
    return "\n".join(lines)


class Schedule:
    """Frames of one transient: each frame resets, arms, raises cmp ahead of a clock edge and reads t."""

    def __init__(self, vdd):
        self.vdd = vdd
        self.frames = []

    def add(self, lead_ns, code, hold_cycles=0):
        # a start close to the clock edge may launch one period late, so its frame is longer
        extra = int(hold_cycles) + (1 if lead_ns < LATE_NS else 0)
        self.frames.append((float(lead_ns), int(code), extra))

    def starts(self):
        """Frame starts; a frame whose code differs from the one before waits for the bias to settle."""
        starts, now, previous = [], SETTLE_NS, None
        for lead, code, hold in self.frames:
            if previous is not None and code != previous:
                now += CODE_SETTLE_NS
            starts.append(now)
            now += FRAME_NS + PERIOD_NS * hold
            previous = code
        return starts, now

    def sources(self):
        """Pwl vectors of vrst, arm, cmp (inverted at the driver input) and the four trim bits."""
        starts, end = self.starts()
        high = self.vdd
        waves = {name: [] for name in ("vrst", "arm", "cmp", "sc0", "sc1", "sc2", "sc3")}

        def step(name, when, level):
            wave = waves[name]
            value = high if level else 0.0
            if not wave:
                wave += [(0.0, value)]
            elif wave[-1][1] != value:
                wave += [(when, wave[-1][1]), (when + EDGE_NS, value)]

        first = self.frames[0][1] if self.frames else 0
        for name, level in (("vrst", 1), ("arm", 0), ("cmp", 1)):
            step(name, 0.0, level)
        for bit in range(4):
            step(f"sc{bit}", 0.0, (first >> bit) & 1)
        for index, (start, (lead, code, hold)) in enumerate(zip(starts, self.frames)):
            # the new code is set as the previous frame ends, so it settles before this frame
            for bit in range(4):
                step(f"sc{bit}", start - CODE_SETTLE_NS + 1.0, (code >> bit) & 1)
            step("vrst", start, 1)
            step("arm", start, 0)
            step("cmp", start, 1)
            step("vrst", start + 2.5, 0)
            step("arm", start + 3.0, 1)
            step("cmp", start + 10.0 - lead, 0)
            if index + 1 < len(self.frames):
                # the start latch is set-only, so cmp falls again only ahead of a further frame
                step("cmp", start + FRAME_NS - 3.0 + PERIOD_NS * hold, 1)
        waves["clk"] = clock_wave(starts, self.frames, high)
        for name in waves:
            waves[name] += [(end + 1.0, waves[name][-1][1])]
        return waves, end


def clock_wave(starts, frames, vdd):
    """Pwl of the 200 MHz clock, rising at whole periods, in windows around each frame's launch.

    A frame's clock gives the first rising edge after cmp rises, which launches the stop, the edge before
    it as well where cmp rises close to it, and the edge after it for a start close to the edge, which
    may launch a period late; a hold frame keeps it to its
    end, since its outputs are judged with the clock running. Outside these periods the clock is held
    low, and the source has no breakpoints there; after the last frame's last rising edge it stays high,
    since a falling edge there would only cost time points.
    """
    wave = [(0.0, 0.0)]
    for index, (start, (lead, code, extra)) in enumerate(zip(starts, frames)):
        # the cmp port's edge lies within some 0.1 ns of its source's, so within half a nanosecond of a
        # period's end both edges around it run
        rise = start + 10.0 - lead
        first = math.floor((rise - CLOCK_MARGIN_NS) / PERIOD_NS) + 1
        late = 1 if lead < LATE_NS else 0
        if extra > late:
            last = math.floor((start + FRAME_NS + PERIOD_NS * extra) / PERIOD_NS) - 1
        else:
            last = math.floor((rise + CLOCK_MARGIN_NS) / PERIOD_NS) + 1 + late
        for edge in range(first, last + 1):
            rise = edge * PERIOD_NS
            wave += [(rise, 0.0), (rise + EDGE_NS, vdd)]
            if edge < last or index + 1 < len(frames):
                wave += [(rise + PERIOD_NS / 2, vdd), (rise + PERIOD_NS / 2 + EDGE_NS, 0.0)]
    return wave


def alter_lines(waves):
    source = {"vrst": "vvrst_in", "arm": "varm_in", "cmp": "vcmp_in", "clk": "vclk_in",
              "sc0": "vsc0_in", "sc1": "vsc1_in", "sc2": "vsc2_in", "sc3": "vsc3_in"}
    lines = []
    for name, wave in waves.items():
        values = " ".join(f"{when * 1e-9:.6g} {level:.6g}" for when, level in wave)
        lines.append(f"alter @{source[name]}[pwl] = [ {values} ]")
    return lines


def frame_readings(table, starts, frames, vdd):
    """(interval ns, F, periods late, read time, stop delay from its clock edge) of every frame, from the ports."""
    time_ns = table["time"] * 1e9
    cmp_rises = measure.crossings(time_ns, table["cmp"], vdd / 2, True)
    clk_rises = measure.crossings(time_ns, table["clk"], vdd / 2, True)
    stop_rises = measure.crossings(time_ns, table["stop"], vdd / 2, True)
    readings = []
    for start, (lead, code, hold) in zip(starts, frames):
        end = start + FRAME_NS + PERIOD_NS * hold
        rise = cmp_rises[(cmp_rises > start) & (cmp_rises < end)]
        stop = stop_rises[(stop_rises > start) & (stop_rises < end)]
        if len(rise) != 1 or len(stop) != 1:
            raise MeasureError(f"frame at {start:g} ns: {len(rise)} cmp edges and {len(stop)} stop edges, one each due")
        later = clk_rises[clk_rises > rise[0]]
        before = clk_rises[clk_rises < stop[0]]
        if not len(later) or not len(before):
            raise MeasureError(f"frame at {start:g} ns: no clock edge around the start")
        interval = later[0] - rise[0]
        launch = int(np.searchsorted(clk_rises, before[-1]))
        # at ss_cold and the slow codes the stop leaves the last stage close to the logic's read, so the
        # search reads one period later and the hold run checks the logic's own read time
        read = before[-1] + READ_CYCLES * PERIOD_NS - READ_AHEAD_NS
        late = launch - int(np.searchsorted(clk_rises, later[0]))
        readings.append((interval, thermometer(table, time_ns, read, vdd), late, read, stop[0] - before[-1]))
    return readings


def thermometer(table, time_ns, when, vdd):
    """F, the number of delay latches the start passed; odd bits are inverted by the line."""
    passed = []
    for index, name in enumerate(BITS):
        level = measure.level_at(time_ns, table[name], when)
        if 0.1 * vdd < level < 0.9 * vdd:
            raise MeasureError(f"{name} is {level:.3f} V at {when:.2f} ns, neither low nor high")
        passed.append((level > vdd / 2) != bool(index % 2))
    return int(sum(passed))


def span_from_edges(edges):
    """Sixteen steps from the mean step between F edges 2 and 15.

    Edge 1 is left out because the edge detector pulls it in near a clock edge, and edge 16
    because at the slow codes it lies past one period. Edges 2 to 15 hold 13 codes, one more of
    one stage kind than of the other, so on a line whose two kinds alternate in code width this
    is not sixteen mean steps.
    """
    if FIRST_EDGE not in edges or LAST_EDGE not in edges:
        raise MeasureError(f"F edges {FIRST_EDGE} and {LAST_EDGE} are needed")
    return (edges[LAST_EDGE] - edges[FIRST_EDGE]) * STEPS / (LAST_EDGE - FIRST_EDGE)


def least_step(bounds):
    """Least code width, ns: the lower bound of each F edge less the upper bound of the edge before.

    bounds maps k to (low, high) for every edge from 1 to 16. A code that is never read gives a
    negative width, because its two edges share one bracket. Edges 1 and 16 may lie outside the
    clock period (infinite bounds), which edge_margin reports; the codes they close are then left out.
    """
    missing = [k for k in range(1, STEPS + 1) if k not in bounds]
    if missing:
        raise MeasureError(f"F edges {missing} are missing")
    inner = [k for k in range(FIRST_EDGE, STEPS) if not all(math.isfinite(value) for value in bounds[k])]
    if inner:
        raise MeasureError(f"F edges {inner} lie outside one clock period")
    # an edge whose readings crossed (not monotonic) spans both of its bounds
    widths = [min(bounds[k + 1]) - max(bounds[k]) for k in range(1, STEPS)
              if all(math.isfinite(value) for value in bounds[k] + bounds[k + 1])]
    return min(widths)


def edge_margin(bounds, period=PERIOD_NS, outside=PROBE_MARGIN_NS):
    """Least distance, ns, of edges 1 and 16 inside the clock period; an edge found outside it reads as
    outside less its distance to the period end that was probed, so the figure is negative."""
    first, last = bounds[1], bounds[STEPS]
    low = min(first) if math.isfinite(first[0]) else -outside
    high = max(last) if math.isfinite(last[1]) else period + outside
    return min(low, period - high)


def code_steps(steps):
    """Largest change of the step between adjacent codes, as a share of the nominal step, and 1 if the step
    falls at every code; steps maps each code to its step, ns."""
    codes = sorted(steps)
    if len(codes) < 2 or codes != list(range(codes[0], codes[-1] + 1)):
        raise MeasureError(f"the steps of codes {codes} are not a run of adjacent codes")
    changes = [steps[code + 1] - steps[code] for code in codes[:-1]]
    largest = max(abs(change) for change in changes) / (SPAN_TARGET_NS / STEPS)
    return largest, int(all(change < 0 for change in changes))


def joint_error(points, edges):
    """Largest distance, ns, from a reading (interval, G) to where the straight line through edges gives G.

    G is F less 16 for each clock period that the stop came late. The line is fitted to the edges
    given (the inner ones, away from the clock edges), so the edge detector's delay near a clock
    edge shows as error.
    """
    keys = sorted(edges)
    if len(keys) < 2:
        raise MeasureError("two F edges at least are needed for the line")
    slope, offset = np.polyfit(keys, [edges[k] for k in keys], 1)
    worst = 0.0
    for interval, count in points:
        low = offset + slope * (count - 1)
        high = offset + slope * count
        worst = max(worst, low - interval, interval - high)
    return worst


class Bench:
    """One ngspice session on the bench deck; each run simulates a schedule of frames."""

    def __init__(self, folder=None, vdd=None, probes=()):
        """probes are further vectors to keep, for runs that read inner nodes."""
        self.folder = Path(folder) if folder else run_folder("vernier")
        self.vdd = float(vdd if vdd is not None else corner()["vdd"])
        body = bench_body() + ("\n.save " + " ".join(probes) if probes else "")
        text = deck("vernier bench", body, includes=["spice/vernier.spice"])
        self.session = Session(self.folder, "vernier", text)
        self.runs = 0
        self.frames = 0
        self.offset = OFFSET_GUESS_NS
        self.stop_delay = 0.0

    def run(self, frames):
        """Readings [(interval ns, G)], the port table and frame starts, for frames [(interval, code, hold cycles)].

        G is F less 16 for each clock period that the stop came late. Each frame gets a transient of its
        own from the operating point at its code, in reset, so no frame sees a settling bias and none
        spends time points on resetting the line after the frame before; the table and starts returned
        are those of the last frame.
        """
        found, table, starts = [], None, None
        for frame in frames:
            readings, table, starts = self.transient([frame])
            found += readings
        return found, table, starts

    def transient(self, frames):
        """One transient over frames of one code."""
        schedule = Schedule(self.vdd)
        for interval, code, hold in frames:
            schedule.add(interval - self.offset, code, hold)
        waves, end = schedule.sources()
        self.runs += 1
        self.frames += len(frames)
        path = self.folder / "ports.txt"
        if path.exists():
            path.unlink()
        # alter without reset: reset would restore the deck's pwl sources
        out = self.session.command(*alter_lines(waves), f"tran 100p {end:.4g}n 0 {TMAX}",
                                   "wrdata ports.txt " + " ".join(f"v({name})" for name in PORTS))
        if "non-increasing" in out:
            raise VernierError("a frame schedule gave a pwl source times out of order")
        table = measure.read_table(path, PORTS)
        starts, _ = schedule.starts()
        readings = frame_readings(table, starts, schedule.frames, self.vdd)
        if self.runs == 1:
            # the cmp driver and port thresholds shift the interval from the lead asked for, by some
            # OFFSET_GUESS_NS at tt; the first run measures it
            self.offset = float(np.mean([reading[0] - lead for reading, (lead, _, _) in zip(readings, schedule.frames)]))
        found = [(interval, count - STEPS * late) for interval, count, late, read, delay in readings]
        self.stop_delay = max([self.stop_delay] + [delay for *_, delay in readings])
        if os.environ.get("VERNIER_TRACE"):
            for (interval, count), (_, code, _) in zip(found, frames):
                print(f"run {self.runs} code {code} interval {interval:.4f} G {count}", file=sys.stderr)
        return found, table, starts

    def close(self):
        self.session.close()


def locate(bench, wanted, tolerance, rounds=10, beyond=False, bounds=False, history=None, fan=2):
    """F edges by parallel search: wanted is [(code, k, guess ns, first width ns)], returns {(code, k): ns},
    or with bounds {(code, k): (low ns, high ns)}.

    With beyond, an edge that lies past the last interval of one period is returned as infinite, and
    one ahead of the first as minus infinite.

    Every reading of a code narrows every bracket of that code, since F grows with the interval.
    history maps a code to its readings [(interval, G)] so far; they seed the brackets, and the
    readings taken here are added to it. An edge not yet bracketed on both sides is first probed at
    fan intervals a width apart around its guess, so a good guess brackets it in one run, and then
    stepped out from. A wide bracket is split where the F counts at its ends place the edge, a narrow
    one in half.
    """
    history = {} if history is None else history
    state = {}
    for code, k, guess, width, *own in wanted:
        state[(code, k)] = {"low": None, "high": None, "guess": guess, "width": width, "fresh": True,
                            "moved": None, "repeats": 0,
                            "tolerance": own[0] if own else tolerance}

    def narrow(code, interval, count):
        for (key_code, k), entry in state.items():
            if key_code != code:
                continue
            if count <= k and (entry["low"] is None or interval > entry["low"][0]):
                entry["low"] = (interval, count)
            if count > k and (entry["high"] is None or interval < entry["high"][0]):
                entry["high"] = (interval, count)

    def outside(entry):
        low, high = entry["low"], entry["high"]
        if high is None and low is not None and low[0] >= PERIOD_NS - 2 * LAST_PROBE_NS:
            return math.inf
        if low is None and high is not None and high[0] <= PROBE_MARGIN_NS + 2 * LAST_PROBE_NS:
            return -math.inf
        return None

    for code in {code for code, _ in state}:
        for interval, count in history.get(code, []):
            narrow(code, interval, count)

    for _ in range(rounds):
        probes = []
        for (code, k), entry in state.items():
            low, high, width = entry["low"], entry["high"], entry["width"]
            entry["stepped"] = False
            if beyond and outside(entry) is not None:
                continue
            if low is not None and high is not None and high[0] - low[0] <= entry["tolerance"]:
                continue
            if low is not None and high is not None and high[0] - low[0] <= 2 * width:
                share = (k + 0.5 - low[1]) / (high[1] - low[1])
                # edges squeezed at one end of a bracket would keep the split there, so it is held to the
                # middle half, and halved outright once one end has moved twice running
                share = 0.5 if entry["repeats"] >= 2 else min(max(share, 0.25), 0.75)
                probes.append((low[0] + share * (high[0] - low[0]), code))
                entry["split"] = (low, high)
                continue
            centre = entry["guess"]
            if low is not None:
                centre = max(centre, low[0] + width / 2)
            if high is not None:
                centre = min(centre, high[0] - width / 2)
            if entry["fresh"]:
                tried = [centre + (index - (fan - 1) / 2) * width for index in range(fan)]
            elif low is not None and (high is None or centre - low[0] <= high[0] - centre):
                # step out from the side nearer the guess, a width further each run
                tried, entry["stepped"] = [low[0] + width], True
            else:
                tried, entry["stepped"] = [high[0] - width], True
            probes += [(interval, code) for interval in tried
                       if (low is None or interval > low[0]) and (high is None or interval < high[0])]
            entry["fresh"] = False
        if not probes:
            break
        # a probe outside one period would refer to another clock edge
        probes = [(min(max(interval, PROBE_MARGIN_NS), PERIOD_NS - LAST_PROBE_NS), code) for interval, code in probes]
        probes = sorted(set(probes), key=probes.index)
        readings, _, _ = bench.run([(interval, code, 0) for interval, code in probes])
        for (_, code), (interval, count) in zip(probes, readings):
            history.setdefault(code, []).append((interval, count))
            narrow(code, interval, count)
        for entry in state.values():
            if entry.get("split") is None:
                continue
            low, high = entry.pop("split")
            moved = "low" if entry["low"] != low else "high" if entry["high"] != high else None
            entry["repeats"] = entry["repeats"] + 1 if moved and moved == entry["moved"] else 1
            entry["moved"] = moved
        for entry in state.values():
            low, high = entry["low"], entry["high"]
            if entry["stepped"] and (low is None or high is None or high[0] - low[0] > 2 * entry["width"]):
                entry["width"] *= 2
    found, unresolved = {}, []
    for key, entry in state.items():
        low, high = entry["low"], entry["high"]
        if beyond and outside(entry) is not None:
            side = outside(entry)
            found[key] = (side, side) if bounds else side
            continue
        # readings of one interval in different frames may disagree by a few ps at an edge, and by more where
        # the count is not monotonic; such an edge keeps its crossed bounds, so the widths beside it read negative
        if low is None or high is None or high[0] - low[0] > entry["tolerance"]:
            unresolved.append(key)
        else:
            found[key] = (low[0], high[0]) if bounds else (low[0] + high[0]) / 2
    if unresolved:
        raise MeasureError(f"F edges (code, k) {unresolved} not found within {rounds} runs")
    return found


class Line:
    """F edges found so far at each code, for the guesses of the next search, and every reading taken at
    each code, which seeds the brackets of the next search there."""

    def __init__(self):
        self.edges = {}
        self.readings = {}

    def guess(self, code, k):
        known = [c for c in self.edges if k in self.edges[c]]
        if not known:
            return 0.16 + (k - 1) * 0.3125
        if max(known) - min(known) < 2:
            # the step falls by some CODE_STEP_NS a code, so edge k moves by k - 1 of that; two neighbouring
            # codes, each to some 20 ps, would give too rough a slope
            nearest = min(known, key=lambda c: abs(c - code))
            return self.edges[nearest][k] - (k - 1) * CODE_STEP_NS * (code - nearest)
        # the trim is linear in delay, so a straight line over every code seen
        slope, offset = np.polyfit(known, [self.edges[c][k] for c in known], 1)
        return offset + slope * code

    def add(self, code, k, value):
        self.edges.setdefault(code, {})[k] = value


def span_at(bench, line, code, tolerance=SEARCH_TOLERANCE_NS):
    """Span of sixteen steps at a trim code and how far off it may be, ns; infinite if edge 15 lies past
    one period."""
    width = 0.04 if line.edges else 0.3
    found = locate(bench, [(code, k, line.guess(code, k), width) for k in (FIRST_EDGE, LAST_EDGE)], tolerance,
                   beyond=True, bounds=True, history=line.readings)
    edges = {k: sum(found[(code, k)]) / 2 for k in (FIRST_EDGE, LAST_EDGE)}
    for k, value in edges.items():
        if math.isfinite(value):
            line.add(code, k, value)
    span = span_from_edges(edges)
    if not math.isfinite(span):
        return span, 0.0
    error = sum(found[(code, k)][1] - found[(code, k)][0] for k in (FIRST_EDGE, LAST_EDGE)) / 2
    return span, error * STEPS / (LAST_EDGE - FIRST_EDGE)


def search_stop_code(bench, line=None, target=SPAN_TARGET_NS, first_tolerance=SEARCH_TOLERANCE_NS):
    """Search of sc[3:0] for the span nearest the target; the span falls as the code rises, close to linearly.

    The span is measured at the middle code, the code where the line through the spans so far meets
    the target is measured next, and so on until two adjacent codes straddle the target. Where their
    spans lie too close to call, both are measured again to a finer tolerance, and the nearer is
    chosen; if the call stays too close at the span tolerance, the higher code is. Returns (code, span ns, {code: span}). A search that ends on code 0 or 15 fails, because
    the trim range then no longer covers the line.
    """
    line = line if line is not None else Line()
    spans, errors = {}, {}

    def span(code, tolerance=first_tolerance):
        if code not in spans or errors[code] > tolerance * STEPS / (LAST_EDGE - FIRST_EDGE):
            spans[code], errors[code] = span_at(bench, line, code, tolerance)
        return spans[code]

    def ends():
        # the first code at or below the target, and the last above it short of that one
        below = [c for c in spans if spans[c] <= target]
        high = min(below) if below else CODES
        above = [c for c in spans if spans[c] > target and c < high]
        return (max(above) if above else -1), high

    def next_code(low, high):
        finite = {c: spans[c] for c in spans if math.isfinite(spans[c])}
        codes = sorted(finite)
        slope = -STEPS * CODE_STEP_NS
        if len(codes) >= 2 and codes[-1] - codes[0] >= 2:
            fitted = np.polyfit(codes, [finite[c] for c in codes], 1)[0]
            # a fit far from the expected slope comes from the tolerance of the spans, not the trim
            slope = min(max(fitted, 2.5 * slope), 0.4 * slope)
        if codes:
            nearest = min(codes, key=lambda c: abs(finite[c] - target))
            guess = nearest + (finite[nearest] - target) / -slope
        elif low >= 0:
            # edge 15 past one period puts the span some 0.5 ns over the target at least, two codes' worth
            guess = low + 2
        else:
            guess = (low + high) / 2
        if not low < guess < high:
            # the line misses the codes left open, so they are halved instead
            guess = (low + high) / 2
        return min(max(int(round(guess)), low + 1), high - 1)

    span((CODES - 1) // 2)
    low, high = ends()
    while high - low > 1 and high > 0 and low < CODES - 1:
        span(next_code(low, high))
        low, high = ends()
    candidates = [code for code in (low, high) if 0 <= code < CODES]

    def called():
        distances = [abs(spans[code] - target) for code in candidates]
        return abs(distances[0] - distances[1]) > sum(errors[code] for code in candidates)

    tolerance = first_tolerance
    while len(candidates) == 2 and not called() and tolerance > SPAN_TOLERANCE_NS:
        tolerance /= 2
        for code in candidates:
            span(code, tolerance)
    if len(candidates) == 2 and not called():
        # edges read some 10 ps apart from one transient to the next, so a closer call is left to the
        # shorter span, which widens the code at the joint rather than narrowing it
        best = high
    else:
        best = min(candidates, key=lambda code: abs(spans[code] - target))
    if best in (0, CODES - 1):
        raise VernierError(f"stop-code search ended on end code {best}, span {spans[best]:.3f} ns")
    return best, spans[best], spans


def joint_intervals(step_ns, spacing=JOINT_COARSE_NS):
    """Intervals within two steps of a clock edge on either side, spacing apart."""
    count = int(math.ceil(JOINT_WINDOW_STEPS * step_ns / spacing))
    near = [spacing * (index + 0.5) for index in range(count)]
    return near + [PERIOD_NS - value for value in near]


def joint_refinements(points, resolution=JOINT_RESOLUTION_NS):
    """Midpoints of neighbouring readings (interval, G) of one sweep window that differ in G and lie further
    apart than resolution."""
    ordered = sorted(points)
    return [(a + b) / 2 for (a, ga), (b, gb) in zip(ordered, ordered[1:])
            if ga != gb and b - a > resolution and (a < PERIOD_NS / 2) == (b < PERIOD_NS / 2)]


def joint_sweep(bench, code, step_ns, rounds=4, known=()):
    """Readings near both clock edges: a coarse sweep, then every change of G bisected to the resolution.

    Readings known at the code from earlier runs that fall in either window join the sweep, and a
    coarse interval within half a spacing of one of them is not run.
    """
    intervals = joint_intervals(step_ns)
    reach = max(intervals[:len(intervals) // 2]) + JOINT_COARSE_NS / 2
    points = [(interval, count) for interval, count in known if interval < reach or interval > PERIOD_NS - reach]
    intervals = [interval for interval in intervals
                 if all(abs(interval - other) >= JOINT_COARSE_NS / 2 for other, _ in points)]
    if intervals:
        found, _, _ = bench.run([(interval, code, 0) for interval in intervals])
        points = points + found
    for _ in range(rounds):
        probes = joint_refinements(points)
        if not probes:
            return points
        found, _, _ = bench.run([(interval, code, 0) for interval in probes])
        points = points + found
    if joint_refinements(points):
        raise MeasureError(f"the joint sweep is not resolved to {JOINT_RESOLUTION_NS * 1e3:.0f} ps within {rounds} runs")
    return points


def hold_check(table, vdd, launch_ns, cycles=HOLD_CYCLES):
    """1 if stop and t[17:0] keep one resolved value from the logic's read for the cycles after it."""
    time_ns = table["time"]
    first = None
    for cycle in range(LOGIC_READ_CYCLES, LOGIC_READ_CYCLES + cycles):
        when = launch_ns + cycle * PERIOD_NS - READ_AHEAD_NS
        if when > time_ns[-1]:
            raise MeasureError(f"the hold record ends before cycle {cycle}")
        levels = [measure.level_at(time_ns, table[name], when) for name in ["stop", *BITS]]
        if any(0.1 * vdd < level < 0.9 * vdd for level in levels):
            return 0
        word = tuple(level > vdd / 2 for level in levels)
        if first is None:
            first = word
        elif word != first:
            return 0
    return int(first[0])


def edge_guesses(edges, wanted):
    """Guesses of the F edges wanted at one code from the edges found there, {k: ns}.

    Odd and even latches resolve on opposite polarities, so the steps alternate between two sizes;
    given four edges or more of both parities the guess is a line with a bow and that alternation,
    otherwise the straight line.
    """
    known = sorted(edges)
    if len(known) < 2:
        raise MeasureError("two F edges at least are needed for a guess")
    if not all(math.isfinite(edges[k]) for k in known):
        raise MeasureError(f"F edges {edges} are not all finite")
    parities = {k % 2 for k in known}

    def columns(ks):
        ks = np.asarray(ks, float)
        if len(known) >= 5 and len(parities) == 2:
            return np.column_stack([np.ones_like(ks), ks, ks * ks, (-1.0) ** ks])
        return np.column_stack([np.ones_like(ks), ks])

    fit, *_ = np.linalg.lstsq(columns(known), np.array([edges[k] for k in known]), rcond=None)
    return dict(zip(wanted, (columns(wanted) @ fit).tolist()))


def edges_at(bench, line, code, steps_ns, coarse=1):
    """Bounds of the F edges 1 to 16 at one code; the two that give the span to the finer tolerance.

    coarse widens both tolerances, for a mismatch sample judged on code widths of some 300 ps.
    A few inner edges are found first, guessed from the line between edges 2 and 15, and the rest
    from a fit to those.
    """
    first = line.edges.get(code, {}).get(FIRST_EDGE, line.guess(code, FIRST_EDGE))
    # at tt the inner edges bow some EDGE_BOW_NS late of the line, even ones EDGE_ALTERNATION_NS more
    # and odd ones as much less
    line_guess = {k: first + steps_ns * (k - FIRST_EDGE) + EDGE_ALTERNATION_NS * (-1) ** k
                  + EDGE_BOW_NS * 4 * (k - FIRST_EDGE) * (LAST_EDGE - k) / (LAST_EDGE - FIRST_EDGE) ** 2
                  for k in range(1, STEPS + 1)}
    bounds = {}
    for stage in (STAGE_EDGES, None):
        ks = stage if stage else [k for k in range(1, STEPS + 1) if k not in bounds]
        if stage:
            guesses = line_guess
        else:
            centres = {k: sum(value) / 2 for k, value in bounds.items() if all(map(math.isfinite, value))}
            guesses = edge_guesses(centres, ks)
        wanted = [(code, k, guesses[k], coarse * EDGE_WIDTH_NS,
                   coarse * (SPAN_TOLERANCE_NS if k in (FIRST_EDGE, LAST_EDGE) else EDGE_TOLERANCE_NS)) for k in ks]
        located = locate(bench, wanted, coarse * EDGE_TOLERANCE_NS, beyond=True, bounds=True,
                         history=line.readings, fan=1)
        bounds.update({k: located[(code, k)] for k in ks})
    outside = [k for k in range(FIRST_EDGE, STEPS) if not all(math.isfinite(side) for side in bounds[k])]
    if outside:
        raise MeasureError(f"F edges {outside} lie outside one clock period at code {code}")
    return bounds


def refine_least(bench, line, code, bounds, tolerance, below=REFINE_BELOW_NS, rounds=STEPS):
    """Bounds with the edges of the narrowest code narrowed to the tolerance, over and over until the code
    whose width has the least lower bound has both its edges within it, or that bound is below no longer.

    least_step of the result is then the least code width to the tolerance where it lies under below,
    and otherwise a lower bound on it from the coarser brackets."""
    for _ in range(rounds):
        widths = {k: min(bounds[k + 1]) - max(bounds[k]) for k in range(1, STEPS)
                  if all(math.isfinite(value) for value in bounds[k] + bounds[k + 1])}
        if not widths:
            raise MeasureError("no code has both its edges inside the clock period")
        narrowest = min(widths, key=widths.get)
        wide = [k for k in (narrowest, narrowest + 1) if bounds[k][1] - bounds[k][0] > tolerance]
        if not wide or widths[narrowest] >= below:
            return bounds
        wanted = [(code, k, sum(bounds[k]) / 2, EDGE_WIDTH_NS, tolerance) for k in wide]
        located = locate(bench, wanted, tolerance, beyond=True, bounds=True, history=line.readings, fan=1)
        bounds.update({k: located[(code, k)] for k in wide})
    raise MeasureError(f"the narrowest code at code {code} was not resolved within {rounds} rounds")


def measure_trimmed(bench, line, coarse=1):
    """Stop-code search, then every edge at the chosen code: what a mismatch sample is judged on.

    A sample (coarse over 1) brackets every edge to twice its tolerance first, and then only the edges
    of the narrowest code to it, while that code's width may lie under REFINE_BELOW_NS.
    """
    figures = {}
    code, _, spans = search_stop_code(bench, line, first_tolerance=coarse * SEARCH_TOLERANCE_NS)
    figures["stop_code"] = code
    figures["code_margin"] = min(code, CODES - 1 - code)
    middle = (CODES - 1) // 2
    if middle in spans and math.isfinite(spans[middle]):
        figures["mid_step_ps"] = 1e3 * spans[middle] / STEPS
    if coarse > 1:
        bounds = edges_at(bench, line, code, spans[code] / STEPS, 2 * coarse)
        bounds = refine_least(bench, line, code, bounds, coarse * EDGE_TOLERANCE_NS)
    else:
        bounds = edges_at(bench, line, code, spans[code] / STEPS, coarse)
    edges = {k: sum(value) / 2 for k, value in bounds.items()}
    figures["span_ns"] = span_from_edges(edges)
    figures["min_step_ps"] = 1e3 * least_step(bounds)
    figures["edge_margin_ps"] = 1e3 * edge_margin(bounds)
    return figures, code, spans, edges


def measure_span(bench):
    """Stop-code search and the span at the chosen code from edges 2 and 15 alone, for the drawn cell's row."""
    line = Line()
    code, _, spans = search_stop_code(bench, line)
    step = spans[code] / STEPS
    wanted = [(code, k, line.edges[code][k], 0.02, SPAN_TOLERANCE_NS) for k in (FIRST_EDGE, LAST_EDGE)]
    found = locate(bench, wanted, SPAN_TOLERANCE_NS, history=line.readings)
    edges = {k: found[(code, k)] for k in (FIRST_EDGE, LAST_EDGE)}
    return {"stop_code": code, "code_margin": min(code, CODES - 1 - code), "span_ns": span_from_edges(edges),
            "search_step_ps": 1e3 * step}


def measure_all(bench, sampled=False):
    """Every figure of the bench, in print order; a mismatch sample stops after the trimmed edges."""
    line = Line()
    figures, code, spans, edges = measure_trimmed(bench, line, SAMPLE_COARSENESS if sampled else 1)
    if sampled:
        return figures

    # step at every code from edge 15, edge 2 from the straight line over the codes searched
    known = {c: dict(line.edges.get(c, {})) for c in range(CODES)}
    # outward from the codes searched two at a time, so each guess comes from a line over the nearer codes
    remaining = [c for c in range(CODES) if LAST_EDGE not in known[c]]
    while remaining:
        seen = [c for c in line.edges if LAST_EDGE in line.edges[c]]
        remaining.sort(key=lambda c: min(abs(c - other) for other in seen))
        batch, remaining = remaining[:2], remaining[2:]
        wanted = [(c, LAST_EDGE, line.guess(c, LAST_EDGE), STEP_WIDTH_NS) for c in batch]
        # edge 2 at the end codes as well, since its line over the codes searched alone would be steered
        # by some 20 ps at each of them
        wanted += [(c, FIRST_EDGE, line.guess(c, FIRST_EDGE), STEP_WIDTH_NS) for c in batch if c in (1, CODES - 1)]
        for (c, k), value in locate(bench, wanted, 0.04, beyond=True, history=line.readings, fan=3).items():
            known[c][k] = value
            if math.isfinite(value):
                line.add(c, k, value)
    for c in range(CODES):
        known[c].setdefault(FIRST_EDGE, line.guess(c, FIRST_EDGE))
    steps = {c: (known[c][LAST_EDGE] - known[c][FIRST_EDGE]) / (LAST_EDGE - FIRST_EDGE) for c in range(CODES)}
    # a code whose edge 15 lies past one period has a span over 5.3 ns and no step printed
    finite = {c: value for c, value in steps.items() if math.isfinite(value)}
    for c in sorted(finite):
        figures[f"step_ps_{c}"] = 1e3 * finite[c]
    figures["stepped_codes"] = len(finite)
    largest, ordered = code_steps(finite)
    figures["code_step_pct"] = 100 * largest
    figures["code_order"] = ordered

    # joint at the chosen code
    step = (edges[LAST_EDGE] - edges[FIRST_EDGE]) / (LAST_EDGE - FIRST_EDGE)
    readings = joint_sweep(bench, code, step, known=line.readings.get(code, []))
    inner = {k: edges[k] for k in range(3, STEPS - 1)}
    figures["joint_error_ps"] = 1e3 * joint_error(readings, inner)

    # hold from the logic's read on, for a start caught near the end of the line, which settles last
    far = min(edges[LAST_EDGE] + step, PERIOD_NS - LATE_NS)
    hold_readings, table, starts = bench.run([(far, code, HOLD_CYCLES + LOGIC_READ_CYCLES)])
    time_ns = table["time"] * 1e9
    clocks = measure.crossings(time_ns, table["clk"], bench.vdd / 2, True)
    stops = measure.crossings(time_ns, table["stop"], bench.vdd / 2, True)
    if len(stops) != 1:
        raise MeasureError(f"{len(stops)} stop edges in the hold run, one due")
    launch = clocks[clocks < stops[0]][-1]
    table = dict(table, time=time_ns)
    figures["hold_ok"] = hold_check(table, bench.vdd, launch)
    figures["stop_delay_ns"] = bench.stop_delay
    return figures


def main(argv=None):
    span_only = "--span" in (sys.argv[1:] if argv is None else argv)
    bench = None
    try:
        bench = Bench()
        if span_only:
            figures = measure_span(bench)
        else:
            # a mismatch sample is judged on the trimmed step alone, so it spends no frames on the rest
            figures = measure_all(bench, sampled=bool(os.environ.get("SIGNOFF_SEED")))
    except (VernierError, MeasureError, SpiceError) as error:
        print(f"vernier: {error}", file=sys.stderr)
        return 1
    finally:
        if bench is not None:
            bench.close()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"runs = {bench.runs}")
    print(f"frames = {bench.frames}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
