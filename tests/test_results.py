import pathlib

import pytest

from makvic.measure import MeasureError
from makvic.results import table

CASES = pathlib.Path(__file__).parent / "cases"


def row(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |"))


def test_worst_corner_and_status():
    text = table(CASES / "limits.toml", CASES / "values.csv")
    assert "0.62 at ss_cold" in row(text, "power")
    assert row(text, "power").endswith("| missed |")
    assert "12.4 at ff_hot" in row(text, "sensitivity")
    assert row(text, "sensitivity").endswith("| met |")
    assert row(text, "offset").endswith("not measured |")


def test_missing_values_file_fails():
    with pytest.raises(MeasureError, match="cannot read"):
        table(CASES / "limits.toml", CASES / "no_such_values.csv")


def test_garbled_value_fails():
    with pytest.raises(MeasureError, match="no number"):
        table(CASES / "limits.toml", CASES / "values_garbled.csv")


def test_row_with_a_missing_corner_is_not_met():
    text = table(CASES / "limits.toml", CASES / "values_missing_corner.csv")
    assert row(text, "sensitivity").endswith("| incomplete, no value at ss_cold, ff_hot |")
    assert row(text, "power").endswith("| missed |")


def test_reported_worst_is_largest_magnitude_in_both_orders():
    text = table(CASES / "limits.toml", CASES / "values.csv")
    assert "-230 at ss_cold" in row(text, "offset_signed")
    text = table(CASES / "limits.toml", CASES / "values_reversed.csv")
    assert "-230 at ss_cold" in row(text, "offset_signed")


def test_mismatch_row_is_judged_at_typical_over_its_samples():
    text = table(CASES / "limits.toml", CASES / "values_samples.csv")
    assert "| 8.1 to 12.1, 3 samples |" in row(text, "sensitivity_samples")
    assert "12.1 at tt sample 3" in row(text, "sensitivity_samples")
    assert row(text, "sensitivity_samples").endswith("| met |")


def test_mismatch_row_with_samples_missing_is_not_met():
    text = table(CASES / "limits.toml", CASES / "values_samples_short.csv")
    assert row(text, "sensitivity_samples").endswith("| incomplete, no value at tt (2 of 3 samples) |")


def test_statistic_row_is_judged_on_its_one_figure():
    text = table(CASES / "limits.toml", CASES / "values_samples.csv")
    assert "| 3.4 (sigma of 3 samples) |" in row(text, "offset_sigma")
    assert row(text, "offset_sigma").endswith("| missed |")


def test_statistic_row_within_its_limit_is_met():
    text = table(CASES / "limits.toml", CASES / "values_statistic_met.csv")
    assert row(text, "offset_sigma").endswith("| met |")
