"""gm/ID ngspice runs."""

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tools.gmid.kit import Condition, Device
from tools.gmid.table import finite_numbers

# Device parameters read from the inner BSIM4 instance.
QUANTITIES = ("id", "gm", "gds", "vth", "vdsat", "cgg", "cgso", "cgdo", "cgbo")
SCALE_NAME = "v-sweep"
# Drain and source extension of a single-finger device, um.
DIFFUSION_EXTENSION_UM = 0.29
MODEL_BIN_MESSAGE = "could not find a valid modelname"
ERROR_PATTERNS = re.compile(
    r"\berror\b|\bwarning\b|fatal|abort|interrupted|no such vector|singular matrix"
    r"|timestep too small|stepping failed|not converge|could not find"
    r"|can't find|cannot|unknown (?:device|model|subckt|parameter)",
    re.IGNORECASE,
)
SPICE_INIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"


class SpiceError(RuntimeError):
    """An ngspice run failed or its output cannot be read."""


class NoModelBin(SpiceError):
    """The kit has no model bin for the requested geometry."""


@dataclass(frozen=True)
class SweepPlan:
    device: Device
    condition: Condition
    length_um: float
    width_um: float = 5.0
    vds: tuple[float, ...] = (0.9, 0.3)
    vgs_stop: float = 1.8
    vgs_step: float = 0.01

    @property
    def points(self) -> int:
        return int(round(self.vgs_stop / self.vgs_step)) + 1

    @property
    def label(self) -> str:
        return f"{self.device.name}_{self.condition.label}_L{self.length_um:g}"

    def __str__(self) -> str:
        return f"{self.device.name} {self.condition} L={self.length_um:g}"


def vector_names(device: Device) -> list[str]:
    return ["v(g)", "v(d)"] + [f"@{device.instance}[{name}]" for name in QUANTITIES]


def output_name(vds: float) -> str:
    return f"vds_{vds:g}.dat"


def junction_geometry(width_um: float) -> dict[str, float]:
    area = width_um * DIFFUSION_EXTENSION_UM
    perimeter = 2 * (width_um + DIFFUSION_EXTENSION_UM)
    return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}


def deck(plan: SweepPlan, model_files: list[Path]) -> str:
    sign = plan.device.polarity
    geometry = " ".join(f"{key}={value:.6g}" for key, value in junction_geometry(plan.width_um).items())
    vectors = " ".join(vector_names(plan.device))
    lines = [
        f"* gm/ID sweep {plan}",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
    ]
    lines += [f".include {path}" for path in model_files]
    lines += [
        f".temp {plan.condition.temperature}",
        f"vd d 0 {sign * plan.vds[0]:g}",
        "vg g 0 0",
        f"xdut d g 0 0 {plan.device.cell} w={plan.width_um:g} l={plan.length_um:g} nf=1 {geometry}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
    ]
    for vds in plan.vds:
        lines += [
            f"alter vd dc={sign * vds:g}",
            f"dc vg 0 {sign * plan.vgs_stop:g} {sign * plan.vgs_step:g}",
            f"wrdata {output_name(vds)} {vectors}",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def check_log(text: str, source: str) -> None:
    """Raise on any error ngspice reported, whatever its exit code."""
    if MODEL_BIN_MESSAGE in text:
        raise NoModelBin(f"{source}: ngspice: {MODEL_BIN_MESSAGE}")
    errors = [line.strip() for line in text.splitlines() if ERROR_PATTERNS.search(line)]
    if errors:
        raise SpiceError(f"{source}: ngspice reported: " + " | ".join(errors[:5]))


def read_wrdata(path: Path, names: list[str], points: int) -> dict[str, np.ndarray]:
    """Parse a wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise SpiceError(f"{path}: ngspice output missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise SpiceError(f"{path}: ngspice output empty")
    header = lines[0].split()
    expected = [SCALE_NAME] + names
    if header != expected:
        raise SpiceError(f"{path}:1: header {header} does not match vectors {expected}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(expected):
            raise SpiceError(f"{path}:{number}: {len(fields)} fields, expected {len(expected)}: {line!r}")
        values = finite_numbers(fields, f"{path}:{number}", SpiceError)
        rows.append(values)
    if len(rows) != points:
        raise SpiceError(f"{path}: {len(rows)} sweep points, expected {points}")
    data = np.array(rows)
    return {name: data[:, column] for column, name in enumerate(expected)}


def run(plan: SweepPlan, folder: Path, model_files: list[Path], timeout: float = 120.0) -> dict[float, dict[str, np.ndarray]]:
    """Run one deck in its own folder; return the raw vectors for each VDS."""
    folder.mkdir(parents=True, exist_ok=True)
    # Remove stale results so a run that writes nothing cannot pass.
    for stale in [*folder.glob("*.dat"), folder / "ngspice.log"]:
        stale.unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    (folder / "deck.sp").write_text(deck(plan, model_files))
    try:
        result = subprocess.run(
            ["ngspice", "-b", "deck.sp"],
            cwd=folder,
            capture_output=True,
            text=True,
            timeout=timeout,
        )
    except FileNotFoundError:
        raise SpiceError("ngspice not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{plan}: ngspice timed out after {timeout:g} s") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    check_log(log, str(plan))
    if result.returncode != 0:
        raise SpiceError(f"{plan}: ngspice exited {result.returncode}; see {folder / 'ngspice.log'}")
    names = vector_names(plan.device)
    return {vds: read_wrdata(folder / output_name(vds), names, plan.points) for vds in plan.vds}


def version() -> str:
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=30)
    except FileNotFoundError:
        raise SpiceError("ngspice not found on PATH") from None
    match = re.search(r"ngspice-\S+", result.stdout + result.stderr)
    if not match:
        raise SpiceError("ngspice -v printed no version")
    return match.group(0)
