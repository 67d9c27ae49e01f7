"""ngspice sessions for the benches and the production trim.

A session keeps one ngspice process in pipe mode, so the models load once and a
search can alter parameters and rerun without losing the mismatch draw.
"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_LIB = Path(PDK_ROOT, "sky130A/libs.tech/combined/sky130.lib.spice")

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|is not a valid .* line|^Undefined parameter|"
                   r"Unable to open input file|^Too (few|many) parameters|could not find a valid modelname|"
                   r"Transient op finished|doAnalyses: .*fail")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\b")
FAILED = re.compile(r"(?i)^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed)")

# process corner for a run outside signoff
DEFAULT_CORNER = {"process": "tt", "vdd": "1.8", "temp": "25", "res": "typ", "cap": "typ"}


class SpiceError(RuntimeError):
    pass


def corner():
    """The corner signoff gives, or typical when run by hand."""
    return {key: os.environ.get(f"SIGNOFF_{key.upper()}", value) for key, value in DEFAULT_CORNER.items()}


def run_folder(name):
    """signoff's run folder, or build/runs/NAME by hand."""
    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "runs" / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def header_lines():
    """Models, temperature and vdd: signoff's header file, or typical models by hand."""
    if "SIGNOFF_HEADER" in os.environ:
        return [f'.include "{os.environ["SIGNOFF_HEADER"]}"']
    if not KIT_LIB.exists():
        raise SpiceError(f"no kit models at {KIT_LIB}")
    c = corner()
    return [f".lib {KIT_LIB} {c['process']}", ".option seed=1", f".temp {c['temp']}", f".param vdd={c['vdd']}"]


def netlist_lines():
    """The leaf cells: signoff's netlist file, or build/netlist by hand."""
    if "SIGNOFF_NETLIST" in os.environ:
        return [f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    # the drawn cell's schematic repeats the leaves, so it stays out of a bench by hand
    files = sorted(path for path in (ROOT / "build" / "netlist").glob("*.spice") if not path.stem.endswith("_drawn"))
    if not files:
        raise SpiceError("build/netlist holds no leaf netlist: run make netlist")
    return [f'.include "{path}"' for path in files]


def defined_cells():
    """Names of the subcircuits that signoff's netlist defines; empty by hand."""
    if "SIGNOFF_NETLIST" not in os.environ:
        return set()
    try:
        text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except OSError as error:
        raise SpiceError(f"signoff's netlist cannot be read: {error}") from None
    return {match[1].lower() for match in re.finditer(r"(?im)^\.subckt\s+(\S+)", text)}


def level_includes(paths):
    """The levels above the leaves, less any that signoff's netlist already defines (a drawn, extracted cell)."""
    defined = defined_cells()
    kept = []
    for path in paths:
        text = (ROOT / path).read_text()
        names = {match[1].lower() for match in re.finditer(r"(?im)^\.subckt\s+(\S+)", text)}
        if not names or not names <= defined:
            kept.append(path)
    return kept


def deck(title, body, includes=()):
    """A whole deck: title, models, cells, the levels above them, then the body."""
    lines = [f"* {title}", *header_lines(), *netlist_lines()]
    lines += [f'.include "{ROOT / path}"' for path in level_includes(includes)]
    return "\n".join(lines + [body, ".end", ""])


def _spiceinit(folder):
    if "SPICE_USERINIT_DIR" in os.environ:
        return os.environ["SPICE_USERINIT_DIR"]
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n")
    return str(folder)


def values(text):
    """{name: last value} of the 'name = number' lines; a failed measure raises."""
    found = {}
    for line in text.split("\n"):
        failed = FAILED.match(line)
        if failed:
            raise SpiceError(f"measure {(failed[1] or failed[2])} failed")
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


class Session:
    """One ngspice process in pipe mode. Every command's output is checked for errors."""

    def __init__(self, folder, name, text, timeout=1800):
        self.folder, self.timeout = Path(folder), timeout
        self.path = self.folder / f"{name}.sp"
        self.path.write_text(text)
        self.log = open(self.folder / f"{name}.log", "w")
        env = dict(os.environ, SPICE_USERINIT_DIR=_spiceinit(self.folder))
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=self.folder, env=env, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.count = 0
        self.command(f"source {self.path.name}")

    def command(self, *lines):
        """Send commands and return what ngspice printed for them."""
        self.count += 1
        mark = f"@@done{self.count}"
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {mark}", ""]))
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SpiceError(f"ngspice stopped; see {self.log.name}") from None
        out = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            out.append(line.rstrip("\n"))
        else:
            self.log.flush()
            raise SpiceError(f"ngspice ended before '{lines[-1]}'; see {self.log.name}")
        self.log.flush()
        text = "\n".join(out)
        bad = [line for line in out if ERROR.search(line) and " ->" not in line[:14]]
        if bad:
            raise SpiceError(f"ngspice: {bad[0].strip()}; see {self.log.name}")
        return text

    def measure(self, *lines):
        """Run commands and return the values they printed."""
        return values(self.command(*lines))

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=30)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *error):
        self.close()
