"""gm/ID table storage."""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Column: unit. Bias voltages are magnitudes; vth and vdsat are in the
# device's own frame, positive for NMOS and PMOS alike.
COLUMNS = {
    "L_um": "um",
    "vds": "V",
    "vgs": "V",
    "id_per_um": "A/um",
    "gm_id": "1/V",
    "gm_gds": "V/V",
    "ft_hz": "Hz",
    "vdsat": "V",
    "vth": "V",
    "gm_per_um": "S/um",
    "gds_per_um": "S/um",
    "cgg_per_um": "F/um",
}
BIAS_TOLERANCE = 1e-6


class TableError(ValueError):
    """Sweep data or a table file is inconsistent."""


def finite_numbers(fields, where, error, kind="line"):
    """Return fields as floats, or raise error for an unparsed or non-finite one."""
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise error(f"{where}: unparsed {kind} {' '.join(fields)!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise error(f"{where}: non-finite value in {' '.join(fields)!r}")
    return values


@dataclass
class Curve:
    """One VGS sweep of one length at one VDS."""

    length_um: float
    vds: float
    columns: dict[str, np.ndarray]

    def __getitem__(self, name: str) -> np.ndarray:
        return self.columns[name]


def extract(raw: dict[str, np.ndarray], polarity: int, width_um: float, length_um: float, vds: float) -> Curve:
    """Turn the raw vectors of one sweep into per-um table columns.

    Bias vectors are node voltages (negative for PMOS); BSIM4 reports id, gm,
    gds and the capacitances in the device's own frame, positive for both types.
    """
    if polarity not in (1, -1):
        raise TableError(f"polarity must be +1 or -1, not {polarity}")
    # Add zero to turn -0.0 into 0.0.
    vgs = polarity * raw["v(g)"] + 0.0
    vds_swept = polarity * raw["v(d)"] + 0.0
    quantities = {name.rsplit("[", 1)[-1].rstrip("]"): values for name, values in raw.items() if name.startswith("@")}
    missing = {"id", "gm", "gds", "vth", "vdsat", "cgg", "cgso", "cgdo", "cgbo"} - quantities.keys()
    if missing:
        raise TableError(f"sweep lacks device parameters {sorted(missing)}")

    # Check the bias the deck asked for.
    if np.any(np.abs(vds_swept - vds) > BIAS_TOLERANCE):
        raise TableError(f"drain bias {raw['v(d)'][0]:g} V does not match |VDS|={vds:g} V for polarity {polarity:+d}")
    if np.any(vgs < -BIAS_TOLERANCE) or np.any(np.diff(vgs) <= 0):
        raise TableError(f"gate sweep is not a rising |VGS| from 0 for polarity {polarity:+d}")

    # Check the signs of the device-frame parameters.
    for name in ("id", "gm", "gds", "vdsat", "cgg"):
        bad = np.flatnonzero(quantities[name] <= 0)
        if bad.size:
            index = bad[0]
            raise TableError(f"{name} = {quantities[name][index]:g} at |VGS|={vgs[index]:g} V: expected positive")

    drain_current = quantities["id"]
    gm = quantities["gm"]
    gds = quantities["gds"]
    # The model's cgg excludes the overlap capacitances.
    gate_capacitance = quantities["cgg"] + quantities["cgso"] + quantities["cgdo"] + quantities["cgbo"]
    count = len(vgs)
    columns = {
        "L_um": np.full(count, float(length_um)),
        "vds": np.full(count, float(vds)),
        "vgs": vgs,
        "id_per_um": drain_current / width_um,
        "gm_id": gm / drain_current,
        "gm_gds": gm / gds,
        "ft_hz": gm / (2 * math.pi * gate_capacitance),
        "vdsat": quantities["vdsat"],
        "vth": quantities["vth"],
        "gm_per_um": gm / width_um,
        "gds_per_um": gds / width_um,
        "cgg_per_um": gate_capacitance / width_um,
    }
    return Curve(float(length_um), float(vds), columns)


def table_name(device: str, corner: str, temperature: int) -> str:
    return f"{device}_{corner}_{temperature}C.csv"


def write_csv(path: Path, curves: list[Curve]) -> None:
    if not curves:
        raise TableError(f"{path}: no curves to write")
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".csv.partial")
    with temporary.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for curve in sorted(curves, key=lambda item: (item.length_um, item.vds)):
            for index in range(len(curve["vgs"])):
                writer.writerow(f"{curve[name][index]:.9g}" for name in COLUMNS)
    temporary.replace(path)


def read_csv(path: Path) -> list[Curve]:
    if not path.is_file():
        raise TableError(f"{path}: table missing; build it with: python3 -m tools.gmid.sweep")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows:
        raise TableError(f"{path}: table empty")
    header = rows[0]
    if header != list(COLUMNS):
        raise TableError(f"{path}:1: header {header} does not match {list(COLUMNS)}")
    groups: dict[tuple[float, float], list[list[float]]] = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise TableError(f"{path}:{number}: {len(row)} fields, expected {len(COLUMNS)}")
        values = finite_numbers(row, f"{path}:{number}", TableError, "row")
        groups.setdefault((values[0], values[1]), []).append(values)
    if not groups:
        raise TableError(f"{path}: table has no rows")
    curves = []
    for (length_um, vds), group in sorted(groups.items()):
        data = np.array(group)
        data = data[np.argsort(data[:, 2])]
        if np.any(np.diff(data[:, 2]) <= 0):
            raise TableError(f"{path}: repeated VGS in L={length_um:g} VDS={vds:g}")
        columns = {name: data[:, column] for column, name in enumerate(COLUMNS)}
        curves.append(Curve(length_um, vds, columns))
    return curves
