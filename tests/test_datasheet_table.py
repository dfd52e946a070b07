import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet_table  # noqa: E402


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")
    return path


def test_corner_of_keeps_the_longest_name():
    assert datasheet_table.corner_of("ss_hot") == "ss_hot"
    assert datasheet_table.corner_of("tt") == "tt"
    assert datasheet_table.corner_of("ff_cold/3") == "ff_cold"
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.corner_of("nokit_hot")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.corner_of("ttx")


def test_values_gather_samples_by_corner(tmp_path):
    values = datasheet_table.read_values(write_values(tmp_path / "v.csv", [
        "gain,tt/1,1.21,mV/fC,extracted", "gain,tt/2,1.17,mV/fC,extracted",
        "gain,ss_hot,1.06,mV/fC,extracted"]))
    assert values["gain"]["tt"] == [1.21, 1.17]
    assert datasheet_table.cell(values["gain"]["tt"]) == "1.17 to 1.21"
    assert datasheet_table.cell([1.17, 1.21]) == datasheet_table.cell([1.21, 1.17])
    assert datasheet_table.cell(values["gain"]["ss_hot"]) == "1.06"


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(write_values(tmp_path / "v.csv", ["gain,tt,high,mV/fC,x"]))
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(write_values(tmp_path / "e.csv", []))
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(tmp_path / "absent.csv")
    (tmp_path / "h.csv").write_text("name,value\ngain,1\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values(tmp_path / "h.csv")


def test_table_names_every_row_and_marks_a_missing_corner(tmp_path):
    values = datasheet_table.read_values(write_values(tmp_path / "v.csv", [
        "gain,tt,1.2,mV/fC,extracted"]))
    text = datasheet_table.table(values, "extracted")
    names = [spec["name"] for spec in datasheet_table.rows()]
    assert "gain" in names and "model_peak" in names
    assert len(text.splitlines()) == len(names) + 2
    assert "not run" in text
    power = next(line for line in text.splitlines() if "Supply power" in line)
    assert "| 0.7861 |" not in power and "n/a" in power
