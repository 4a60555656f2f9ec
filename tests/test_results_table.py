"""Tests of the README's results table"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import results_table  # noqa: E402

CASES = Path(__file__).parent / "cases"
CONFIG = str(CASES / "results_config.toml")


def table(capsys, values):
    assert results_table.main([CONFIG, "--values", str(values)]) == 0
    return {line.split(" | ")[0].lstrip("| "): line.split(" | ") for line in capsys.readouterr().out.splitlines()}


def test_worst_value_in_either_order(capsys):
    lines = table(capsys, CASES / "results_values.csv")
    assert lines["gain"][3:5] == ["27.5", "25"]
    assert lines["noise"][3:5] == ["3.6", "4.7"]
    assert lines["gain"][-1].startswith("yes")
    assert lines["noise"][-1].startswith("no")
    assert lines["noise"][5] == "extracted"


def test_corners_come_from_the_configuration(capsys):
    header = table(capsys, CASES / "results_values.csv")["Row"]
    assert header[3:5] == ["tt", "slow_hot"]


def test_missing_and_garbled_values_fail(tmp_path, capsys):
    assert results_table.main([CONFIG, "--values", str(tmp_path / "none.csv")]) == 1
    assert "no " in capsys.readouterr().err
    garbled = tmp_path / "garbled.csv"
    garbled.write_text((CASES / "results_values.csv").read_text().replace("25.0", "twenty-five"))
    with pytest.raises(ValueError):
        results_table.main([CONFIG, "--values", str(garbled)])
