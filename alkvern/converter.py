"""The whole converter at transistor level, with its logic in Icarus through d_cosim."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from alkvern import flow, logic_power, measure, ngspice, trim
from alkvern.ngspice import ROOT, SpiceError

CLOCK_NS = 5.0
FRAME_CYCLES = 200
WAIT_CYCLES = 600
ARM_LEAD_NS = 35 * CLOCK_NS
EN_NS = 21.0
WRITE_NS = 101.0
SUPPLY_RAMP_NS = 5.0
STD_CELLS = Path(ngspice.PDK_ROOT, "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
USED_CELLS = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_4")
COSIM_TOP = ROOT / "benches" / "converter_cosim.sv"

CONTROLS = ["trk", "az", "conv", "ramp_rst", "arm", "vrst", "bias_en"]
RAMP_CODE = [f"rc{bit}" for bit in range(5)]
STOP_CODE = [f"sc{bit}" for bit in range(4)]
THERMOMETER = [f"t{bit}" for bit in range(18)]
SAVED = ["i(vdd)", "v(xcore.top)", "v(xcore.vcm)", "v(xcore.cmp)", "v(arm)", "v(az)", "v(trk)", "v(clk)"]
SOLVER = "klu xtrtol=7 method=gear"
STEP_NS = 0.5
REPORT = re.compile(r"^conversion raw=(\d+) data=(\d+) at=([0-9.]+)\s*$")
USAGE = {"Accepted timepoints": "points", "Rejected timepoints": "rejected", "Transient iterations": "iterations",
         "Transient analysis time": "transient_s", "Transient load time": "load_s"}
ADDRESS = {"ramp": 0, "stop": 1, "offset": 2, "gain": 3}


class ConverterError(RuntimeError):
    pass


def kit_cells(folder):
    """The few standard cells the bench uses, cut from the kit's SPICE into the run folder."""
    text = STD_CELLS.read_text()
    found = []
    for name in USED_CELLS:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.S | re.M | re.I)
        if not match:
            raise ConverterError(f"{name} not found in {STD_CELLS}")
        found.append(match.group(0))
    path = folder / "std_cells.spice"
    path.write_text("\n".join(found) + "\n")
    return path


def compile_logic(folder):
    """The logic and its cosimulation top, compiled for d_cosim."""
    if not trim.RTL:
        raise ConverterError("rtl/ holds no SystemVerilog")
    target = folder / "logic.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(target), str(COSIM_TOP), *map(str, trim.RTL)],
                            capture_output=True, text=True)
    if result.returncode:
        raise ConverterError(f"iverilog failed: {result.stderr.strip()[:400]}")
    return target


def bus(prefix, width):
    """Digital nodes of a vector, MSB first as d_cosim wants for Icarus."""
    return [f"{prefix}{bit}" for bit in reversed(range(width))]


def frame_start_ns():
    """Start of the first frame: en, then the bias wait."""
    return EN_NS + CLOCK_NS * WAIT_CYCLES


def input_pwl(volts):
    """vin held for each frame, stepped in the middle of the frame before."""
    points = [(0.0, volts[0])]
    for index, value in enumerate(volts[1:], 1):
        change = frame_start_ns() + (index - 0.5) * FRAME_CYCLES * CLOCK_NS
        points += [(change, volts[index - 1]), (change + 1.0, value)]
    return " ".join(f"{time:.3f}n {value:.6f}" for time, value in points)


def writes_pwl(words):
    """we, waddr and wdata for a sequence of (address, data) writes, one a cycle apart by four."""
    we, address, data = [(0.0, 0)], [[(0.0, 0)] for _ in range(2)], [[(0.0, 0)] for _ in range(14)]
    for index, (where, value) in enumerate(words):
        start = WRITE_NS + 20 * CLOCK_NS * index + CLOCK_NS / 2
        we += [(start, 0), (start + 0.05, 1), (start + CLOCK_NS, 1), (start + CLOCK_NS + 0.05, 0)]
        for bit in range(2):
            level = (where >> bit) & 1
            address[bit] += [(start - 1.0, address[bit][-1][1]), (start - 0.95, level)]
        for bit in range(14):
            level = (value >> bit) & 1
            data[bit] += [(start - 1.0, data[bit][-1][1]), (start - 0.95, level)]

    def source(node, points):
        text = " ".join(f"{time:.3f}n {'{vdd}' if level else '0'}" for time, level in points)
        return f"v{node} {node} 0 pwl({text})"

    lines = [source("we", we)]
    lines += [source(f"waddr{bit}", points) for bit, points in enumerate(address)]
    lines += [source(f"wdata{bit}", points) for bit, points in enumerate(data)]
    return lines


def body(volts, stop_code, ramp_code, logic, cells, options=SOLVER):
    """Bench around alkvern_core: supplies, clock, input, trim writes, logic and its bridges."""
    analog_in = ["clk_logic", "rst_n", "en", "we", "waddr1", "waddr0", *bus("wdata", 14),
                 "stop_logic", *[f"{name}_logic" for name in reversed(THERMOMETER)]]
    digital_in = ["d_" + name for name in analog_in]
    digital_out = ([f"d_{name}" for name in CONTROLS] + bus("d_rc", 5) + bus("d_sc", 4)
                   + bus("d_data", 10) + ["d_valid"] + bus("d_raw", 12))
    driven = [f"d_{name}" for name in CONTROLS] + [f"d_rc{bit}" for bit in range(5)] + [f"d_sc{bit}" for bit in range(4)]

    lines = [
        f'.include "{cells}"',
        *[f'.include "{ROOT / path}"' for path in ngspice.level_includes(["spice/vernier.spice", "spice/alkvern_core.spice"])],
        "",
        "* supplies from 0, the macro on vdd, bench drivers on vbench",
        f"vdd vdd 0 pwl(0 0 {SUPPLY_RAMP_NS}n {{vdd}})",
        f"vbench vbench 0 pwl(0 0 {SUPPLY_RAMP_NS}n {{vdd}})",
        "vss vss 0 0",
        "",
        "* clock and its buffer in the macro",
        f"vclk clk_source 0 pulse(0 {{vdd}} 1n 50p 50p {CLOCK_NS / 2 - 0.05:.3f}n {CLOCK_NS}n)",
        "rclk clk_source clk_pad 50",
        "xclock clk_pad vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_4",
        "xclock_logic clk vss vss vdd vdd clk_logic sky130_fd_sc_hd__buf_1",
        "",
        "* input through its source resistance",
        f"vin vin_source 0 pwl({input_pwl(volts)})",
        "rin vin_source vin 1k",
        "",
        "* reset, enable and trim writes",
        "vrst_n rst_n 0 pwl(0 0 10n 0 10.05n {vdd})",
        f"ven en 0 pwl(0 0 {EN_NS}n 0 {EN_NS + 0.05}n {{vdd}})",
        *writes_pwl([(ADDRESS["ramp"], ramp_code), (ADDRESS["stop"], stop_code)]),
        "",
        "* core",
        "xcore vdd vss vin clk bias_en trk az conv ramp_rst arm vrst " + " ".join(RAMP_CODE + STOP_CODE)
        + " stop " + " ".join(THERMOMETER) + " alkvern_core",
        "",
        "* core outputs into logic inputs",
        "xstop_logic stop vss vss vdd vdd stop_logic sky130_fd_sc_hd__buf_1",
        *[f"x{name}_logic {name} vss vss vdd vdd {name}_logic sky130_fd_sc_hd__buf_1" for name in THERMOMETER],
        "",
        "* logic",
        f"abridge_in [{' '.join(analog_in)}] [{' '.join(digital_in)}] bridge_in",
        ".model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        f"alogic [{' '.join(digital_in)}] [{' '.join(digital_out)}] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{logic}"]',
        f"abridge_out [{' '.join(driven)}] [{' '.join(name[2:] + '_drive' for name in driven)}] bridge_out",
        ".model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p",
        ".save " + " ".join(SAVED),
        "",
        "* code models would cut trtol to 1, which triples the run time, and KLU halves it again",
        "* gear integration keeps trapezoidal ringing off the fast logic edges at the 0.5 ns step",
        f".option {options}",
        *[f"x{name[2:]}_buffer {name[2:]}_drive vss vss vdd vdd {name[2:]} sky130_fd_sc_hd__buf_2" for name in driven],
    ]
    return "\n".join(lines)


def reports(text):
    """(raw, data, time in ns) of each conversion the logic printed."""
    found = []
    for line in text.split("\n"):
        if line.startswith("conversion"):
            match = REPORT.match(line.strip())
            if not match:
                raise ConverterError(f"unparsed conversion line: {line!r}")
            found.append((int(match[1]), int(match[2]), float(match[3])))
    return found


def run(volts, stop_code, ramp_code, folder, extra_ns=150.0, step_ns=STEP_NS, options=SOLVER, power_frame=-2,
        outside=()):
    """One transient converting the inputs in order; returns the conversions, the mean vdd current of a frame and
    the wave figures over every frame but those listed in outside (inputs beyond the span)."""
    cells = kit_cells(folder)
    logic = compile_logic(folder)
    stop_ns = frame_start_ns() + len(volts) * FRAME_CYCLES * CLOCK_NS + extra_ns
    text = ngspice.deck("alkvern converter", body(volts, stop_code, ramp_code, logic, cells, options))
    (folder / "conversions.txt").unlink(missing_ok=True)
    with ngspice.Session(folder, "converter", text, timeout=3600) as session:
        # uic skips the operating point, which can fail on the latches and would leave them metastable.
        # The bias then starts up during the logic's bias wait, and vrst holds the latches reset through it.
        session.command(f"tran {step_ns}n {stop_ns:.1f}n 0 {step_ns}n uic")
        effort = usage(session.command("rusage all"))
        session.command("wrdata waves.txt " + " ".join(SAVED))
        try:
            conversions = reports((folder / "conversions.txt").read_text())
        except OSError:
            raise ConverterError("the logic wrote no conversions.txt") from None
        if len(conversions) != len(volts):
            raise ConverterError(f"{len(conversions)} conversions reported for {len(volts)} inputs")

        # the frame before the last, whose logic inputs are flushed whole
        start, stop = power_window(conversions, power_frame)
        found = session.measure(f"meas tran supply avg i(vdd) from={start:.3f}n to={stop:.3f}n")
    if "supply" not in found:
        raise ConverterError("the supply current was not measured")
    before = cpu_seconds()
    netlist = routed_logic(folder)
    effort["logic_flow_s"] = cpu_seconds() - before
    logic = logic_power.logic_current_ma(folder / "logic_inputs.txt", folder / "logic_power", start, stop, netlist)
    table = measure.read_table(folder / "waves.txt", SAVED)
    vdd = float(ngspice.corner()["vdd"])
    effort.update(point_rates(table["time"], conversions))
    return conversions, -found["supply"] * 1e3, logic, wave_figures(table, conversions, vdd, outside), effort


def cpu_seconds():
    """CPU time of this process and of its waited-for children."""
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(usage.ru_utime + usage.ru_stime for usage in used)


def usage(text):
    """Time points, iterations and CPU seconds of the last transient, from ngspice's rusage all."""
    found = {}
    for line in text.split("\n"):
        name, _, value = line.partition("=")
        if name.strip() in USAGE:
            try:
                found[USAGE[name.strip()]] = float(value)
            except ValueError:
                raise ConverterError(f"unreadable rusage line: {line!r}") from None
    missing = [key for key in USAGE.values() if key not in found]
    if missing:
        raise ConverterError(f"rusage gave no {', '.join(missing)}")
    return found


def point_rates(time, conversions):
    """Accepted time points per us in the bias wait and over the converted frames."""
    time = np.asarray(time, float) * 1e9
    start, stop = frame_start_ns(), conversions[-1][2] if conversions else 0.0
    if len(time) < 2 or not stop > start or time[-1] < stop:
        raise ConverterError("the waves do not cover the bias wait and the frames")
    wait = np.count_nonzero(time < start)
    frames = np.count_nonzero((time >= start) & (time < stop))
    return {"wait_points_per_us": wait / start * 1e3, "frame_points_per_us": frames / (stop - start) * 1e3}


def routed_logic(folder):
    """Results folder of the routed logic at the nominal tt run, else None for the synthesised netlist.

    supply_current is judged at tt alone and the flow costs minutes, so other corners, other
    conditions and mismatch samples keep the synthesised netlist.
    """
    conditions = ngspice.corner()
    nominal = (os.environ.get("SIGNOFF_CORNER", "tt") == "tt" and os.environ.get("SIGNOFF_SEED", "0") in ("", "0")
               and float(conditions["vdd"]) == 1.8 and float(conditions["temp"]) == 25)
    if not nominal:
        print("logic netlist: synthesised")
        return None
    work = flow.run_flow(folder)
    print("logic netlist: routed")
    return work / flow.DESIGN


def wave_figures(table, conversions, vdd, outside=()):
    """Top plate extremes, comparator margin to arm and vcm drift over the converted frames.

    The top plate is taken over the frames not listed in outside, whose inputs lie
    beyond the span and take it below vss by design.
    """
    missing = [name for name in ("time", "v(xcore.top)", "v(xcore.vcm)", "v(xcore.cmp)", "v(arm)", "v(az)")
               if name not in table]
    if missing:
        raise ConverterError(f"the waves lack {', '.join(missing)}")
    time, level = table["time"], vdd / 2
    edges = [frame_start_ns()] + [at for _, _, at in conversions]
    spans = [(edges[index] * 1e-9, edges[index + 1] * 1e-9) for index in range(len(conversions))
             if index not in outside]
    if not spans:
        raise ConverterError("no frame is left for the top plate")
    found = [extremes(time, table["v(xcore.top)"], start, stop) for start, stop in spans]
    low, high = min(pair[0] for pair in found), max(pair[1] for pair in found)

    inside = window(time, edges[0] * 1e-9, edges[-1] * 1e-9)
    part = {name: values[inside] for name, values in table.items()}
    margins = arm_margins(part["time"], part["v(xcore.cmp)"], part["v(arm)"], level, ARM_LEAD_NS * 1e-9)
    shifts = vcm_shifts(part["time"], part["v(xcore.vcm)"], part["v(az)"], part["v(xcore.cmp)"], part["v(arm)"], level)
    if not shifts:
        raise ConverterError("the comparator never tripped inside an arm window")
    return {
        "top_min_v": low, "top_max_v": high, "top_headroom_v": vdd - high,
        "arm_margin_ns": min(margins) * 1e9, "vcm_shift_mv": max(abs(shift) for shift in shifts) * 1e3,
        "trips_ns": [None if trip is None else trip * 1e9 for trip in trips(part["time"], part["v(xcore.cmp)"],
                                                                            part["v(arm)"], level)],
    }


def power_window(conversions, frame=-2):
    """Start and end (ns) of a frame, by default the one before the last, between two valid strobes one frame apart."""
    if len(conversions) < 3:
        raise ConverterError("the supply current needs at least three conversions")
    index = frame % len(conversions)
    if index < 1:
        raise ConverterError(f"frame {frame} has no valid strobe before it")
    start, stop = conversions[index - 1][2], conversions[index][2]
    if abs(stop - start - FRAME_CYCLES * CLOCK_NS) > CLOCK_NS / 2:
        raise ConverterError(f"valid strobes at {start} ns and {stop} ns are not one frame apart")
    return start, stop


def window(time, start, stop):
    """Mask of the points in [start, stop], which must lie inside the run."""
    time = np.asarray(time, float)
    if not stop > start:
        raise ConverterError(f"the window {start} to {stop} is empty")
    if len(time) < 2 or start < time[0] or stop > time[-1]:
        raise ConverterError(f"the window {start} to {stop} lies outside the run")
    return (time >= start) & (time <= stop)


def extremes(time, signal, start, stop):
    """Least and greatest value of a signal over [start, stop]."""
    signal = np.asarray(signal, float)
    inside = window(time, start, stop)
    if not np.all(np.isfinite(signal[inside])):
        raise ConverterError("the signal holds a value that is not finite")
    return float(signal[inside].min()), float(signal[inside].max())


def arm_margins(time, cmp, arm, level, lead):
    """For each arm rise, the time from the comparator's last high level before it.

    The search reaches back to the previous arm fall, or lead before the first arm
    rise. A comparator still high at the arm rise gives 0, one never high in the
    search gives the whole search.
    """
    time, cmp = np.asarray(time, float), np.asarray(cmp, float)
    rises = measure.crossings(time, arm, level, True)
    falls = measure.crossings(time, arm, level, False)
    if not len(rises):
        raise ConverterError("arm never rises")
    margins = []
    for rise in rises:
        earlier = falls[falls < rise]
        start = earlier[-1] if len(earlier) else rise - lead
        if start < time[0]:
            raise ConverterError(f"the search before the arm rise at {rise} starts before the run")
        if measure.level_at(time, cmp, rise) >= level:
            margins.append(0.0)
            continue
        high = measure.crossings(time, cmp, level, False)
        high = high[(high > start) & (high < rise)]
        if measure.level_at(time, cmp, start) >= level and not len(high):
            raise ConverterError(f"the comparator output holds high from {start} to the arm rise at {rise}")
        margins.append(float(rise - high[-1]) if len(high) else float(rise - start))
    return margins


def trips(time, cmp, arm, level):
    """Time of the comparator's first rise inside each arm window, or None where it has none."""
    rises = measure.crossings(time, arm, level, True)
    falls = measure.crossings(time, arm, level, False)
    edges = measure.crossings(time, cmp, level, True)
    found = []
    for rise in rises:
        later = falls[falls > rise]
        end = later[0] if len(later) else float(np.asarray(time)[-1])
        inside = edges[(edges > rise) & (edges < end)]
        found.append(float(inside[0]) if len(inside) else None)
    return found


def vcm_shifts(time, vcm, az, cmp, arm, level):
    """vcm at each trip less vcm at the az fall before it, in volts."""
    az_falls = measure.crossings(time, az, level, False)
    shifts = []
    for trip in trips(time, cmp, arm, level):
        if trip is None:
            continue
        earlier = az_falls[az_falls < trip]
        if not len(earlier):
            raise ConverterError(f"no az fall before the trip at {trip}")
        shifts.append(measure.level_at(time, vcm, trip) - measure.level_at(time, vcm, earlier[-1]))
    return shifts


def trims(folder, codes=None):
    """Block runs that trim the stop and ramp codes and give the model its parameters at them.

    The stop code comes from the Vernier's free stage delays, the ramp code from the ramp bench's slope.
    codes = (stop code, ramp code) keeps those codes and measures the model's parameters at them.
    """
    from alkvern import model

    stop_code, ramp_code = codes if codes else (None, None)
    return model.parameters(folder / "model", ramp_code=ramp_code, stop_code=stop_code)


def convert(volts, folder, codes=None, agreement=(), **settings):
    """Trim, then convert the two trim points and the given inputs; the logic corrects the raw codes.

    codes = (stop code, ramp code) skips the code searches. The model converts the inputs whose
    indices are in agreement with the same trim words, from the same block runs.
    """
    from alkvern import model

    for name in ("model", "transient"):
        (folder / name).mkdir(parents=True, exist_ok=True)
    before = cpu_seconds()
    found = trims(folder, codes)
    trims_s = cpu_seconds() - before
    stop_code, ramp_code = found["stop_code"], found["ramp_code"]
    (code_low, volts_low), (code_high, volts_high) = trim.trim_points()
    conversions, analog_ma, logic_ma, waves, effort = run([volts_low, volts_high, *volts], stop_code, ramp_code,
                                                          folder / "transient", **settings)
    raws = [raw for raw, _, _ in conversions]
    offset, gain = trim.words_from(raws[0], raws[1])
    data = trim.corrected(raws, offset, gain, folder / "transient")
    modelled = model.model_codes(folder / "model", found, offset, gain, [volts[i] for i in agreement]) if agreement else []
    return {
        "stop_code": stop_code, "span_ns": found["span_ns"], "ramp_code": ramp_code,
        "slope_v_per_us": found["slope_v_per_us"], "offset": offset, "gain": gain, "raws": raws, "data": data,
        "analog_ma": analog_ma, "logic_ma": logic_ma, "waves": waves, "model_data": modelled,
        "effort": dict(effort, trims_s=trims_s),
    }


BENCH_FRACTIONS = (0.10, 0.50, 0.90)
OVERRANGE_BELOW_VDD = 0.1


class Plan(NamedTuple):
    names: tuple
    volts: list
    codes: list
    agreement: tuple
    power_frame: int
    outside: tuple

    def coded(self, data):
        """Output codes of the bench frames (10%, 50% and 90%, or 50% alone in a sample), in that order."""
        if len(data) != len(self.names):
            raise ConverterError(f"{len(data)} codes for the {len(self.names)} frames {', '.join(self.names)}")
        return [data[self.names.index(name)] for name in ("10", "50", "90") if name in self.names]


def mismatch_sample():
    """True in a mismatch sample, where signoff sets SIGNOFF_SEED to a number other than 0."""
    return os.environ.get("SIGNOFF_SEED", "0").strip() not in ("", "0")


def plan(vdd, sample):
    """Frames of the bench, named from the trim points on, with the indices that each figure reads.

    A mismatch sample is judged on midscale_typical alone, so it converts the midscale input after the trim
    points and nothing else; its supply current is read over the 95% frame and judged nowhere.
    """
    codes = [measure.code_centre(fraction) for fraction in BENCH_FRACTIONS]
    volts = [value for _, value in codes]
    if sample:
        return Plan(("5", "95", "50"), [volts[1]], [codes[1]], (), 1, ())
    volts.insert(2, vdd - OVERRANGE_BELOW_VDD)
    return Plan(("5", "95", "10", "50", "above", "90"), volts, codes, (0, 1, 3), 3, (4,))


def bench(trim_codes=None, **settings):
    """Signoff's converter bench: trims, the trim points and the bench inputs, midscale error and supply current.

    An input 0.1 V below vdd is converted between the 50% and 90% points, so the
    90% frame also shows the recovery from an input above the span. A mismatch
    sample is judged on midscale_typical alone and converts the 50% input alone after
    the trim points, so it prints no agreement and no error at 10% and 90%. The
    supply current is taken over the 50% frame.
    """
    folder = ngspice.run_folder("converter")
    frames = plan(float(ngspice.corner()["vdd"]), mismatch_sample())
    result = convert(frames.volts, folder, trim_codes, agreement=frames.agreement, power_frame=frames.power_frame,
                     outside=frames.outside, **settings)
    coded = frames.coded(result["data"])
    errors = [measure.code_error(data, code) for data, (code, _) in zip(coded, frames.codes, strict=True)]
    figures = {"midscale_error_lsb": errors[len(errors) // 2]}
    if frames.agreement:
        figures["agreement_lsb"] = agreement_lsb(result["model_data"], coded)
    if len(errors) == 3:
        figures["error_10_lsb"], figures["error_90_lsb"] = errors[0], errors[2]
    figures.update({
        "supply_current_ma": result["analog_ma"] + result["logic_ma"],
        "analog_current_ma": result["analog_ma"],
        "logic_current_ma": result["logic_ma"],
        "stop_code": result["stop_code"],
        "span_ns": result["span_ns"],
        "ramp_code": result["ramp_code"],
        "slope_v_per_us": result["slope_v_per_us"],
        "offset_word": result["offset"],
        "gain_word": result["gain"],
    })
    waves = result["waves"]
    for name in ("top_min_v", "top_max_v", "top_headroom_v", "arm_margin_ns", "vcm_shift_mv"):
        figures[name] = waves[name]
    for name, value in result["effort"].items():
        figures[f"cpu_{name}" if name.endswith("_s") else name] = value
    for name, raw, data in zip(frames.names, result["raws"], result["data"], strict=True):
        figures[f"raw_{name}"] = raw
        figures[f"data_{name}"] = data
    return figures


def agreement_lsb(modelled, transistors):
    """Largest difference, in LSB, between the model's codes and the transistors' at the same inputs."""
    if len(modelled) != len(transistors) or not modelled:
        raise ConverterError(f"{len(modelled)} model codes against {len(transistors)} transistor codes")
    return max(abs(a - b) for a, b in zip(modelled, transistors))


DRIFT_CONDITIONS = (("1.62 V", {"vdd": "1.62"}), ("1.98 V", {"vdd": "1.98"}),
                    ("-40 C", {"temp": "-40"}), ("85 C", {"temp": "85"}))


def drift(folder, trim_codes=None, **settings):
    """Trim once at tt, 1.8 V and 25 C, then convert the bench inputs at each end of supply and temperature."""
    if "SIGNOFF_HEADER" in os.environ:
        raise ConverterError("the drift run sets its own conditions, so it runs outside signoff")
    codes = [measure.code_centre(fraction) for fraction in BENCH_FRACTIONS]
    volts = [value for _, value in codes]
    base = convert(volts, folder / "tt", trim_codes, **settings)
    lines = [f"trim at tt: stop code {base['stop_code']}, ramp code {base['ramp_code']}, "
             f"offset {base['offset']}, gain {base['gain']}"]
    rows = [("tt", base["data"][2:])]
    for name, change in DRIFT_CONDITIONS:
        saved = {key: os.environ.get(f"SIGNOFF_{key.upper()}") for key in change}
        os.environ.update({f"SIGNOFF_{key.upper()}": value for key, value in change.items()})
        try:
            part = folder / name.replace(" ", "").replace("-", "m")
            part.mkdir(parents=True, exist_ok=True)
            conversions, _, _, _, _ = run(volts, base["stop_code"], base["ramp_code"], part, **settings)
            raws = [raw for raw, _, _ in conversions]
            rows.append((name, trim.corrected(raws, base["offset"], base["gain"], part)))
        except (SpiceError, ConverterError, trim.TrimError, measure.MeasureError) as error:
            rows.append((name, None))
            lines.append(f"{name}: failed, {error}")
        finally:
            for key, value in saved.items():
                if value is None:
                    os.environ.pop(f"SIGNOFF_{key.upper()}", None)
                else:
                    os.environ[f"SIGNOFF_{key.upper()}"] = value
    for name, data in rows:
        if data is None:
            continue
        errors = [data_code - code for data_code, (code, _) in zip(data, codes)]
        lines.append(f"{name}: data {' '.join(map(str, data))}, error {' '.join(f'{e:+d}' for e in errors)} LSB")
    return lines, all(data is not None for _, data in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="the transistor-level converter: bench, or one conversion")
    parser.add_argument("--vin", type=float, help="convert this input after the trim, and print its code")
    parser.add_argument("--drift", action="store_true", help="trim at tt, then convert at the ends of supply and temperature")
    parser.add_argument("--codes", help="stop code and ramp code, comma separated, in place of the trims")
    parser.add_argument("--step", type=float, default=STEP_NS, help="largest time step in ns")
    parser.add_argument("--options", default=SOLVER, help="ngspice options of the transient")
    args = parser.parse_args(argv)
    codes = tuple(int(word) for word in args.codes.split(",")) if args.codes else None
    if args.drift:
        try:
            lines, whole = drift(ngspice.run_folder("drift"), codes, step_ns=args.step, options=args.options)
        except (SpiceError, ConverterError, trim.TrimError, measure.MeasureError, RuntimeError) as error:
            print(f"converter: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        return 0 if whole else 1
    try:
        if args.vin is None:
            figures = bench(codes, step_ns=args.step, options=args.options)
        else:
            result = convert([args.vin], ngspice.run_folder("convert"))
            figures = {"raw": result["raws"][-1], "data": result["data"][-1], "stop_code": result["stop_code"],
                       "ramp_code": result["ramp_code"], "offset_word": result["offset"], "gain_word": result["gain"]}
    except (SpiceError, ConverterError, trim.TrimError, measure.MeasureError, RuntimeError) as error:
        print(f"converter: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if value != value:
            continue
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu_seconds():.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
