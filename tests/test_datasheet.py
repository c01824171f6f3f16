import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import datasheet  # noqa: E402


@pytest.mark.parametrize("values", [[-1.5, 2.0, 0.3], [2.0, 0.3, -1.5]])
def test_worst_against_a_minimum_is_the_least(values):
    assert datasheet.worst(values, -3.0, None) == -1.5


@pytest.mark.parametrize("values", [[-57.7, -60.1], [-60.1, -57.7]])
def test_worst_against_a_maximum_is_the_greatest(values):
    assert datasheet.worst(values, None, -25.0) == -57.7


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        datasheet.worst([], None, 1.0)


def test_worst_needs_one_bound():
    with pytest.raises(ValueError):
        datasheet.worst([1.0], 0.0, 2.0)


def test_corner_table_takes_each_corner_apart():
    table = {"pout": [("tt fin=1", 2.0), ("tt fin=2", 1.0), ("slow_hot fin=1", -1.5)]}
    lines = datasheet.corner_table(table, {"pout": (-3.0, None, "dBm", "chain")})
    assert lines[2].startswith("| `pout` | at least -3 dBm | 1 |  | -1.5 |")


def model_logs(tmp_path, logs):
    for corner, text in logs.items():
        folder = tmp_path / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return tmp_path


def test_drive_table_lists_the_corners_that_ran_low_drive(tmp_path):
    low = "chain_pout_low_dbm = 2.8000\nmodel_pout_low_dbm = 2.7000\ndrive_err_db = 0.1000\n"
    logs = {corner: "chain_pout_dbm = 3.0\n" for corner in datasheet.CORNERS}
    logs["slow_hot"] += "chain_pout_low_dbm = -1.7600\nmodel_pout_low_dbm = -1.9800\ndrive_err_db = 0.2200\n"
    logs["tt"] += low
    lines = datasheet.drive_table(model_logs(tmp_path, logs))
    assert lines[2:] == ["| tt | +2.80 | +2.70 | 0.10 |", "| slow_hot | -1.76 | -1.98 | 0.22 |"]


def test_drive_table_without_low_drive_or_with_a_missing_figure_fails(tmp_path):
    logs = {corner: "chain_pout_dbm = 3.0\n" for corner in datasheet.CORNERS}
    with pytest.raises(SystemExit):
        datasheet.drive_table(model_logs(tmp_path / "none", logs))
    logs["tt"] += "chain_pout_low_dbm = 2.8\n"
    with pytest.raises(SystemExit):
        datasheet.drive_table(model_logs(tmp_path / "short", logs))
