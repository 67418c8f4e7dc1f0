"""Model fits and readers."""

import numpy as np
import pytest

from model import bench, extract, spice
from model.spice import SpiceError


def test_pair_fit_recovers_a_known_transadmittance():
    freq = np.logspace(3, 9, 121)
    s = 2j * np.pi * freq
    gm1, pm, td, cx = 280e-6, 2 * np.pi * 50e6, 1.5e-9, 0.08e-12
    gd = gm1 / 2 * (1 + np.exp(-s * td) / (1 + s / pm)) - s * cx
    found = extract.fit_pair(freq, gd)
    assert found[0] == pytest.approx(gm1, rel=1e-3)
    assert found[1] == pytest.approx(pm, rel=0.03)
    assert found[2] == pytest.approx(td, abs=0.02e-9)
    assert found[3] == pytest.approx(cx, rel=0.05)


def test_pair_fit_refuses_a_sign_swapped_pair():
    freq = np.logspace(3, 9, 121)
    with pytest.raises(SpiceError):
        extract.fit_pair(freq, -280e-6 * np.ones(freq.shape, dtype=complex))


def test_curve_is_a_deviation_about_its_origin(tmp_path):
    v = np.arange(0.5, 1.5001, 0.005)
    path = tmp_path / "dc.txt"
    np.savetxt(path, np.column_stack([v, 1e-3 * (v - 1.0) + 5e-6]))
    c = extract.curve(path, 1.0, 0.5)
    assert c(0.0) == pytest.approx(0.0, abs=1e-12)
    assert c(0.1) == pytest.approx(1e-4, rel=1e-6)
    assert c(-0.1) == pytest.approx(-1e-4, rel=1e-6)
    with pytest.raises(SpiceError):
        c(0.6)
    with pytest.raises(SpiceError):
        extract.curve(path, 1.0, 0.7)


def test_mirror_gm_of_a_square_law_device(tmp_path):
    # PMOS with source at 1.8 V: id = k (1.8 - vg - 0.4)^2 while on
    vg = np.arange(0.6, 1.6001, 0.002)
    k = 2e-4
    idrain = k * np.clip(1.8 - vg - 0.4, 0, None) ** 2
    path = tmp_path / "mirror.txt"
    np.savetxt(path, np.column_stack([vg, idrain]))
    current = 20e-6
    assert extract.mirror_gm(path, current) == pytest.approx(2 * np.sqrt(k * current), rel=0.01)
    with pytest.raises(SpiceError):
        extract.mirror_gm(path, 1.0)


@pytest.mark.parametrize("text", ["", "1 2\n3 x\n", "1 2 3\n4 5\n", "1 nan\n2 3\n"])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(SpiceError):
        spice.table(path, 2)


def test_missing_table_and_admittances_fail(tmp_path):
    with pytest.raises(SpiceError):
        spice.table(tmp_path / "none.txt", 2)
    with pytest.raises(SpiceError):
        extract.admittances(tmp_path)


def test_printed_values_each_once():
    log = "op_vin = 1.0\nop_vout = 1.00005\n"
    assert spice.printed(log, ["op_vin", "op_vout"], "x") == {"op_vin": 1.0, "op_vout": 1.00005}
    with pytest.raises(SpiceError):
        spice.printed(log, ["op_vin", "op_vbn"], "x")
    with pytest.raises(SpiceError):
        spice.printed(log + "op_vin = 0.9\n", ["op_vin"], "x")


def test_device_size_from_the_hand_written_netlist():
    size = bench.device_size(bench.ROOT / "netlist/teak_ota.spice", "xm1")
    assert size == {"w": 28.0, "l": 3.0, "nf": 4.0}
    with pytest.raises(bench.BenchError):
        bench.device_size(bench.ROOT / "netlist/teak_ota.spice", "xm99")


def test_a_deck_that_writes_nothing_or_errs_fails(tmp_path):
    quiet = "* writes no table\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SpiceError):
        spice.run(quiet, tmp_path, "quiet", ["y.txt"])
    broken = "* unknown model\nv1 a 0 1\nm1 a a 0 0 nomodel w=1u l=1u\n.control\nop\nwrdata y.txt v(a)\n.endc\n.end\n"
    with pytest.raises(SpiceError):
        spice.run(broken, tmp_path, "broken", ["y.txt"])


def test_only_a_gmin_step_that_true_gmin_stepping_recovers_passes():
    good = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
            "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")
    assert "Warning" not in spice.recovered(good)
    spice.check_log(spice.recovered(good), "good")
    for bad in ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n",
                "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n",
                "Warning: Dynamic gmin stepping failed\n"):
        assert "Warning: Dynamic gmin stepping failed" in spice.recovered(bad)
        with pytest.raises(SpiceError):
            spice.check_log(spice.recovered(bad), "bad")


def test_own_includes_replace_the_decks_in_place():
    text = "* t\n.include a.spice\nv1 a 0 1\n.INCLUDE b.spice\n.end\n"
    assert spice.own_includes(text, [".include h", ".include c"]) == "* t\n.include h\n.include c\nv1 a 0 1\n.end\n"
    with pytest.raises(SpiceError):
        spice.own_includes("* t\nv1 a 0 1\n.end\n", [".include h"])


# ---- teak_cal's elements ------------------------------------------------------

CAL = extract.Cal(gon=3.7e-3, cfn=-0.14e-12, cfb=0.49e-12, cnn=0.53e-12, ci0=0.04e-12,
                  rbi=108e3, cbi=0.22e-12, co0=0.002e-12, rbo=109e3, cbo=0.21e-12)


def cal_measured(cal: extract.Cal, freq: np.ndarray) -> dict:
    """Y[port, source] as cal_ac.sp would give it for these elements."""
    matrices = np.array([extract.cal_admittance(cal, 2j * np.pi * f) for f in freq])
    return {(port, source): matrices[:, i, j]
            for i, port in enumerate(extract.CAL_PORTS) for j, source in enumerate(extract.CAL_PORTS)}


def test_branch_fit_recovers_a_known_branch():
    freq = np.logspace(3, 9, 121)
    s = 2j * np.pi * freq
    found = extract.fit_branch(freq, s * 0.04e-12 + s * 0.22e-12 / (1 + s * 108e3 * 0.22e-12))
    assert found == pytest.approx((0.04e-12, 108e3, 0.22e-12), rel=0.02)


def test_branch_fit_refuses_a_bare_capacitor_or_resistor():
    freq = np.logspace(3, 9, 121)
    with pytest.raises(SpiceError):
        extract.fit_branch(freq, 2j * np.pi * freq * 0.3e-12)
    with pytest.raises(SpiceError):
        extract.fit_branch(freq, np.full(freq.shape, 1e-5, dtype=complex))


def test_cal_elements_from_their_admittances():
    freq = np.logspace(3, 9, 121)
    found = extract.cal_level(freq, cal_measured(CAL, freq))
    for name in ("gon", "cfn", "cfb", "cnn", "rbi", "cbi", "rbo", "cbo"):
        assert getattr(found, name) == pytest.approx(getattr(CAL, name), rel=0.02), name
    assert found.ci0 == pytest.approx(CAL.ci0, rel=0.05)


def test_an_open_gate_or_a_coupling_left_out_fails():
    freq = np.logspace(3, 9, 121)
    y = cal_measured(extract.Cal(**{**CAL.__dict__, "gon": 1e-12}), freq)
    y[("inn", "fb")] = -y[("inn", "fb")]
    with pytest.raises(SpiceError):
        extract.cal_level(freq, y)
    y = cal_measured(CAL, freq)
    coupling = 2j * np.pi * freq * 0.1e-12   # in to inn, which the elements leave out
    y[("in", "inn")] = y[("in", "inn")] - coupling
    y[("inn", "in")] = y[("inn", "in")] - coupling
    with pytest.raises(SpiceError):
        extract.cal_level(freq, y)


def test_missing_cal_tables_fail(tmp_path):
    with pytest.raises(SpiceError):
        bench.read_cal(tmp_path)
