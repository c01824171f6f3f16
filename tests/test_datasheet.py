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
