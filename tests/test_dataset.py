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


@pytest.mark.parametrize("bad", ["nan", "inf", "-inf", "NaN"])
def test_value_that_is_not_finite_fails_to_load(tmp_path, bad):
    path = tmp_path / "cell.csv"
    dataset.write(path, rows(), "CELL", "tt", INDICES, "test run")
    path.write_text(path.read_text().replace("50.72", bad))
    with pytest.raises(dataset.DatasetError, match="not a finite number"):
        dataset.read(path)


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_value_that_is_not_finite_is_not_written(tmp_path, bad):
    path = tmp_path / "cell.csv"
    with pytest.raises(dataset.DatasetError, match="not a finite number"):
        dataset.write(path, rows() + [("leakage", "", "", "", "leakage_power", "(CLK)", 0, 0, bad)],
                      "CELL", "tt", INDICES, "test run")
    assert not path.exists()


@pytest.mark.parametrize("bad", ["nan", "inf"])
def test_library_from_labels_that_are_not_finite_is_not_written(tmp_path, bad):
    from qualtick import liberty
    folder = tmp_path / "direct" / "tt_0p70v_25c"
    folder.mkdir(parents=True)
    text = open("data/direct/tt_0p70v_25c/DFFHQNx1.csv").read()
    row = next(line for line in text.splitlines() if line.startswith("timing,QN,CLK,rising_edge,cell_rise,,40,5.76,"))
    (folder / "DFFHQNx1.csv").write_text(text.replace(row, row.rsplit(",", 1)[0] + "," + bad))
    with pytest.raises(dataset.DatasetError, match="not a finite number"):
        liberty.write_corner("tt_0p70v_25c", ["DFFHQNx1"], folder=tmp_path / "lib", data=tmp_path / "direct")
    assert not (tmp_path / "lib").exists()


def test_unknown_corner_names_the_known_ones(tmp_path, monkeypatch, capsys):
    from qualtick.__main__ import main
    assert main(["characterise", "--cell", "DFFHQNx1", "--corner", "tt_9v", "--out", str(tmp_path / "x.csv")]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "unknown corner 'tt_9v'" in error and "tt_0p70v_25c" in error and "Traceback" not in error
    assert list(tmp_path.iterdir()) == []
