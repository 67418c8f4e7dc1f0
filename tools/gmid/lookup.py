"""gm/ID table lookup."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tools.gmid import kit, table

DEFAULT_TABLES = Path(__file__).resolve().parents[2] / "build" / "gmid"
# Columns that vary exponentially in weak inversion: interpolated in log scale.
GEOMETRIC = frozenset({"id_per_um", "gm_per_um", "gds_per_um", "ft_hz"})
SUMMARY_GM_ID = (5.0, 8.0, 10.0, 12.0, 15.0, 20.0)
MATCH_TOLERANCE = 1e-6


class OutOfTable(ValueError):
    """A requested point lies outside the table."""


@dataclass(frozen=True)
class Point:
    device: str
    corner: str
    temperature: int
    values: dict[str, float]

    def __getitem__(self, name: str) -> float:
        return self.values[name]

    def cite(self, key: str) -> str:
        """One line for a netlist comment."""
        values = self.values
        return (
            f"{self.device} {self.corner} {self.temperature}C L={values['L_um']:g} VDS={values['vds']:g} {key}: "
            f"{current(values['id_per_um'])}/um, gm/ID {values['gm_id']:.3g}, gm/gds {values['gm_gds']:.3g}, "
            f"fT {values['ft_hz'] / 1e9:.3g} GHz, Vdsat {values['vdsat']:.3f} V, VGS {values['vgs']:.3f} V, "
            f"Vth {values['vth']:.3f} V"
        )


class Table:
    """All curves of one device at one corner and temperature."""

    def __init__(self, device: str, corner: str, temperature: int, curves: list[table.Curve], path: Path):
        self.device = device
        self.corner = corner
        self.temperature = temperature
        self.curves = curves
        self.path = path

    @property
    def lengths(self) -> list[float]:
        return sorted({curve.length_um for curve in self.curves})

    @property
    def vds_values(self) -> list[float]:
        return sorted({curve.vds for curve in self.curves})

    def curve(self, length_um: float, vds: float = 0.9) -> table.Curve:
        for curve in self.curves:
            if abs(curve.length_um - length_um) <= MATCH_TOLERANCE and abs(curve.vds - vds) <= MATCH_TOLERANCE:
                return curve
        lengths = ", ".join(f"{length:g}" for length in self.lengths)
        vds_values = ", ".join(f"{value:g}" for value in self.vds_values)
        raise OutOfTable(
            f"{self.device} {self.corner} {self.temperature}C has no L={length_um:g} um at VDS={vds:g} V "
            f"(lengths: {lengths}; VDS: {vds_values})"
        )

    def point(self, values: dict[str, float]) -> Point:
        return Point(self.device, self.corner, self.temperature, values)


def load(device: str, corner: str = "tt", temperature: int = 27, folder: Path = DEFAULT_TABLES) -> Table:
    name = kit.device(device).name
    path = Path(folder) / table.table_name(name, corner, temperature)
    return Table(name, corner, temperature, table.read_csv(path), path)


def interpolate(curve: table.Curve, index: int, fraction: float) -> dict[str, float]:
    values = {}
    for name, column in curve.columns.items():
        low, high = float(column[index]), float(column[index + 1])
        if name in GEOMETRIC and low > 0 and high > 0:
            values[name] = math.exp(math.log(low) + fraction * (math.log(high) - math.log(low)))
        else:
            values[name] = low + fraction * (high - low)
    return values


def bracket(axis: np.ndarray, target: float, what: str) -> tuple[int, float]:
    """Find index and fraction of target on a strictly rising axis."""
    if axis.size < 2:
        raise OutOfTable(f"{what}: curve has fewer than 2 points")
    if np.any(np.diff(axis) <= 0):
        raise table.TableError(f"{what}: table axis is not strictly monotonic")
    if not axis[0] <= target <= axis[-1]:
        raise OutOfTable(f"{what} {target:g} is outside the table ({axis[0]:g} to {axis[-1]:g})")
    index = int(np.searchsorted(axis, target, side="right")) - 1
    index = min(max(index, 0), axis.size - 2)
    return index, (target - axis[index]) / (axis[index + 1] - axis[index])


def at_gm_id(curve: table.Curve, gm_id: float) -> dict[str, float]:
    """Interpolate at the one VGS where the curve reaches a gm/ID."""
    column = curve["gm_id"]
    if column.size < 2:
        raise OutOfTable("gm/ID: curve has fewer than 2 points")
    offset = column - gm_id
    # Find every crossing: a sign change inside a step, or an exact sample.
    crossings = []
    for index in range(column.size - 1):
        if offset[index] == 0:
            crossings.append((index, 0.0))
        elif offset[index] * offset[index + 1] < 0:
            crossings.append((index, offset[index] / (column[index] - column[index + 1])))
    if offset[-1] == 0:
        crossings.append((column.size - 2, 1.0))
    if not crossings:
        raise OutOfTable(f"gm/ID {gm_id:g} is outside the table ({column.min():.3g} to {column.max():.3g} 1/V)")
    if len(crossings) > 1:
        where = ", ".join(f"{interpolate(curve, index, fraction)['vgs']:.3f}" for index, fraction in crossings)
        raise OutOfTable(f"gm/ID {gm_id:g} is reached at {len(crossings)} points (VGS {where} V); look up by VGS or current")
    return interpolate(curve, *crossings[0])


def at_vgs(curve: table.Curve, vgs: float) -> dict[str, float]:
    index, fraction = bracket(curve["vgs"], vgs, "|VGS|")
    return interpolate(curve, index, fraction)


def at_current(curve: table.Curve, id_per_um: float) -> dict[str, float]:
    if id_per_um <= 0:
        raise OutOfTable(f"drain current {id_per_um:g} A/um must be positive")
    column = curve["id_per_um"]
    try:
        index, fraction = bracket(np.log(column), math.log(id_per_um), "log current")
    except OutOfTable:
        raise OutOfTable(f"drain current {id_per_um:g} A/um is outside the table ({column[0]:.3g} to {column[-1]:.3g} A/um)") from None
    return interpolate(curve, index, fraction)


def current(amperes: float) -> str:
    for scale, prefix in ((1e-3, "mA"), (1e-6, "uA"), (1e-9, "nA")):
        if abs(amperes) >= scale:
            return f"{amperes / scale:.3g} {prefix}"
    return f"{amperes / 1e-12:.3g} pA"


def summary(device_table: Table, vds: float = 0.9, gm_ids: tuple[float, ...] = SUMMARY_GM_ID) -> str:
    lines = [
        f"{device_table.device} {device_table.corner} {device_table.temperature}C, |VDS|={vds:g} V, per um of width ({device_table.path})",
        f"{'L_um':>6} {'gm/ID':>6} {'id/um':>10} {'gm/gds':>8} {'fT_GHz':>8} {'VGS_V':>7} {'Vdsat_V':>8} {'Vth_V':>7}",
    ]
    for length in device_table.lengths:
        curve = device_table.curve(length, vds)
        for gm_id in gm_ids:
            try:
                values = at_gm_id(curve, gm_id)
            except OutOfTable as error:
                reason = "ambiguous" if "reached at" in str(error) else "outside table"
                lines.append(f"{length:>6g} {gm_id:>6g} {reason:>10}")
                continue
            lines.append(
                f"{length:>6g} {gm_id:>6g} {current(values['id_per_um']):>10} {values['gm_gds']:>8.3g} "
                f"{values['ft_hz'] / 1e9:>8.3g} {values['vgs']:>7.3f} {values['vdsat']:>8.3f} {values['vth']:>7.3f}"
            )
    return "\n".join(lines)


def arguments(argv: list[str] | None) -> argparse.Namespace:
    parser = argparse.ArgumentParser(prog="python3 -m tools.gmid.lookup", description="Look up a gm/ID table entry, interpolated.")
    parser.add_argument("device", help="e.g. nfet_01v8_lvt")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=int, default=27, help="temperature, C")
    parser.add_argument("--l", type=float, help="channel length, um")
    parser.add_argument("--vds", type=float, default=0.9, help="|VDS|, V")
    parser.add_argument("--tables", type=Path, default=DEFAULT_TABLES, help="table folder (default: build/gmid)")
    parser.add_argument("--w", type=float, help="channel width, um, for --id")
    key = parser.add_mutually_exclusive_group(required=True)
    key.add_argument("--gmid", type=float, help="gm/ID, 1/V")
    key.add_argument("--vgs", type=float, help="|VGS|, V")
    key.add_argument("--id", type=float, help="|ID|, A (with --w)")
    key.add_argument("--id-per-um", type=float, help="|ID| per um of width, A/um")
    key.add_argument("--summary", action="store_true", help="print a summary table for every length")
    options = parser.parse_args(argv)
    if not options.summary and options.l is None:
        parser.error("--l is required for a lookup")
    if options.id is not None and options.w is None:
        parser.error("--id needs --w")
    return options


def main(argv: list[str] | None = None) -> int:
    options = arguments(argv)
    try:
        device_table = load(options.device, options.corner, options.temp, options.tables)
        if options.summary:
            print(summary(device_table, options.vds))
            return 0
        curve = device_table.curve(options.l, options.vds)
        if options.gmid is not None:
            values, key = at_gm_id(curve, options.gmid), f"gm/ID={options.gmid:g}"
        elif options.vgs is not None:
            values, key = at_vgs(curve, options.vgs), f"VGS={options.vgs:g}"
        elif options.id is not None:
            values, key = at_current(curve, options.id / options.w), f"ID={current(options.id)} W={options.w:g}"
        else:
            values, key = at_current(curve, options.id_per_um), f"ID={current(options.id_per_um)}/um"
    except (KeyError, OutOfTable, table.TableError) as error:
        print(f"gmid: {error.args[0] if isinstance(error, KeyError) else error}", file=sys.stderr)
        return 1
    print(device_table.point(values).cite(key))
    return 0


if __name__ == "__main__":
    sys.exit(main())
