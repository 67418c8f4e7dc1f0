"""gm/ID sweep on the kit."""

import numpy as np
import pytest

from tools.gmid import kit, lookup, spice, table

pytestmark = pytest.mark.kit


def sweep(tmp_path, name, length):
    device = kit.device(name)
    plan = spice.SweepPlan(device, kit.Condition("tt", 27), length, 5.0, (0.9,))
    raw = spice.run(plan, tmp_path / plan.label, kit.model_files("tt"))
    return table.extract(raw[0.9], device.polarity, 5.0, length, 0.9)


@pytest.mark.parametrize("name", ["nfet_01v8_lvt", "pfet_01v8_lvt"])
def test_kit_sweep(tmp_path, name):
    curve = sweep(tmp_path, name, 1.0)
    gm_id = curve["gm_id"]
    print(f"{name} L=1: gm/ID {gm_id[0]:.1f} at VGS=0 to {gm_id[-1]:.2f} at 1.8 V, vth {curve['vth'][90]:.3f} V")
    assert curve["vgs"].size == 181
    # Weak inversion: gm/ID below 1/UT at 27 C and above 1/(2 UT).
    assert 19 < gm_id[0] < 38.7
    assert 0.5 < gm_id[-1] < 5
    assert np.all(np.diff(np.log(curve["id_per_um"])) > 0)
    assert 0.3 < curve["vth"][90] < 0.7
    values = lookup.at_gm_id(curve, 12.0)
    print(lookup.Point(name, "tt", 27, values).cite("gm/ID=12"))
    assert 0.1e-6 < values["id_per_um"] < 10e-6
    assert 0.05 < values["vdsat"] < 0.2
    assert 20 < values["gm_gds"] < 500
    assert 0.05e9 < values["ft_hz"] < 5e9


def test_kit_length_without_bin(tmp_path):
    with pytest.raises(spice.NoModelBin):
        sweep(tmp_path, "pfet_01v8_lvt", 0.15)
