from makvic.measure import MeasureError
from makvic.results import table

import pytest


def row(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


def test_worst_corner_and_status():
    text = table("tests/cases/limits.toml", "tests/cases/values.csv")
    assert "0.62 at ss_cold" in row(text, "power")
    assert row(text, "power").endswith("| missed |")
    assert "12.4 at ff_hot" in row(text, "sensitivity")
    assert row(text, "sensitivity").endswith("| met |")
    assert row(text, "offset").endswith("not measured |")


def test_missing_values_file_fails():
    with pytest.raises(MeasureError, match="cannot read"):
        table("tests/cases/limits.toml", "tests/cases/no_such_values.csv")


def test_garbled_value_fails():
    with pytest.raises(MeasureError, match="no number"):
        table("tests/cases/limits.toml", "tests/cases/values_garbled.csv")
