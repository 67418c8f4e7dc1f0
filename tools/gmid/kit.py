"""SKY130 devices and model files."""

import os
from dataclasses import dataclass
from pathlib import Path

CELL_PREFIX = "sky130_fd_pr__"
MODEL_FOLDER = Path("sky130A", "libs.tech", "combined", "continuous")
SHARED_MODEL_FILES = (
    "parameters_res_nom.spice",
    "parameters_cap_nom.spice",
    "models_global.spice",
    "models_fet.spice",
)


class KitError(RuntimeError):
    """The kit's model files cannot be found."""


@dataclass(frozen=True)
class Device:
    name: str
    polarity: int

    @property
    def cell(self) -> str:
        return CELL_PREFIX + self.name

    @property
    def instance(self) -> str:
        # Kit devices are subcircuits; the MOS inside is named after the cell.
        return f"m.xdut.m{self.cell}"


@dataclass(frozen=True)
class Condition:
    corner: str
    temperature: int

    @property
    def label(self) -> str:
        return f"{self.corner}_{self.temperature}C"

    def __str__(self) -> str:
        return f"{self.corner} {self.temperature}C"


DEVICES = {
    device.name: device
    for device in (
        Device("nfet_01v8_lvt", 1),
        Device("nfet_01v8", 1),
        Device("pfet_01v8_lvt", -1),
        Device("pfet_01v8", -1),
    )
}

CONDITIONS = (
    Condition("tt", -40),
    Condition("tt", 27),
    Condition("tt", 125),
    Condition("ss", -40),
    Condition("ss", 125),
)

LENGTHS_UM = (0.15, 0.35, 0.5, 1.0, 1.5, 2.0, 3.0, 4.0)


def device(name: str) -> Device:
    short = name.removeprefix(CELL_PREFIX)
    if short not in DEVICES:
        known = ", ".join(DEVICES)
        raise KeyError(f"unknown device {name!r}; known devices: {known}")
    return DEVICES[short]


def model_folder() -> Path:
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set; point it at the folder holding sky130A")
    folder = Path(root) / MODEL_FOLDER
    if not folder.is_dir():
        raise KitError(f"no SKY130 model folder at {folder} (PDK_ROOT={root})")
    return folder


def model_files(corner: str) -> list[Path]:
    """Return the files a deck includes for one process corner, in order."""
    folder = model_folder()
    files = [folder / f"parameters_fet_{corner}.spice"]
    files += [folder / name for name in SHARED_MODEL_FILES]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise KitError("missing kit model files: " + ", ".join(missing))
    return files
