"""Production trim: stop code, ramp code, then offset and gain words from two conversions."""

import subprocess

from alkvern import measure
from alkvern.ngspice import ROOT

LOW_FRACTION = 0.05
HIGH_FRACTION = 0.95
CORRECTION_BENCH = ROOT / "benches" / "correction_replay.sv"
RTL = sorted((ROOT / "rtl").glob("*.sv")) + sorted((ROOT / "rtl" / "sim").glob("*.sv"))


class TrimError(RuntimeError):
    pass


def trim_points():
    """Codes and input voltages of the two trim conversions."""
    return measure.code_centre(LOW_FRACTION), measure.code_centre(HIGH_FRACTION)


def words_from(raw_low, raw_high):
    """Offset and gain words that put the two trim conversions on their codes."""
    (code_low, _), (code_high, _) = trim_points()
    return measure.trim_words(raw_low, raw_high, code_low, code_high)


def corrected(raws, offset, gain, folder):
    """Output codes of raw codes, computed by the logic itself in Icarus with the given words."""
    program = folder / "correction.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-I", str(CORRECTION_BENCH.parent), "-o", str(program), str(CORRECTION_BENCH), *map(str, RTL)],
                            capture_output=True, text=True)
    if result.returncode:
        raise TrimError(f"iverilog failed on the correction replay: {result.stderr.strip()[:400]}")
    (folder / "raws.txt").write_text("".join(f"{raw}\n" for raw in raws))
    arguments = [f"+offset={offset}", f"+gain={gain}"]
    result = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True, cwd=folder)
    if result.returncode or f"replayed {len(raws)}" not in result.stdout:
        raise TrimError(f"the correction replay failed: {result.stdout.strip()[-400:]}")
    found = {}
    for line in result.stdout.split("\n"):
        if line.startswith("corrected"):
            words = line.split()
            if len(words) != 3:
                raise TrimError(f"unparsed line of the correction replay: {line!r}")
            found[int(words[1])] = int(words[2])
    missing = [raw for raw in raws if raw not in found]
    if missing:
        raise TrimError(f"the correction replay gave no code for raw {missing}")
    return [found[raw] for raw in raws]
