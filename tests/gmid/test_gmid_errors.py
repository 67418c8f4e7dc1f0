"""gm/ID failures on bad input."""

import numpy as np
import pytest

from tools.gmid import kit, spice, table

NAMES = spice.vector_names(kit.device("nfet_01v8_lvt"))
HEADER = " ".join([spice.SCALE_NAME] + NAMES)


def write_output(path, rows, header=HEADER):
    lines = [header] + [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def good_rows(count=4):
    return [[0.1 * index, 0.1 * index, 0.9] + [1e-6 * (index + 1)] * 9 for index in range(count)]


def test_read_good_output(tmp_path):
    path = tmp_path / "vds_0.9.dat"
    write_output(path, good_rows())
    data = spice.read_wrdata(path, NAMES, 4)
    assert list(data) == [spice.SCALE_NAME] + NAMES
    assert data["v(g)"] == pytest.approx(np.array([0.0, 0.1, 0.2, 0.3]))


def test_missing_output(tmp_path):
    with pytest.raises(spice.SpiceError, match="output missing"):
        spice.read_wrdata(tmp_path / "vds_0.9.dat", NAMES, 4)


def test_empty_output(tmp_path):
    path = tmp_path / "vds_0.9.dat"
    path.write_text("")
    with pytest.raises(spice.SpiceError, match="output empty"):
        spice.read_wrdata(path, NAMES, 4)


def test_header_only_output(tmp_path):
    path = tmp_path / "vds_0.9.dat"
    write_output(path, [])
    with pytest.raises(spice.SpiceError, match="0 sweep points, expected 4"):
        spice.read_wrdata(path, NAMES, 4)


def test_truncated_line(tmp_path):
    path = tmp_path / "vds_0.9.dat"
    write_output(path, good_rows())
    text = path.read_text()
    path.write_text(text[: len(text) - 40])
    with pytest.raises(spice.SpiceError, match=r":5: \d+ fields, expected 12"):
        spice.read_wrdata(path, NAMES, 4)


def test_truncated_file(tmp_path):
    path = tmp_path / "vds_0.9.dat"
    write_output(path, good_rows(3))
    with pytest.raises(spice.SpiceError, match="3 sweep points, expected 4"):
        spice.read_wrdata(path, NAMES, 4)


@pytest.mark.parametrize("token", ["1.0e-0x", "nan", "inf", "-"])
def test_garbled_value(tmp_path, token):
    path = tmp_path / "vds_0.9.dat"
    write_output(path, good_rows())
    lines = path.read_text().splitlines()
    fields = lines[2].split()
    fields[4] = token
    lines[2] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(spice.SpiceError, match=r":3: (unparsed line|non-finite value)"):
        spice.read_wrdata(path, NAMES, 4)


def test_missing_vector_in_header(tmp_path):
    path = tmp_path / "vds_0.9.dat"
    header = " ".join([spice.SCALE_NAME] + NAMES[:-1])
    write_output(path, [row[:-1] for row in good_rows()], header=header)
    with pytest.raises(spice.SpiceError, match="header"):
        spice.read_wrdata(path, NAMES, 4)


@pytest.mark.parametrize(
    "message",
    [
        "Error: no such vector nonode",
        "Error on line 27246 or its substitute:",
        "ERROR: fatal error in ngspice, exit(1)",
        "doAnalyses: TRAN:  Timestep too small",
        "Warning: singular matrix:  check node g",
        "    Simulation interrupted due to error!",
    ],
)
def test_log_error(message):
    log = f"Circuit: * deck\n{message}\nngspice-45 done\n"
    with pytest.raises(spice.SpiceError, match="ngspice reported"):
        spice.check_log(log, "deck")


def test_log_missing_bin():
    log = "Error on line 3:\ncould not find a valid modelname\n"
    with pytest.raises(spice.NoModelBin):
        spice.check_log(log, "deck")


def test_clean_log():
    log = (
        "Note: Compatibility modes selected: hs a\n"
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
        "No. of Data Rows : 181\nngspice-45 done\n"
    )
    spice.check_log(log, "deck")


def plan(name="nfet_01v8_lvt", length=1.0):
    return spice.SweepPlan(kit.device(name), kit.Condition("tt", 27), length, 5.0, (0.9, 0.3))


def test_run_error_with_zero_exit(tmp_path, stand_in):
    stand_in("error")
    with pytest.raises(spice.SpiceError, match="no such vector"):
        spice.run(plan(), tmp_path / "run", kit.model_files("tt"))


def test_run_without_output_ignores_stale_files(tmp_path, stand_in):
    folder = tmp_path / "run"
    spice.run(plan(), folder, kit.model_files("tt"))
    assert (folder / "vds_0.9.dat").is_file()
    stand_in("silent")
    with pytest.raises(spice.SpiceError, match="output missing"):
        spice.run(plan(), folder, kit.model_files("tt"))


def test_run_time_out(tmp_path, stand_in):
    stand_in("hang")
    with pytest.raises(spice.SpiceError, match="timed out"):
        spice.run(plan(), tmp_path / "run", kit.model_files("tt"), timeout=0.5)


def test_run_missing_bin(tmp_path, stand_in):
    stand_in("no-bin-short")
    with pytest.raises(spice.NoModelBin):
        spice.run(plan(length=0.15), tmp_path / "run", kit.model_files("tt"))


def test_run_without_ngspice(tmp_path, stand_in, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(spice.SpiceError, match="ngspice not found"):
        spice.run(plan(), tmp_path / "run", kit.model_files("tt"))


def test_kit_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT is not set"):
        kit.model_files("tt")


def test_kit_root_without_models(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="no SKY130 model folder"):
        kit.model_files("tt")


def test_kit_missing_corner_file(stand_in):
    with pytest.raises(kit.KitError, match="parameters_fet_ff.spice"):
        kit.model_files("ff")


def test_unknown_device():
    with pytest.raises(KeyError, match="nokit_nfet"):
        kit.device("nokit_nfet")


def test_deck_has_no_library_call(stand_in):
    text = spice.deck(plan("pfet_01v8"), kit.model_files("tt"))
    print(text)
    assert ".lib" not in text
    assert "set num_threads=1" in text
    assert "xdut d g 0 0 sky130_fd_pr__pfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58" in text
    assert "dc vg 0 -1.8 -0.01" in text
    assert "alter vd dc=-0.9" in text and "alter vd dc=-0.3" in text


def test_table_file_errors(tmp_path):
    path = tmp_path / "nfet_01v8_lvt_tt_27C.csv"
    with pytest.raises(table.TableError, match="table missing"):
        table.read_csv(path)
    path.write_text("")
    with pytest.raises(table.TableError, match="table empty"):
        table.read_csv(path)
    path.write_text(",".join(table.COLUMNS) + "\n")
    with pytest.raises(table.TableError, match="no rows"):
        table.read_csv(path)
    path.write_text(",".join(table.COLUMNS) + "\n1,0.9,0.5\n")
    with pytest.raises(table.TableError, match=":2: 3 fields"):
        table.read_csv(path)
    path.write_text(",".join(table.COLUMNS) + "\n" + ",".join(["1"] * 11 + ["x"]) + "\n")
    with pytest.raises(table.TableError, match=":2: unparsed row"):
        table.read_csv(path)
