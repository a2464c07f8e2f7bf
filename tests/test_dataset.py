# Label files: index header, grid and garbled rows
import pytest

from qualtick import dataset

INDICES = {"delay": [5, 40, 320], "load": [0.72, 5.76, 46.08]}


def rows():
    return [("timing", "QN", "CLK", "rising_edge", "cell_rise", "", a, b, 10 * a + b)
            for a in INDICES["delay"] for b in INDICES["load"]]


def test_round_trip_with_five_digits(tmp_path):
    path = tmp_path / "cell.csv"
    dataset.write(path, rows() + [("leakage", "", "", "", "leakage_power", "(CLK)", 0, 0, 123.456789)],
                  "CELL", "tt", INDICES, "test run")
    back, header = dataset.read(path, INDICES)
    assert header["run"] == "test run"
    first, second, values = dataset.table(back, "timing", "QN", "CLK", "rising_edge", "cell_rise")
    assert first == [5, 40, 320] and values[2][1] == 3205.8
    assert back[-1][8] == 123.46


def test_other_grid_fails_to_load(tmp_path):
    path = tmp_path / "cell.csv"
    dataset.write(path, rows(), "CELL", "tt", INDICES, "test run")
    with pytest.raises(dataset.DatasetError, match="index delay differs"):
        dataset.read(path, {"delay": [5, 40, 321], "load": INDICES["load"]})


def test_missing_file_fails(tmp_path):
    with pytest.raises(dataset.DatasetError, match="no label file"):
        dataset.read(tmp_path / "none.csv")


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "cell.csv"
    dataset.write(path, rows(), "CELL", "tt", INDICES, "test run")
    path.write_text(path.read_text().replace("50.72", "fifty"))
    with pytest.raises(dataset.DatasetError, match="does not parse"):
        dataset.read(path)


def test_holed_table_fails(tmp_path):
    with pytest.raises(dataset.DatasetError, match="not a full grid"):
        dataset.table(rows()[:-1], "timing", "QN", "CLK", "rising_edge", "cell_rise")


def test_absent_table_fails():
    with pytest.raises(dataset.DatasetError, match="no timing cell_fall"):
        dataset.table(rows(), "timing", "QN", "CLK", "rising_edge", "cell_fall")
