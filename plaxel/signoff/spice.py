"""ngspice runner: deck writing, kit corners, measurement parsing.

Each deck runs in its own folder beside a copy of the kit's ngspice .spiceinit with `set num_threads=1`
added, under PDK=ihp-sg13g2 (the .spiceinit builds its model and OSDI paths from $PDK_ROOT/$PDK).
Any failure (missing tool or netlist, ngspice error, failed or missing measurement, time-out) raises
CheckError; a measurement is never read as zero.
"""
from __future__ import annotations

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from plaxel import CheckError
from plaxel.corners import Corner
from plaxel import kit

# Kit MOS devices are subcircuits in the kit's ngspice models (sg13g2_moslv_mod.lib, sg13g2_moshv_mod.lib),
# so a CDL line `MN0 d g s b sg13_lv_nmos ...` is run as an instance `XMN0 ...`.
KIT_SUBCKT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

# Floating-well ports of an extracted tapless cell (plaxel.signoff.pex names them VNW and VPW): a bench ties
# them to the supplies, as the tap cells of a row do, unless it connects them itself.
WELL_TIES = {"VNW": "VDD", "VPW": "VSS"}

# Safety net against a hung process (a check that cannot finish fails); not a pass/fail limit.
TIMEOUT_S = 600

_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_MEAS_RE = re.compile(rf"^\s*([a-z_][a-z0-9_]*)\s*=\s*({_NUM})(?:\s|$)", re.I)
_ERR_RE = re.compile(r"^\s*(error|fatal)\b|\berror:|measure .* failed|failed!|not found|"
                     r"singular matrix|timestep too small|no convergence|aborted", re.I)


class SpiceError(CheckError):
    """ngspice could not run a deck or a measurement failed."""


@dataclass
class Subckt:
    """A .subckt read from a netlist, device lines made runnable with the kit's models."""
    name: str
    ports: list[str]
    text: str                    # the .subckt ... .ends block, ready to include in a deck
    devices: list[str] = field(default_factory=list)   # instance names of kit devices

    @property
    def pins(self) -> list[str]:
        """Ports without the floating-well ports."""
        return [p for p in self.ports if p.upper() not in WELL_TIES]

    def instance(self, inst: str, nets: dict[str, str]) -> str:
        """`X<inst> ...` connecting the ports by name; every port must be given (well ports: WELL_TIES)."""
        nets = dict(nets)
        given = {k.upper(): v for k, v in nets.items()}
        for well, supply in WELL_TIES.items():
            if well in [p.upper() for p in self.ports] and well not in given and supply in given:
                nets[well] = given[supply]
        missing = [p for p in self.ports if p.upper() not in {k.upper() for k in nets}]
        extra = [k for k in nets if k.upper() not in {p.upper() for p in self.ports}]
        if missing or extra:
            raise CheckError(f"{self.name}: ports {self.ports}; missing {missing}, unknown {extra}")
        by_upper = {k.upper(): v for k, v in nets.items()}
        return f"X{inst} " + " ".join(by_upper[p.upper()] for p in self.ports) + f" {self.name}"


def logical_lines(text: str, keep_comments: bool = False) -> list[str]:
    """Netlist lines with `+` continuations joined to the statement they continue (comment and blank lines
    between them are skipped over); comment and blank lines dropped, or kept in place with keep_comments
    (for a writer that gives the text back). CheckError on a continuation with no statement before it."""
    out: list[str] = []
    last = None                                   # index in out of the last statement line
    for raw in text.splitlines():
        line = raw.rstrip()
        body = line.strip()
        if not body or body.startswith("*"):
            if keep_comments:
                out.append(line)
            continue
        if body.startswith("+"):
            if last is None:
                raise CheckError(f"continuation line with nothing before it: {raw!r}")
            out[last] += " " + body[1:].strip()
        else:
            out.append(line if keep_comments else body)
            last = len(out) - 1
    return out


def read_subckt(netlist: Path, name: str) -> Subckt:
    """The subcircuit `name` of a SPICE/CDL netlist (CDL MOS lines become kit subcircuit instances)."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CheckError(f"netlist not found: {netlist}")
    lines = logical_lines(netlist.read_text())
    body: list[str] | None = None
    ports: list[str] = []
    devices: list[str] = []
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if body is None:
            if key == ".subckt" and len(words) >= 2 and words[1].lower() == name.lower():
                ports = [w for w in words[2:] if "=" not in w]
                body = [f".subckt {name} " + " ".join(ports)]
            continue
        if key == ".ends":
            body.append(".ends")
            return Subckt(name, ports, "\n".join(body) + "\n", devices)
        if key == ".subckt":
            raise CheckError(f"{netlist}: nested .subckt inside {name}")
        if key.startswith("$"):
            continue
        low = [w.lower() for w in words]
        model = next((w for w in low if w in KIT_SUBCKT_DEVICES), None)
        if key[0] == "m" and model:
            line = "X" + line
            devices.append(words[0])
        elif key[0] == "x" and model:
            devices.append(words[0])
        elif key[0] in "mqdj":
            raise CheckError(f"{netlist}: device with a model this runner does not know: {line!r}")
        # CDL writes "$[model]" style comments on some lines; drop anything after '$'.
        line = line.split(" $")[0]
        body.append(line)
    raise CheckError(f"{netlist}: no complete .subckt {name}")


def corner_lines(corner: Corner) -> str:
    """The kit's MOS corner section and the temperature (always set: ngspice's default is 27 C)."""
    return f".lib cornerMOSlv.lib {corner.mos_lib}\n.temp {corner.temp:g}\n"


MOS_CORNER_LIB = "cornerMOSlv.lib"
SUPPLY_SOURCE = re.compile(r"^vdd\w*$", re.I)      # supply sources: Vdd, Vdd0, Vdd_x ... (value: the corner's VDD)


def _dc_value(words: list[str]) -> float | None:
    """The DC value of a source line's words after its two nodes: `0.9`, `DC 0.9`; None for other forms."""
    rest = words[3:]
    if rest and rest[0].lower() == "dc":
        rest = rest[1:]
    if len(rest) == 1:
        try:
            return float(rest[0])
        except ValueError:
            return None
    return None


def corner_problems(text: str, corner: Corner) -> list[str]:
    """What in a deck's text disagrees with the corner: exactly one `.lib cornerMOSlv.lib <section>` with the
    corner's section, exactly one `.temp` equal to its temperature, and every supply source (a V source named
    Vdd...) at its VDD, with at least one of them. [] when the deck is the corner's."""
    problems = []
    libs, temps, supplies = [], [], []
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".lib":
            libs.append(words[1:])
        elif key == ".temp":
            temps.append(words[1:])
        elif key[0] == "v" and SUPPLY_SOURCE.match(words[0]) and len(words) >= 4:
            supplies.append((words[0], _dc_value(words)))
    if len(libs) != 1 or len(libs[0]) != 2 or Path(libs[0][0]).name != MOS_CORNER_LIB:
        problems.append(f"expected one `.lib {MOS_CORNER_LIB} <section>`, found {[' '.join(x) for x in libs]}")
    elif libs[0][1] != corner.mos_lib:
        problems.append(f"models {libs[0][1]}, the corner's are {corner.mos_lib}")
    if len(temps) != 1 or len(temps[0]) != 1:
        problems.append(f"expected one `.temp`, found {[' '.join(x) for x in temps]}")
    else:
        try:
            t = float(temps[0][0])
        except ValueError:
            t = None
        if t is None or abs(t - corner.temp) > 1e-9:
            problems.append(f"temperature {temps[0][0]}, the corner's is {corner.temp:g} C")
    if not supplies:
        problems.append("no supply source (Vdd...)")
    for name, v in supplies:
        if v is None or abs(v - corner.vdd) > 1e-9:
            problems.append(f"supply {name} at {v} V, the corner's VDD is {corner.vdd:g} V")
    return problems


class CornerMismatch(CheckError):
    """A deck written for one corner holds another corner's models, temperature or supply."""


def check_corner(deck: Path, corner: Corner) -> None:
    """The written deck file is the corner's (corner_problems); CornerMismatch otherwise."""
    deck = Path(deck)
    if not deck.is_file():
        raise CheckError(f"deck not found: {deck}")
    problems = corner_problems(deck.read_text(), corner)
    if problems:
        raise CornerMismatch(f"{deck} is not a {corner.name} deck: " + "; ".join(problems))


def spiceinit_text() -> str:
    src = kit.tech() / "ngspice" / ".spiceinit"
    if not src.is_file():
        raise CheckError(f"kit .spiceinit not found: {src}")
    return src.read_text() + "\nset num_threads=1\n"


def write_deck(run_dir: Path, title: str, body: str, name: str = "deck") -> Path:
    """run_dir/<name>.cir (title line, body, .end) beside the kit's .spiceinit copy."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(spiceinit_text())
    deck = run_dir / f"{name}.cir"
    deck.write_text(f"* {title}\n{body.rstrip()}\n.end\n")
    return deck


def parse_measurements(log: str, names: list[str]) -> dict[str, float]:
    """name = value lines of ngspice's .measure output for each wanted name; CheckError otherwise."""
    for line in log.splitlines():
        if _ERR_RE.search(line):
            raise SpiceError(f"ngspice reported: {line.strip()}")
    found: dict[str, float] = {}
    for line in log.splitlines():
        m = _MEAS_RE.match(line)
        if m and m.group(1).lower() in {n.lower() for n in names}:
            found[m.group(1).lower()] = float(m.group(2))
    out = {}
    for n in names:
        v = found.get(n.lower())
        if v is None:
            raise SpiceError(f"measurement '{n}' missing from the ngspice output")
        if not math.isfinite(v):
            raise SpiceError(f"measurement '{n}' is not finite: {v}")
        out[n] = v
    return out


def run_deck(run_dir: Path, title: str, body: str, measures: list[str], name: str = "deck",
             corner: Corner | None = None) -> dict[str, float]:
    """Write and run one deck in batch mode; return the named measurements. With a corner, the deck file as
    written is checked to be that corner's (check_corner) before any result is read."""
    ngspice = kit.tool("ngspice")
    deck = write_deck(run_dir, title, body, name)
    log = Path(run_dir) / f"{name}.log"
    rc, text = kit.run([ngspice, "-b", deck.name], run_dir, log, f"ngspice on {deck}", TIMEOUT_S, env=kit.kit_env())
    if rc != 0:
        raise SpiceError(f"ngspice exit {rc} on {deck} (log {log})")
    if corner is not None:
        check_corner(deck, corner)
    try:
        return parse_measurements(text, measures)
    except SpiceError as exc:
        raise SpiceError(f"{exc} (deck {deck}, log {log})") from None


def run_decks(jobs: list[tuple], workers: int | None = None, progress: str | None = None) -> list[dict[str, float]]:
    """Several decks in parallel, one ngspice process (one thread) each, each in its own folder. A job is
    (run_dir, title, body, measures) or (run_dir, title, body, measures, corner) (run_deck's arguments).
    With progress, a line `<progress>: k/n decks` is printed as about every tenth deck finishes."""
    from concurrent.futures import as_completed
    dirs = [Path(j[0]).resolve() for j in jobs]
    if len(set(dirs)) != len(dirs):
        raise CheckError("two decks share a run folder")
    workers = workers or os.cpu_count() or 1          # one ngspice thread a deck: runs <= cores
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = [pool.submit(run_deck, *job[:4], "deck", *job[4:]) for job in jobs]
        if progress:
            step = max(1, len(futures) // 10)
            for k, _ in enumerate(as_completed(futures), 1):
                if k % step == 0 or k == len(futures):
                    print(f"{progress}: {k}/{len(futures)} decks", flush=True)
        return [f.result() for f in futures]


def tran_lines(t_end: float, tmax: float, cols: list[str], out: str = "waves.txt", then: tuple = ()) -> list[str]:
    """A deck's control block for read_wrdata: a transient of 1 ps steps to t_end (each step at most tmax), the
    columns cols written to out by wrdata, then the lines of `then`."""
    return [".control", "set wr_singlescale", "set wr_vecnames", f"tran 1p {t_end:.6e} 0 {tmax:.1e}",
            f"wrdata {out} " + " ".join(cols), *then, ".endc"]


def read_wrdata(path: Path, cols: list[str]) -> dict:
    """Waveforms that ngspice wrote with wrdata (wr_singlescale, wr_vecnames): {column: array}, time under 'time'."""
    import numpy as np
    if not path.is_file():
        raise CheckError(f"ngspice wrote no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise CheckError(f"{path} is empty")
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in lines[1:]])
    except ValueError:
        raise CheckError(f"{path}: a line is not numbers") from None
    if data.ndim != 2 or data.shape[1] != len(cols) + 1 or data.shape[0] < 1000:
        raise CheckError(f"{path}: {data.shape} samples, expected {len(cols) + 1} columns and 1000+ rows")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise CheckError(f"{path}: time does not increase")
    out = {"time": data[:, 0]}
    for k, c in enumerate(cols):
        out[c] = data[:, k + 1]
    return out
