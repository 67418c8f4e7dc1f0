"""gm/ID table lookups."""

import numpy as np
import pytest

from tools.gmid import lookup, table

VGS = [0.4, 0.5, 0.6, 0.7]


def make_curve(gm_id, id_per_um=(1e-6, 4e-6, 16e-6, 64e-6), length=1.0, vds=0.9):
    count = len(gm_id)
    columns = {name: np.zeros(count) for name in table.COLUMNS}
    columns.update(
        {
            "L_um": np.full(count, length),
            "vds": np.full(count, vds),
            "vgs": np.array(VGS[:count]),
            "id_per_um": np.array(id_per_um[:count]),
            "gm_id": np.array(gm_id, dtype=float),
            "gm_gds": np.array([30.0, 50.0, 60.0, 64.0][:count]),
            "ft_hz": np.array([1e8, 4e8, 9e8, 16e8][:count]),
            "vdsat": np.array([0.10, 0.14, 0.18, 0.22][:count]),
            "vth": np.full(count, 0.45),
        }
    )
    return table.Curve(length, vds, columns)


FALLING = make_curve([20.0, 14.0, 10.0, 8.0])


@pytest.mark.parametrize(
    "gm_id, vgs, id_per_um, gm_gds",
    [(17.0, 0.45, 2e-6, 40.0), (12.0, 0.55, 8e-6, 55.0), (9.0, 0.65, 32e-6, 62.0)],
)
def test_gm_id_between_points(gm_id, vgs, id_per_um, gm_gds):
    values = lookup.at_gm_id(FALLING, gm_id)
    assert values["vgs"] == pytest.approx(vgs, abs=1e-12)
    assert values["id_per_um"] == pytest.approx(id_per_um, rel=1e-12)
    assert values["gm_gds"] == pytest.approx(gm_gds, rel=1e-12)
    assert values["gm_id"] == pytest.approx(gm_id, rel=1e-12)


def test_gm_id_uneven_fraction():
    # Check a fraction other than one half: 15.5 lies 0.75 of the way from 20 to 14.
    values = lookup.at_gm_id(FALLING, 15.5)
    assert values["vgs"] == pytest.approx(0.475, abs=1e-12)
    assert values["vdsat"] == pytest.approx(0.13, abs=1e-12)
    assert values["ft_hz"] == pytest.approx(1e8 * 4**0.75, rel=1e-12)


@pytest.mark.parametrize("gm_id, vgs", [(20.0, 0.4), (14.0, 0.5), (10.0, 0.6), (8.0, 0.7)])
def test_gm_id_on_points(gm_id, vgs):
    assert lookup.at_gm_id(FALLING, gm_id)["vgs"] == pytest.approx(vgs, abs=1e-12)


def test_gm_id_in_both_directions():
    rising = make_curve([8.0, 10.0, 14.0, 20.0])
    assert lookup.at_gm_id(rising, 17.0)["vgs"] == pytest.approx(0.65, abs=1e-12)
    assert lookup.at_gm_id(FALLING, 17.0)["vgs"] == pytest.approx(0.45, abs=1e-12)


@pytest.mark.parametrize("gm_id", [20.01, 25.0, 7.99, 1.0])
def test_gm_id_outside_table(gm_id):
    with pytest.raises(lookup.OutOfTable, match="outside the table"):
        lookup.at_gm_id(FALLING, gm_id)


@pytest.mark.parametrize("shape", [[20.0, 12.0, 13.0, 10.0], [10.0, 13.0, 12.0, 20.0]])
def test_gm_id_ambiguous(shape):
    with pytest.raises(lookup.OutOfTable, match="reached at 3 points"):
        lookup.at_gm_id(make_curve(shape), 12.5)


@pytest.mark.parametrize("shape, vgs", [([20.0, 12.0, 13.0, 10.0], 0.4625), ([10.0, 13.0, 12.0, 20.0], 0.6375)])
def test_gm_id_unique_beside_hump(shape, vgs):
    assert lookup.at_gm_id(make_curve(shape), 15.0)["vgs"] == pytest.approx(vgs, abs=1e-12)


def test_vgs_between_points():
    values = lookup.at_vgs(FALLING, 0.45)
    assert values["gm_id"] == pytest.approx(17.0, rel=1e-12)
    assert values["id_per_um"] == pytest.approx(2e-6, rel=1e-12)


@pytest.mark.parametrize("vgs", [0.39, 0.71])
def test_vgs_outside_table(vgs):
    with pytest.raises(lookup.OutOfTable, match="outside the table"):
        lookup.at_vgs(FALLING, vgs)


@pytest.mark.parametrize("id_per_um, vgs", [(2e-6, 0.45), (8e-6, 0.55), (1e-6, 0.4), (64e-6, 0.7)])
def test_current_lookup(id_per_um, vgs):
    assert lookup.at_current(FALLING, id_per_um)["vgs"] == pytest.approx(vgs, abs=1e-12)


@pytest.mark.parametrize("id_per_um, reason", [(0.9e-6, "outside the table"), (65e-6, "outside the table"), (0.0, "must be positive"), (-1e-6, "must be positive")])
def test_current_outside_table(id_per_um, reason):
    with pytest.raises(lookup.OutOfTable, match=reason):
        lookup.at_current(FALLING, id_per_um)


def test_current_not_rising():
    curve = make_curve([20.0, 14.0, 10.0, 8.0], id_per_um=(1e-6, 4e-6, 3e-6, 64e-6))
    with pytest.raises(table.TableError, match="not strictly monotonic"):
        lookup.at_current(curve, 2e-6)


@pytest.fixture
def stored(tmp_path):
    curves = [
        make_curve([20.0, 14.0, 10.0, 8.0], length=1.0),
        make_curve([20.0, 14.0, 10.0, 8.0], length=1.0, vds=0.3),
        make_curve([24.0, 12.0, 13.0, 6.0], length=0.5),
    ]
    table.write_csv(tmp_path / table.table_name("nfet_01v8_lvt", "tt", 27), curves)
    return tmp_path


def test_table_round_trip(stored):
    device_table = lookup.load("sky130_fd_pr__nfet_01v8_lvt", "tt", 27, stored)
    assert device_table.lengths == [0.5, 1.0]
    assert device_table.vds_values == [0.3, 0.9]
    assert lookup.at_gm_id(device_table.curve(1.0), 12.0)["vgs"] == pytest.approx(0.55, abs=1e-9)


def test_table_refuses_missing_length(stored):
    device_table = lookup.load("nfet_01v8_lvt", "tt", 27, stored)
    with pytest.raises(lookup.OutOfTable, match=r"no L=2 um .*lengths: 0.5, 1"):
        device_table.curve(2.0)
    with pytest.raises(lookup.OutOfTable, match="no L=0.5 um at VDS=0.3"):
        device_table.curve(0.5, 0.3)


def test_missing_table(stored):
    with pytest.raises(table.TableError, match="table missing"):
        lookup.load("nfet_01v8_lvt", "ss", 125, stored)


def test_cli_lookup(stored, capsys):
    assert lookup.main(["nfet_01v8_lvt", "--tables", str(stored), "--l", "1", "--gmid", "12"]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert printed.startswith("nfet_01v8_lvt tt 27C L=1 VDS=0.9 gm/ID=12: 8 uA/um, gm/ID 12, gm/gds 55,")
    assert "VGS 0.550 V" in printed and "Vdsat 0.160 V" in printed


def test_cli_current(stored, capsys):
    assert lookup.main(["nfet_01v8_lvt", "--tables", str(stored), "--l", "1", "--id", "10e-6", "--w", "5"]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "ID=10 uA W=5: 2 uA/um" in printed and "VGS 0.450 V" in printed


def test_cli_refuses(stored, capsys):
    assert lookup.main(["nfet_01v8_lvt", "--tables", str(stored), "--l", "1", "--gmid", "30"]) == 1
    assert "outside the table" in capsys.readouterr().err
    assert lookup.main(["nokit_nfet", "--tables", str(stored), "--l", "1", "--gmid", "12"]) == 1
    assert "unknown device" in capsys.readouterr().err
    with pytest.raises(SystemExit):
        lookup.main(["nfet_01v8_lvt", "--tables", str(stored), "--l", "1", "--id", "1e-6"])


def test_summary(stored, capsys):
    assert lookup.main(["nfet_01v8_lvt", "--tables", str(stored), "--summary"]) == 0
    printed = capsys.readouterr().out
    print(printed)
    lines = printed.splitlines()
    assert lines[0].startswith("nfet_01v8_lvt tt 27C, |VDS|=0.9 V")
    rows = {tuple(line.split()[:2]): line for line in lines[2:]}
    assert len(rows) == 2 * len(lookup.SUMMARY_GM_ID)
    assert "ambiguous" in rows[("0.5", "12")]
    assert "outside table" in rows[("1", "5")]
    assert rows[("1", "12")].split()[2:4] == ["8", "uA"]
