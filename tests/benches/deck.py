"""Bench decks on stand-ins."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DUT_INCLUDE = ".include top/teak_buffer.spice"
OWN_INCLUDE = re.compile(r"^\.include (?:top|\.\./netlist)/teak_\w+\.spice\n", re.MULTILINE)
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def splice(bench, stand_in, params):
    """Return the bench's text with the buffer swapped for a stand-in: the
    base's dut wrapper around the stand-in's teak_buffer, and no block netlists."""
    text = (ROOT / "benches" / bench).read_text()
    if text.count(DUT_INCLUDE + "\n") != 1:
        raise ValueError(f"{bench}: expected one line '{DUT_INCLUDE}'")
    text = text.replace(DUT_INCLUDE + "\n", "@stand_in@\n")

    # drop the other tops and the blocks' schematics, which the stand-in replaces
    text = OWN_INCLUDE.sub("", text)
    if ".include" in text:
        raise ValueError(f"{bench}: an include the stand-in does not replace")
    lines = [f".param {name}={value}" for name, value in params.items()]
    lines.append(f".include {ROOT / 'benches' / 'top' / 'teak_buffer.spice'}")
    lines.append(f".include {ROOT / 'tests' / 'cases' / stand_in}")
    return text.replace("@stand_in@", "\n".join(lines))


def run(bench, stand_in, workdir, **params):
    """Run a spliced bench in ngspice and return the figures it printed."""
    params.setdefault("vdd", 1.8)
    deck = Path(workdir) / bench
    deck.write_text(splice(bench, stand_in, params))
    print(f"running {bench} with {stand_in} {params}")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir,
                            capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {bench}:\n{result.stderr[-2000:]}")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout
