"""gm/ID table sweep."""

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from tools.gmid import kit, spice, table

REPOSITORY = Path(__file__).resolve().parents[2]
DEFAULT_OUT = REPOSITORY / "build" / "gmid"
INDEX_NAME = "index.json"
MAX_WORKERS = 2


def parse_condition(text: str) -> kit.Condition:
    corner, _, temperature = text.partition(":")
    try:
        return kit.Condition(corner, int(temperature))
    except ValueError:
        raise argparse.ArgumentTypeError(f"condition {text!r} is not CORNER:TEMPERATURE, e.g. tt:27") from None


def arguments(argv: list[str] | None) -> argparse.Namespace:
    parser = argparse.ArgumentParser(prog="python3 -m tools.gmid.sweep", description="Sweep SKY130 MOS devices in ngspice and write gm/ID tables.")
    parser.add_argument("--out", type=Path, default=DEFAULT_OUT, help="table folder (default: build/gmid)")
    parser.add_argument("--devices", nargs="+", default=list(kit.DEVICES), help="device names")
    parser.add_argument("--conditions", nargs="+", type=parse_condition, default=list(kit.CONDITIONS), help="CORNER:TEMPERATURE pairs")
    parser.add_argument("--lengths", nargs="+", type=float, default=list(kit.LENGTHS_UM), help="channel lengths, um")
    parser.add_argument("--width", type=float, default=5.0, help="channel width, um (nf=1)")
    parser.add_argument("--vds", nargs="+", type=float, default=[0.9, 0.3], help="|VDS| values, V")
    parser.add_argument("--vgs-step", type=float, default=0.01, help="|VGS| step, V")
    parser.add_argument("--workers", type=int, default=MAX_WORKERS, choices=range(1, MAX_WORKERS + 1), help="parallel ngspice runs")
    return parser.parse_args(argv)


def remove_previous(out: Path) -> None:
    # Remove the last build's tables so a failed build leaves none behind.
    for name in kit.DEVICES:
        for path in out.glob(f"{name}_*.csv"):
            path.unlink()
    (out / INDEX_NAME).unlink(missing_ok=True)


def sweep_one(plan: spice.SweepPlan, out: Path, model_files: list) -> tuple[spice.SweepPlan, list[table.Curve], float]:
    start = time.monotonic()
    raw = spice.run(plan, out / "run" / plan.label, model_files)
    curves = [table.extract(raw[vds], plan.device.polarity, plan.width_um, plan.length_um, vds) for vds in plan.vds]
    return plan, curves, time.monotonic() - start


def build(options: argparse.Namespace) -> int:
    started = time.monotonic()
    out = options.out.resolve()
    try:
        devices = [kit.device(name) for name in options.devices]
        files = {condition.corner: kit.model_files(condition.corner) for condition in options.conditions}
        ngspice_version = spice.version()
    except (KeyError, kit.KitError, spice.SpiceError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    remove_previous(out)

    plans = [
        spice.SweepPlan(device, condition, length, options.width, tuple(options.vds), vgs_step=options.vgs_step)
        for device in devices
        for condition in options.conditions
        for length in options.lengths
    ]
    print(f"gmid: {len(plans)} sweeps ({len(devices)} devices, {len(options.conditions)} conditions, {len(options.lengths)} lengths), {ngspice_version}, {options.workers} workers", flush=True)

    curves: dict[tuple[str, kit.Condition], list[table.Curve]] = {}
    no_bin: dict[str, dict[float, list[str]]] = {}
    failures = []
    with ThreadPoolExecutor(max_workers=options.workers) as pool:
        futures = {pool.submit(sweep_one, plan, out, files[plan.condition.corner]): plan for plan in plans}
        for done, future in enumerate(as_completed(futures), start=1):
            plan = futures[future]
            prefix = f"[{done:3d}/{len(plans)}] {plan}"
            try:
                _, result, seconds = future.result()
            except spice.NoModelBin:
                no_bin.setdefault(plan.device.name, {}).setdefault(plan.length_um, []).append(plan.condition.label)
                print(f"{prefix}: no model bin, length skipped", flush=True)
                continue
            except (spice.SpiceError, table.TableError) as error:
                failures.append(f"{plan}: {error}")
                print(f"{prefix}: FAILED: {error}", flush=True)
                continue
            curves.setdefault((plan.device.name, plan.condition), []).extend(result)
            print(f"{prefix}: {plan.points} points x {len(plan.vds)} VDS, {seconds:.2f} s", flush=True)

    # Check that a missing bin is missing in every condition.
    skipped: dict[str, list[float]] = {}
    for name, lengths in no_bin.items():
        for length, labels in lengths.items():
            if len(labels) != len(options.conditions):
                failures.append(f"{name} L={length:g}: no model bin in {', '.join(sorted(labels))} only")
            skipped.setdefault(name, []).append(length)
    for device in devices:
        for condition in options.conditions:
            if (device.name, condition) not in curves:
                failures.append(f"{device.name} {condition}: no table data")

    if failures:
        print(f"gmid: {len(failures)} failures; no tables written", file=sys.stderr)
        for failure in failures:
            print(f"  {failure}", file=sys.stderr)
        return 1

    # Write one table per device and condition.
    written = []
    for device in devices:
        for condition in options.conditions:
            name = table.table_name(device.name, condition.corner, condition.temperature)
            device_curves = curves[(device.name, condition)]
            table.write_csv(out / name, device_curves)
            written.append(
                {
                    "device": device.name,
                    "corner": condition.corner,
                    "temperature": condition.temperature,
                    "file": name,
                    "lengths_um": sorted({curve.length_um for curve in device_curves}),
                }
            )
    index = {
        "ngspice": ngspice_version,
        "model_folder": str(kit.model_folder()),
        "width_um": options.width,
        "nf": 1,
        "vds": options.vds,
        "vgs_step": options.vgs_step,
        "columns": table.COLUMNS,
        "skipped_lengths_um": {name: sorted(lengths) for name, lengths in skipped.items()},
        "tables": written,
    }
    (out / INDEX_NAME).write_text(json.dumps(index, indent=2) + "\n")
    for name, lengths in sorted(skipped.items()):
        print(f"gmid: {name}: no model bin at L={', '.join(f'{length:g}' for length in sorted(lengths))} um")
    print(f"gmid: wrote {len(written)} tables to {out} in {time.monotonic() - started:.1f} s", flush=True)
    return 0


def main(argv: list[str] | None = None) -> int:
    return build(arguments(argv))


if __name__ == "__main__":
    sys.exit(main())
