"""gm/ID square-law answers."""

import math

import numpy as np
import pytest

from stand_in_ngspice import BETA_PER_SQUARE, LAMBDA_UM, OVERLAP, OXIDE_CAPACITANCE, THRESHOLD
from tools.gmid import kit, lookup, spice, table

WIDTH = 5.0


def build_table(tmp_path, name, length):
    device = kit.device(name)
    plan = spice.SweepPlan(device, kit.Condition("tt", 27), length, WIDTH, (0.9, 0.3))
    raw = spice.run(plan, tmp_path / "run" / plan.label, kit.model_files("tt"))
    curves = [table.extract(raw[vds], device.polarity, WIDTH, length, vds) for vds in plan.vds]
    path = tmp_path / table.table_name(device.name, "tt", 27)
    table.write_csv(path, curves)
    return lookup.load(device.name, "tt", 27, tmp_path)


@pytest.mark.parametrize("name", ["nfet_01v8_lvt", "pfet_01v8"])
@pytest.mark.parametrize("length", [0.5, 2.0])
def test_square_law_columns(tmp_path, stand_in, name, length):
    vt = THRESHOLD[name[:4]]
    device_table = build_table(tmp_path, name, length)
    modulation = LAMBDA_UM / length
    for vds in (0.9, 0.3):
        curve = device_table.curve(length, vds)
        vgs = curve["vgs"]
        overdrive = vgs - vt
        print(f"{name} L={length:g} VDS={vds:g}: {vgs.size} points, VGS {vgs[0]:g} to {vgs[-1]:g} V")
        assert vgs[0] == 0.0 and vgs[-1] == pytest.approx(1.8)
        assert np.all(np.diff(vgs) > 0)
        assert curve["gm_id"] == pytest.approx(2 / overdrive, rel=1e-6)
        assert curve["gm_gds"] == pytest.approx(2 * (1 + modulation * vds) / (modulation * overdrive), rel=1e-6)
        assert curve["vdsat"] == pytest.approx(overdrive, rel=1e-6)
        assert curve["vth"] == pytest.approx(np.full(vgs.size, vt), rel=1e-6)
        beta_per_um = BETA_PER_SQUARE / length
        assert curve["id_per_um"] == pytest.approx(beta_per_um / 2 * overdrive**2 * (1 + modulation * vds), rel=1e-6)
        gate = 2 / 3 * OXIDE_CAPACITANCE * length + 2 * OVERLAP
        assert curve["cgg_per_um"] == pytest.approx(np.full(vgs.size, gate), rel=1e-6)
        gm_per_um = beta_per_um * overdrive * (1 + modulation * vds)
        assert curve["ft_hz"] == pytest.approx(gm_per_um / (2 * math.pi * gate), rel=1e-6)


@pytest.mark.parametrize("name", ["nfet_01v8", "pfet_01v8_lvt"])
def test_square_law_lookup(tmp_path, stand_in, name):
    vt = THRESHOLD[name[:4]]
    curve = build_table(tmp_path, name, 1.0).curve(1.0, 0.9)
    # gm/ID = 10 falls on a sweep point; 12 falls between two.
    for gm_id, tolerance in ((10.0, 1e-6), (12.0, 1e-3)):
        values = lookup.at_gm_id(curve, gm_id)
        overdrive = 2 / gm_id
        print(f"{name} gm/ID={gm_id:g}: VGS {values['vgs']:.5f} V, expected {vt + overdrive:.5f} V")
        assert values["gm_id"] == pytest.approx(gm_id, rel=1e-9)
        assert values["vgs"] == pytest.approx(vt + overdrive, abs=tolerance)
        assert values["vdsat"] == pytest.approx(overdrive, abs=tolerance)
        expected = BETA_PER_SQUARE / 2 * overdrive**2 * (1 + 0.1 * 0.9)
        assert values["id_per_um"] == pytest.approx(expected, rel=0.02)
        assert values["gm_gds"] == pytest.approx(2 * (1 + 0.1 * 0.9) / (0.1 * overdrive), rel=tolerance)


def square_law_raw(polarity, vds=0.9, vt=0.4, count=50):
    vgs = np.linspace(0.5, 1.8, count)
    overdrive = vgs - vt
    beta, modulation = 1e-3, 0.1
    prefix = "@m.xdut.mcell"
    return {
        "v-sweep": polarity * vgs,
        "v(g)": polarity * vgs,
        "v(d)": np.full(count, polarity * vds),
        f"{prefix}[id]": beta / 2 * overdrive**2 * (1 + modulation * vds),
        f"{prefix}[gm]": beta * overdrive * (1 + modulation * vds),
        f"{prefix}[gds]": beta / 2 * overdrive**2 * modulation,
        f"{prefix}[vth]": np.full(count, vt),
        f"{prefix}[vdsat]": overdrive,
        f"{prefix}[cgg]": np.full(count, 1e-14),
        f"{prefix}[cgso]": np.zeros(count),
        f"{prefix}[cgdo]": np.zeros(count),
        f"{prefix}[cgbo]": np.zeros(count),
    }


@pytest.mark.parametrize("polarity", [1, -1])
def test_extract_magnitudes(polarity):
    curve = table.extract(square_law_raw(polarity), polarity, 2.0, 1.0, 0.9)
    overdrive = curve["vgs"] - 0.4
    assert np.all(curve["vgs"] > 0)
    assert curve["vds"] == pytest.approx(np.full(overdrive.size, 0.9))
    assert curve["gm_id"] == pytest.approx(2 / overdrive, rel=1e-12)
    assert curve["gm_gds"] == pytest.approx(2 * 1.09 / (0.1 * overdrive), rel=1e-12)
    assert curve["vdsat"] == pytest.approx(overdrive, rel=1e-12)


@pytest.mark.parametrize("polarity", [1, -1])
def test_extract_refuses_swapped_polarity(polarity):
    with pytest.raises(table.TableError, match="drain bias"):
        table.extract(square_law_raw(polarity), -polarity, 2.0, 1.0, 0.9)


def test_extract_refuses_wrong_drain_bias():
    with pytest.raises(table.TableError, match="drain bias"):
        table.extract(square_law_raw(1, vds=0.3), 1, 2.0, 1.0, 0.9)


@pytest.mark.parametrize("name", ["id", "gm", "gds", "vdsat", "cgg"])
def test_extract_refuses_negative_device_frame(name):
    raw = square_law_raw(-1)
    raw[f"@m.xdut.mcell[{name}]"] = -raw[f"@m.xdut.mcell[{name}]"]
    with pytest.raises(table.TableError, match=f"{name} = .*expected positive"):
        table.extract(raw, -1, 2.0, 1.0, 0.9)


def test_extract_refuses_falling_gate_sweep():
    raw = {name: values[::-1] for name, values in square_law_raw(1).items()}
    with pytest.raises(table.TableError, match="gate sweep"):
        table.extract(raw, 1, 2.0, 1.0, 0.9)
