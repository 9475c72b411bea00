# ----------------------------------------------------------------------------
# test_datasheet_table.py : rounding and run selection of the datasheet table
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import datasheet_table  # noqa: E402


def test_minimum_rounds_down_and_maximum_up():
    assert datasheet_table.number(55.4567, -1) == "55.45"
    assert datasheet_table.number(55.4512, 1) == "55.46"
    assert datasheet_table.number(-1.23456, -1) == "-1.235"
    assert datasheet_table.number(0.0055021, 1) == "0.005503"


def test_kinds_pick_their_own_places():
    values = {"sfdr": [("tt", 113.0), ("ss_cold", 80.0), ("ff_cold", 118.5), ("tt sample 3", 90.0)]}
    assert datasheet_table.pick(values, "tt", "sfdr") == ([113.0], 113.0)
    assert datasheet_table.pick(values, "corners", "sfdr") == ([113.0, 80.0, 118.5], 113.0)
    assert datasheet_table.pick(values, "mismatch", "sfdr") == ([90.0], 90.0)
    assert datasheet_table.pick(values, "corners", "noise") == ([], None)


def test_row_without_values_says_not_run(tmp_path):
    names = {source: f"run {source}" for source in ("main", "core", "boot", "mismatch", "crossed")}
    sources = {source: {} for source in names}
    sources["main"] = {"sfdr": [("tt", 100.0), ("ss_cold", 70.12345)]}
    text = datasheet_table.table({"sfdr": "at least 64 dB"}, sources, names)
    assert "     - 70.12\n     - 100\n     - 100" in text
    assert "not run" in text
    assert "whole sampler, four corners (run main)" in text


def test_every_source_needs_a_name(tmp_path, monkeypatch):
    empty = tmp_path / "values.csv"
    empty.write_text("row,where,value\n")
    arguments = ["datasheet_table.py", "--out", str(tmp_path / "out.rst"), "--name", "main=x"]
    for option in ("--run", "--core", "--boot", "--mismatch", "--crossed"):
        arguments += [option, str(empty)]
    monkeypatch.setattr(sys, "argv", arguments)
    with pytest.raises(SystemExit):
        datasheet_table.main()


def test_rows_of_one_corner_each_join_into_one_line():
    values = {"model_sfdr_typical": [("tt", 80.0)], "model_sfdr_ss_cold": [("ss_cold", 76.4)]}
    found, typical = datasheet_table.pick(values, "model", ("model_sfdr_typical", "model_sfdr_ss_cold"))
    assert sorted(found) == [76.4, 80.0] and typical == 80.0
