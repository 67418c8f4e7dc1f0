"""gm/ID sweep entry point."""

import json

import pytest

from tools.gmid import lookup, sweep

ARGUMENTS = ["--devices", "nfet_01v8_lvt", "pfet_01v8", "--conditions", "tt:27", "ss:125", "--lengths", "0.15", "1"]


def test_build(tmp_path, stand_in, capsys):
    out = tmp_path / "gmid"
    assert sweep.main(["--out", str(out), *ARGUMENTS]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "[  8/8]" in printed
    index = json.loads((out / sweep.INDEX_NAME).read_text())
    assert sorted(entry["file"] for entry in index["tables"]) == [
        "nfet_01v8_lvt_ss_125C.csv",
        "nfet_01v8_lvt_tt_27C.csv",
        "pfet_01v8_ss_125C.csv",
        "pfet_01v8_tt_27C.csv",
    ]
    assert index["skipped_lengths_um"] == {}
    device_table = lookup.load("pfet_01v8", "ss", 125, out)
    assert device_table.lengths == [0.15, 1.0]
    assert device_table.vds_values == [0.3, 0.9]


def test_build_skips_length_without_bin(tmp_path, stand_in, capsys):
    stand_in("no-bin-short")
    out = tmp_path / "gmid"
    assert sweep.main(["--out", str(out), *ARGUMENTS]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "no model bin, length skipped" in printed
    index = json.loads((out / sweep.INDEX_NAME).read_text())
    assert index["skipped_lengths_um"] == {"nfet_01v8_lvt": [0.15], "pfet_01v8": [0.15]}
    assert lookup.load("nfet_01v8_lvt", "tt", 27, out).lengths == [1.0]


@pytest.mark.parametrize("mode", ["error", "silent", "no-bin-hot"])
def test_build_failure_leaves_no_tables(tmp_path, stand_in, capsys, mode):
    out = tmp_path / "gmid"
    assert sweep.main(["--out", str(out), *ARGUMENTS]) == 0
    stand_in(mode)
    assert sweep.main(["--out", str(out), *ARGUMENTS]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "no tables written" in error
    assert not list(out.glob("*.csv"))
    assert not (out / sweep.INDEX_NAME).exists()


def test_build_without_kit(tmp_path, stand_in, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT")
    assert sweep.main(["--out", str(tmp_path / "gmid"), *ARGUMENTS]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_build_refuses_unknown_device(tmp_path, stand_in, capsys):
    assert sweep.main(["--out", str(tmp_path / "gmid"), "--devices", "nokit_nfet"]) == 1
    assert "unknown device" in capsys.readouterr().err
