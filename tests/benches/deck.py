"""Bench decks on stand-ins."""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUFFER_INCLUDE = ".include ../netlist/teak_buffer.spice"
LEAF_INCLUDE = re.compile(r"^\.include \.\./netlist/teak_\w+\.spice\n", re.MULTILINE)
FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def splice(bench, stand_in, params):
    """Return the bench's text with the buffer swapped for a stand-in."""
    text = (ROOT / "benches" / bench).read_text()
    if text.count(BUFFER_INCLUDE) != 1:
        raise ValueError(f"{bench}: expected one line '{BUFFER_INCLUDE}'")
    text = text.replace(BUFFER_INCLUDE, "@stand_in@")

    # drop the leaf blocks' schematics, which the stand-in replaces
    text = LEAF_INCLUDE.sub("", text)
    lines = [f".param {name}={value}" for name, value in params.items()]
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
