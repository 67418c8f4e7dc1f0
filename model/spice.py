"""ngspice runs of the model decks."""

import re
import subprocess
from pathlib import Path

import numpy as np

from tools.gmid.spice import check_log, SpiceError

DECKS = Path(__file__).resolve().parent / "decks"
# the same settings as signoff's own runs (.spiceinit beside each deck)
SPICE_INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset num_threads=1\n"
PRINTED = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$")
TIMEOUT_S = 900
# an operating point that ngspice reaches by true gmin stepping once dynamic
# gmin stepping gives up is a converged one (the trimmed first stage's latch
# needs it at some corners); any other warning still fails the run
GMIN_RECOVERED = re.compile(
    r"^Warning: Dynamic gmin stepping failed\n(Note: Starting true gmin stepping\nNote: True gmin stepping completed)$",
    re.MULTILINE,
)

__all__ = ["SpiceError", "run", "printed", "table", "deck", "own_includes", "DECKS"]


def deck(title: str, header: Path, netlist: Path, wrappers: list[str], params: dict[str, float], body: str) -> str:
    """A plain deck: title, the corner's header, the cells, the wrapper lines
    that name the variant's stages, the operating point and load, the body."""
    lines = [f"* {title}", f".include {header}", f".include {netlist}", *wrappers]
    if params:
        lines.append(".param " + " ".join(f"{name}={value:.9g}" for name, value in params.items()))
    return "\n".join(lines) + "\n" + body


def own_includes(text: str, ours: list[str]) -> str:
    """A bench's deck with its own .include lines replaced by ours, where its first one stood."""
    lines = text.splitlines()
    includes = [k for k, line in enumerate(lines) if line.lower().startswith(".include")]
    if not includes:
        raise SpiceError("the deck includes nothing to replace")
    kept = [line for k, line in enumerate(lines) if k not in includes]
    kept[includes[0]:includes[0]] = ours
    return "\n".join(kept) + "\n"


def run(text: str, folder: Path, name: str, outputs: list[str]) -> str:
    """Run one deck in folder as name.sp; return its log once every output exists."""
    folder.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    (folder / f"{name}.sp").write_text(text)
    try:
        result = subprocess.run(
            ["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S
        )
    except FileNotFoundError:
        raise SpiceError("ngspice not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{name}: ngspice ran over {TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    check_log(recovered(log), name)
    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited {result.returncode}; see {folder / name}.log")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise SpiceError(f"{name}: ngspice wrote no {', '.join(missing)}")
    return log


def recovered(log: str) -> str:
    """The log with each dynamic gmin stepping failure that true gmin stepping
    then completed turned into a note, for check_log."""
    return GMIN_RECOVERED.sub(r"Note: dynamic gmin stepping gave up\n\1", log)


def printed(log: str, names: list[str], source: str) -> dict[str, float]:
    """Values printed as 'name = number'; each name exactly once."""
    found: dict[str, float] = {}
    for line in log.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise SpiceError(f"{source}: {match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise SpiceError(f"{source}: unreadable value in {line.strip()!r}") from None
            if not np.isfinite(value):
                raise SpiceError(f"{source}: {match.group(1)} is not finite")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"{source}: no value printed for {', '.join(missing)}")
    return found


def table(path: Path, columns: int, least_rows: int = 2) -> np.ndarray:
    """A wrdata file as rows of floats: every row the same width, all finite."""
    if not path.is_file():
        raise SpiceError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise SpiceError(f"{path}:{number}: {len(fields)} fields, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SpiceError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(np.isfinite(values)):
            raise SpiceError(f"{path}:{number}: value not finite")
        rows.append(values)
    if len(rows) < least_rows:
        raise SpiceError(f"{path}: {len(rows)} rows, expected at least {least_rows}")
    return np.array(rows)
