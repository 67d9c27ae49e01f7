"""Start-to-stop current ratio of the Vernier's starving bias over mismatch samples, at DC.

Each line's bias drives nine copies of the stage's n and p starve devices, as a half line averages them,
so the ratio carries the bias arrays' mismatch and that of the stage devices together.
"""

import argparse
import math
import re
import statistics
import subprocess
import sys

import os

from alkvern.ngspice import KIT_LIB, ROOT, _spiceinit, corner, run_folder

STAGES = 9
DRAIN_V = 0.4
LINES = {"start": ("vbn_start", "vbp_start"), "stop": ("vbn_stop", "vbp_stop")}
CURRENT = re.compile(r"^\s*(\S+)#branch\s*=\s*([-+0-9.eE]+)", re.M)


class MatchError(RuntimeError):
    pass


def deck(seed, code, vdd):
    lines = [f"* vernier bias match, sample {seed}", f".lib {KIT_LIB} {corner()['process']}_mm",
             f".option seed={seed}", f".temp {corner()['temp']}", f".param vdd={vdd}",
             f'.include "{ROOT / "build" / "netlist" / "vernier_bias.spice"}"',
             f"vdd vdd 0 {vdd}", f"ven bias_en 0 {vdd}"]
    lines += [f"vsc{bit} sc{bit} 0 {vdd * ((code >> bit) & 1)}" for bit in range(4)]
    lines.append("xbias vdd 0 bias_en sc0 sc1 sc2 sc3 vbn_start vbp_start vbn_stop vbp_stop vernier_bias")

    # stage starve devices, drains held where a starved edge keeps them
    for line, (vbn, vbp) in LINES.items():
        for stage in range(STAGES):
            lines += [f"vn_{line}{stage} dn_{line}{stage} 0 {DRAIN_V}",
                      f"xn_{line}{stage} dn_{line}{stage} {vbn} 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=5 nf=1 mult=1 m=1",
                      f"vp_{line}{stage} vdd sp_{line}{stage} 0",
                      f"vdp_{line}{stage} dp_{line}{stage} 0 {vdd - DRAIN_V}",
                      f"xp_{line}{stage} dp_{line}{stage} {vbp} sp_{line}{stage} vdd sky130_fd_pr__pfet_01v8_lvt "
                      f"L=0.5 W=5 nf=1 mult=3 m=3"]
    lines += [".control", "op", "print all", ".endc", ".end", ""]
    return "\n".join(lines)


def currents(text):
    """{source name: current} of every 'name#branch = value' line."""
    return {name.lower(): float(value) for name, value in CURRENT.findall(text)}


def line_ratios(found):
    """Start over stop mean starve current, n side and p side."""
    ratios = {}
    for side in ("n", "p"):
        means = {}
        for line in LINES:
            values = [abs(found.get(f"v{side}_{line}{stage}", math.nan)) for stage in range(STAGES)]
            if not all(math.isfinite(value) and value > 0 for value in values):
                raise MatchError(f"the {side} starve currents of the {line} line are missing or zero")
            means[line] = statistics.fmean(values)
        ratios[side] = means["start"] / means["stop"]
    return ratios


def spread(values):
    """Sample standard deviation over the mean."""
    values = list(values)
    if len(values) < 2 or not all(math.isfinite(value) for value in values):
        raise MatchError("a spread needs at least two finite values")
    return statistics.stdev(values) / statistics.fmean(values)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--code", type=int, default=7)
    args = parser.parse_args(argv)
    vdd = float(corner()["vdd"])
    folder = run_folder("bias_match")
    ratios = {"n": [], "p": []}
    try:
        for seed in range(1, args.samples + 1):
            path = folder / "match.sp"
            path.write_text(deck(seed, args.code, vdd))
            env = dict(os.environ, SPICE_USERINIT_DIR=_spiceinit(folder))
            result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True, text=True)
            if result.returncode:
                raise MatchError(f"ngspice failed on sample {seed}: {result.stdout[-300:]}")
            for side, ratio in line_ratios(currents(result.stdout)).items():
                ratios[side].append(ratio)
        figures = {f"{side}_ratio_spread_pct": 100 * spread(values) for side, values in ratios.items()}
    except MatchError as error:
        print(f"bias_match: {error}", file=sys.stderr)
        return 1
    for side, values in ratios.items():
        print(f"{side}_ratio_mean = {statistics.fmean(values):.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
