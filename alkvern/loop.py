"""Loop gain of the ramp's boosted cascode by double injection in .ac."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from alkvern import ngspice
from alkvern.ngspice import Session, SpiceError

CELL = "ramp"
DEVICE = "XM4"
BREAK_NET = "cb"
CODES = (0, 31)
RAMP_LEVELS = {"bottom": 0.05, "top": 1.31}
BITS = 5


class LoopError(RuntimeError):
    pass


def broken_cell(netlist, cell=CELL, device=DEVICE, net=BREAK_NET):
    """A copy of a cell, named CELL_loop, with the gate of one device moved off a net and
    a probe placed between them: a voltage source in series and a current source into the
    net. The parameters vz and iz set their AC magnitudes."""
    lines = netlist.split("\n")
    start = next((n for n, line in enumerate(lines)
                  if re.match(rf"\s*\.subckt\s+{re.escape(cell)}\s", line, re.I)), None)
    if start is None:
        raise LoopError(f"no subcircuit {cell} in the netlist")
    end = next((n for n in range(start, len(lines)) if re.match(r"\s*\.ends\b", lines[n], re.I)), None)
    if end is None:
        raise LoopError(f"subcircuit {cell} has no .ends")

    body = lines[start + 1:end]
    found = [n for n, line in enumerate(body) if line.split()[:1] and line.split()[0].lower() == device.lower()]
    if len(found) != 1:
        raise LoopError(f"{cell} holds {len(found)} devices named {device}")
    tokens = body[found[0]].split()
    if len(tokens) < 5 or tokens[2] != net:
        raise LoopError(f"the gate of {device} in {cell} is not on {net}")
    tokens[2] = f"{net}_probe"
    body[found[0]] = " ".join(tokens)

    header = re.sub(rf"^(\s*\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{cell}_loop", lines[start], flags=re.I)
    probe = [f"vprobe {net}_probe {net} dc 0 ac {{vz}}", f"iprobe 0 {net} dc 0 ac {{iz}}"]
    return "\n".join([f"{header} vz=0 iz=0", *body, *probe, lines[end]])


def double_injection(va_v, ib_v, va_i, ib_i):
    """Loop gain from a voltage-injection run and a current-injection run.

    At the break, node a is the driving side and node b the driven side, with v(b) - v(a)
    equal to the injected voltage. va is v(a) and ib the current into b through the probe,
    each per unit of injection, in the voltage run (_v) and the current run (_i, current
    into a). The two runs give the admittances y11 to y22 of the loop as a two-port at
    the break, and the loop gain is (y12 - y21) / (y11 + y22 + 2 y21), which is
    Middlebrook's double-injection result; for a one-way loop it is y12 / (y11 + y22).
    """
    arrays = [np.asarray(value, dtype=complex) for value in (va_v, ib_v, va_i, ib_i)]
    if len({array.shape for array in arrays}) != 1 or arrays[0].size == 0:
        raise LoopError("the injection runs are empty or of unequal length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise LoopError("the injection runs hold values that are not finite")
    va_v, ib_v, va_i, ib_i = arrays
    if np.any(va_i == 0):
        raise LoopError("the current injection left the break node at zero")

    sum_b = ib_i / va_i
    sum_a = (1 - ib_i) / va_i
    y22 = ib_v - va_v * sum_b
    y21 = sum_b - y22
    y12 = -ib_v - va_v * sum_a
    y11 = sum_a - y12
    return (y12 - y21) / (y11 + y22 + 2 * y21)


def phase_margin(freqs, gain):
    """Least phase margin in degrees over the falling unity-gain crossings of a loop gain.

    The phase is unwrapped from the frequency of the largest gain, which must be above
    one and of positive real part (negative feedback there). A ramp on its capacitor is
    no loop at DC, so the gain rises from zero and crosses one on its way up too, and
    only crossings above the peak count.
    """
    freqs = np.asarray(freqs, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if freqs.shape != gain.shape or freqs.ndim != 1 or freqs.size < 2:
        raise LoopError("frequencies and gains differ in length or are too few")
    if not (np.all(np.isfinite(freqs)) and np.all(np.isfinite(gain))):
        raise LoopError("the loop gain holds values that are not finite")
    if not np.all(np.diff(freqs) > 0):
        raise LoopError("the frequencies do not rise")
    magnitude = np.abs(gain)
    peak = int(np.argmax(magnitude))
    if not magnitude[peak] > 1:
        raise LoopError(f"the loop gain never rises above one (largest {magnitude[peak]:.3g})")
    if not gain[peak].real > 0:
        raise LoopError(f"the loop gain at its peak ({freqs[peak]:g} Hz) is not of positive real part")

    phase = np.unwrap(np.angle(gain[peak:]))
    magnitude = magnitude[peak:]
    margins = []
    for n in range(1, magnitude.size):
        if magnitude[n - 1] > 1 >= magnitude[n]:
            low, high = math.log(magnitude[n - 1]), math.log(max(magnitude[n], 1e-300))
            share = low / (low - high)
            margins.append(180 + math.degrees(phase[n - 1] + share * (phase[n] - phase[n - 1])))
    if not margins:
        raise LoopError(f"the loop gain does not fall to one below {freqs[-1]:g} Hz")
    return min(margins)


def bench_deck(vdd, level, netlist):
    """Two equal copies of the front end around the ramp: one with voltage injection, one
    with current injection. Each ramp output is held at its level through an inductor, so
    its DC point is that of the ramp while .ac sees the ramp capacitor and the sampler and
    comparator on it. The inductor resonates with the ramp capacitor near 0.06 Hz, far
    below the sweep, because a smaller one put a false unity crossing near 20 Hz."""
    copies = []
    for run, (vz, iz) in {"v": (1, 0), "i": (0, 1)}.items():
        copies.append(f"""
xbias_{run} vdd 0 bias_en icmp_{run} iramp_{run} vcm_{run} bias
xramp_{run} vdd 0 iramp_{run} 0 rc0 rc1 rc2 rc3 rc4 ramp_{run} ramp_loop vz={vz} iz={iz}
lhold_{run} ramp_{run} hold 1e12
xsampler_{run} vdd 0 vin ramp_{run} 0 vdd top_{run} sampler
xcomparator_{run} vdd 0 top_{run} vcm_{run} icmp_{run} 0 cmp_{run} comparator
ccmp_{run} cmp_{run} 0 5f
""")
    body = f"""
{netlist}

vvdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
ren en bias_en 1k
vhold hold 0 {level}
vin vin 0 0.7

* trim code, altered per run
""" + "".join(f"vrc{bit} rcs{bit} 0 0\nrrc{bit} rcs{bit} rc{bit} 1k\n" for bit in range(BITS)) + "".join(copies)
    return ngspice.deck("ramp cascode loop gain", body)


def cell_netlist():
    """The ramp cell's text: signoff's netlist file, or build/netlist by hand."""
    path = Path(os.environ["SIGNOFF_NETLIST"]) if "SIGNOFF_NETLIST" in os.environ \
        else ngspice.ROOT / "build" / "netlist" / f"{CELL}.spice"
    if not path.exists():
        raise LoopError(f"no netlist at {path}")
    return path.read_text()


def read_table(path, names):
    """Columns of a wrdata file written with a single scale and vector names."""
    rows = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
    if not rows:
        raise LoopError(f"{path} is empty")
    header = rows[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise LoopError(f"{path} lacks {', '.join(missing)}")
    try:
        table = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise LoopError(f"{path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(header) or table.shape[0] < 2:
        raise LoopError(f"{path} is garbled")
    return table[:, 0], {name: table[:, header.index(name)] for name in names}


def margin_at(session, folder, vdd, code, label):
    session.command(*[f"alter vrc{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(BITS)])
    table = folder / f"loop_{label}_{code}.txt"
    probes = {"va_v": "v(xramp_v.cb)", "ib_v": "-i(v.xramp_v.vprobe)",
              "va_i": "v(xramp_i.cb)", "ib_i": "-i(v.xramp_i.vprobe)"}
    lets = []
    for name, probe in probes.items():
        lets += [f"let {name}_re = real({probe})", f"let {name}_im = imag({probe})"]
    columns = [f"{name}_{part}" for name in probes for part in ("re", "im")]
    session.command("delete all", "save all", "ac dec 40 100 10g", *lets,
                    "set wr_singlescale", "set wr_vecnames", f"wrdata {table.name} {' '.join(columns)}",
                    "destroy all")
    freqs, found = read_table(table, columns)
    runs = {name: found[f"{name}_re"] + 1j * found[f"{name}_im"] for name in probes}
    gain = double_injection(runs["va_v"], runs["ib_v"], runs["va_i"], runs["ib_i"])
    return phase_margin(freqs, gain), np.max(np.abs(gain))


def main():
    vdd = float(ngspice.corner()["vdd"])
    folder = ngspice.run_folder("ramp_loop")
    margins = {}
    try:
        netlist = broken_cell(cell_netlist())
        for label, level in RAMP_LEVELS.items():
            with Session(folder, f"loop_{label}", bench_deck(vdd, level, netlist)) as session:
                for code in CODES:
                    margins[label, code] = margin_at(session, folder, vdd, code, label)
    except (SpiceError, LoopError, OSError) as error:
        print(f"ramp loop bench failed: {error}", file=sys.stderr)
        return 1
    for (label, code), (margin, peak_gain) in margins.items():
        print(f"phase_margin_{label}_code{code}_deg = {margin:.4g}")
        print(f"peak_loop_gain_{label}_code{code}_db = {20 * math.log10(peak_gain):.4g}")
    print(f"phase_margin_deg = {min(margin for margin, _ in margins.values()):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
