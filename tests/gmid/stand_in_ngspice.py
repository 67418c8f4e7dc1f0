"""Square-law ngspice stand-in."""

import os
import re
import sys
import time
from pathlib import Path

# Square-law device: beta = BETA_PER_SQUARE * W / L, lambda = LAMBDA_UM / L.
BETA_PER_SQUARE = 100e-6
LAMBDA_UM = 0.1
THRESHOLD = {"nfet": -0.1, "pfet": -0.15}
OXIDE_CAPACITANCE = 8e-15  # F/um^2
OVERLAP = 0.3e-15  # F/um


def device_values(polarity: int, width: float, length: float, vg: float, vd: float, vt: float) -> dict[str, float]:
    # Compute in the device's own frame, as BSIM4 reports.
    vgs, vds = polarity * vg, polarity * vd
    beta = BETA_PER_SQUARE * width / length
    modulation = LAMBDA_UM / length
    overdrive = max(vgs - vt, 0.0)
    return {
        "id": beta / 2 * overdrive**2 * (1 + modulation * vds),
        "gm": beta * overdrive * (1 + modulation * vds),
        "gds": beta / 2 * overdrive**2 * modulation,
        "vth": vt,
        "vdsat": overdrive,
        "cgg": 2 / 3 * OXIDE_CAPACITANCE * width * length,
        "cgso": OVERLAP * width,
        "cgdo": OVERLAP * width,
        "cgbo": 0.0,
    }


def main(argv: list[str]) -> int:
    if "-v" in argv:
        print("ngspice-45 stand-in")
        return 0
    mode = os.environ.get("GMID_STAND_IN_MODE", "square")
    deck = Path(argv[-1]).read_text()
    temperature = float(re.search(r"^\.temp (\S+)", deck, re.MULTILINE).group(1))
    instance = re.search(r"^xdut d g 0 0 sky130_fd_pr__(\w+) w=(\S+) l=(\S+)", deck, re.MULTILINE)
    cell, width, length = instance.group(1), float(instance.group(2)), float(instance.group(3))
    print(f"Circuit: stand-in {cell} L={length:g}")
    if mode == "error":
        print("Error: no such vector foo")
        return 0
    if mode == "silent":
        return 0
    if mode == "hang":
        time.sleep(30)
        return 0
    if (mode == "no-bin-short" and length < 0.2) or (mode == "no-bin-hot" and length < 0.2 and temperature > 100):
        print("could not find a valid modelname")
        print("Error: incomplete or empty netlist")
        return 1
    polarity = 1 if cell.startswith("nfet") else -1
    vt = THRESHOLD[cell[:4]]
    vd = float(re.search(r"^vd d 0 (\S+)", deck, re.MULTILINE).group(1))
    sweep = None
    for line in deck.splitlines():
        words = line.split()
        if line.startswith("alter vd dc="):
            vd = float(line.split("=", 1)[1])
        elif line.startswith("dc vg "):
            start, stop, step = (float(word) for word in words[2:5])
            count = int(round((stop - start) / step)) + 1
            sweep = [start + index * step for index in range(count)]
        elif line.startswith("wrdata "):
            names = words[2:]
            rows = [" v-sweep " + " ".join(names)]
            for vg in sweep:
                values = device_values(polarity, width, length, vg, vd, vt)
                row = [vg, vg, vd] + [values[name.rsplit("[", 1)[1].rstrip("]")] for name in names[2:]]
                rows.append(" ".join(f"{value: .8e}" for value in row))
            Path(words[1]).write_text("\n".join(rows) + "\n")
    print("ngspice-45 done")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
