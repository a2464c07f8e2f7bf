# Label files: index header, grid, starts and garbled rows
import pytest

from qualtick import dataset, table

INDICES = {"delay": [5, 40, 320], "load": [0.72, 5.76, 46.08]}
WRITTEN = {"delay": list(table.KIT_SLEWS), "load": list(table.KIT_LOADS), "constraint": list(table.KIT_SLEWS)}


def rows():
    return [("timing", "QN", "CLK", "rising_edge", "cell_rise", "", a, b, 10 * a + b, "settled")
            for a in INDICES["delay"] for b in INDICES["load"]]


def setup_row(value, start, sd=5.0, sc=5.0):
    return ("constraint", "D", "CLK", "setup_rising", "rise_constraint", "", sd, sc, value, start)


# leakage methods of two DFFHQNx1 states as a methods file would give them
METHODS = {"DFFHQNx1": {"100": "continuation", "110": "dc"}}


@pytest.fixture
def methods(monkeypatch):
    from qualtick import leakage
    monkeypatch.setattr(leakage, "load_methods", lambda path=None: METHODS)
    return leakage.state_whens("DFFHQNx1")


def leak(when, method, value=123.456789):
    return ("leakage", "", "", "", "leakage_power", when, 0, 0, value, method)


def test_round_trip_with_five_digits(tmp_path, methods):
    path = tmp_path / "cell.csv"
    dataset.write(path, rows() + [leak(methods["100"], "continuation")], "DFFHQNx1", "tt", INDICES, "test run",
                  leakage_run="leakage test run")
    back, header = dataset.read(path, INDICES, "DFFHQNx1", "tt")
    assert header["run"] == "test run" and header["cell"] == "DFFHQNx1" and header["corner"] == "tt"
    assert header["leakage_run"] == "leakage test run"
    first, second, values = dataset.table(back, "timing", "QN", "CLK", "rising_edge", "cell_rise")
    assert first == [5, 40, 320] and values[2][1] == 3205.8
    assert back[-1][8] == 123.46 and back[-1][9] == "continuation"


@pytest.mark.parametrize("labelled, match", [
    ([("100", "continuation"), ("100", "dc")], "labelled twice, by continuation and dc"),
    ([("100", "dc"), ("100", "continuation")], "labelled twice, by dc and continuation"),
    ([("100", "dc")], "labelled by dc, and its method is continuation"),
    ([("110", "continuation")], "labelled by continuation, and its method is dc"),
    ([("010", "continuation")], "has no method decided for DFFHQNx1"),
])
def test_state_labelled_by_another_or_a_second_method_is_refused(tmp_path, methods, labelled, match):
    path = tmp_path / "cell.csv"
    dataset.write(path, rows() + [leak(methods[label], how) for label, how in labelled], "DFFHQNx1", "tt",
                  INDICES, "test run")
    with pytest.raises(dataset.DatasetError, match=match):
        dataset.read(path, INDICES, "DFFHQNx1", "tt")


def test_leakage_from_a_relaxed_point_is_refused(tmp_path, methods):
    path = tmp_path / "cell.csv"
    with pytest.raises(dataset.DatasetError, match="names no start of \\('dc', 'continuation'\\)"):
        dataset.write(path, rows() + [leak(methods["110"], "relaxed")], "DFFHQNx1", "tt", INDICES, "test run")
    dataset.write(path, rows() + [leak(methods["110"], "dc")], "DFFHQNx1", "tt", INDICES, "test run")
    text = path.read_text().replace(",dc\n", ",settled\n")
    path.write_text(text)
    with pytest.raises(dataset.DatasetError, match="names the method 'settled', not one of"):
        dataset.read(path, INDICES, "DFFHQNx1", "tt")


def test_leakage_without_a_methods_file_is_refused(tmp_path, monkeypatch):
    from qualtick import leakage
    monkeypatch.setattr(leakage, "METHODS_FILE", tmp_path / "none.toml")
    path = tmp_path / "cell.csv"
    dataset.write(path, rows() + [leak("(CLK * !D * QN)", "dc")], "DFFHQNx1", "tt", INDICES, "test run")
    with pytest.raises(dataset.DatasetError, match="no leakage methods file"):
        dataset.read(path, INDICES, "DFFHQNx1", "tt")


def test_garbled_methods_file_is_refused(tmp_path):
    from qualtick import leakage
    garbled = tmp_path / "methods.toml"
    garbled.write_text('[DFFHQNx1]\n"100" = "relaxed"\n')
    with pytest.raises(leakage.LeakageError, match="has the method 'relaxed'"):
        leakage.load_methods(garbled)
    garbled.write_text('[DFFHQNx1\n')
    with pytest.raises(leakage.LeakageError, match="does not parse"):
        leakage.load_methods(garbled)


def test_other_grid_fails_to_load(tmp_path):
    path = tmp_path / "cell.csv"
    dataset.write(path, rows(), "CELL", "tt", INDICES, "test run")
    with pytest.raises(dataset.DatasetError, match="index delay is .* not the written index"):
        dataset.read(path, {"delay": [5, 40, 321], "load": INDICES["load"]})


def test_label_file_on_a_sparse_grid_is_refused(tmp_path):
    # the first label grid of the retired expansion: 3 of the 7 slews and loads
    path = tmp_path / "cell.csv"
    dataset.write(path, rows(), "CELL", "tt", INDICES, "test run")
    with pytest.raises(dataset.DatasetError, match="not the written index"):
        dataset.read(path, WRITTEN)


def test_row_off_the_header_index_is_refused(tmp_path):
    path = tmp_path / "cell.csv"
    dataset.write(path, rows(), "CELL", "tt", INDICES, "test run")
    path.write_text(path.read_text().replace("timing,QN,CLK,rising_edge,cell_rise,,40,5.76,",
                                             "timing,QN,CLK,rising_edge,cell_rise,,41,5.76,"))
    with pytest.raises(dataset.DatasetError, match="off the index delay"):
        dataset.read(path, INDICES)


@pytest.mark.parametrize("cell, corner, wrong", [("CELL", "tt_0p70v_25c", "corner"),
                                                 ("DHLx1", "ff_0p77v_0c", "cell")])
def test_header_of_another_cell_or_corner_is_refused(tmp_path, cell, corner, wrong):
    path = tmp_path / "cell.csv"
    dataset.write(path, rows(), "CELL", "ff_0p77v_0c", INDICES, "test run")
    with pytest.raises(dataset.DatasetError, match=f"the labels are of {wrong}"):
        dataset.read(path, INDICES, cell, corner)


def test_missing_file_fails(tmp_path):
    with pytest.raises(dataset.DatasetError, match="no label file"):
        dataset.read(tmp_path / "none.csv", INDICES)


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "cell.csv"
    dataset.write(path, rows(), "CELL", "tt", INDICES, "test run")
    path.write_text(path.read_text().replace("50.72", "fifty"))
    with pytest.raises(dataset.DatasetError, match="does not parse"):
        dataset.read(path, INDICES)


@pytest.mark.parametrize("bad", ["", "idle", "Settled"])
def test_unknown_start_fails_to_load(tmp_path, bad):
    path = tmp_path / "cell.csv"
    dataset.write(path, rows(), "CELL", "tt", INDICES, "test run")
    path.write_text(path.read_text().replace("50.72,settled", f"50.72,{bad}"))
    with pytest.raises(dataset.DatasetError, match="names the start"):
        dataset.read(path, INDICES)


@pytest.mark.parametrize("settled, conditioned, larger", [(10.25, 12.5, 12.5), (12.5, 10.25, 12.5),
                                                          (-7.5, -5.5, -5.5), (-5.5, -7.5, -5.5),
                                                          (3.0, 3.0, 3.0)])
def test_larger_of_two_starts(settled, conditioned, larger):
    # both orders of the rows and of the values, negative values and a tie
    for ordered in ([setup_row(settled, "settled"), setup_row(conditioned, "conditioned")],
                    [setup_row(conditioned, "conditioned"), setup_row(settled, "settled")]):
        merged = dataset.larger_of_starts(ordered + rows()[:1])
        print(f"settled {settled}, conditioned {conditioned}: written {merged[0][8]}")
        assert len(merged) == 2 and merged[0][8] == larger and merged[0][9] == "larger"
        assert merged[1] == rows()[0]


def test_larger_of_starts_keeps_each_entry_apart():
    found = dataset.larger_of_starts([setup_row(1.0, "settled"), setup_row(2.0, "conditioned"),
                                      setup_row(5.0, "settled", sd=10.0), setup_row(4.0, "conditioned", sd=10.0)])
    assert [(r[6], r[8]) for r in found] == [(5.0, 2.0), (10.0, 5.0)]


def test_entry_with_one_start_fails():
    with pytest.raises(dataset.DatasetError, match="has no long, short value"):
        dataset.larger_of_starts([setup_row(1.0, "settled")])
    with pytest.raises(dataset.DatasetError, match="has no settled value"):
        dataset.larger_of_starts([setup_row(1.0, "conditioned")])


def test_entry_with_a_start_twice_fails():
    with pytest.raises(dataset.DatasetError, match="two settled values"):
        dataset.larger_of_starts([setup_row(1.0, "settled"), setup_row(2.0, "settled"),
                                  setup_row(2.0, "conditioned")])


def test_table_of_two_starts_needs_the_start():
    both = [setup_row(1.0, "settled"), setup_row(2.0, "conditioned")]
    with pytest.raises(dataset.DatasetError, match="holds two values"):
        dataset.table(both, "constraint", "D", "CLK", "setup_rising", "rise_constraint")
    assert dataset.table(both, "constraint", "D", "CLK", "setup_rising", "rise_constraint",
                         start="conditioned")[2] == [[2.0]]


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
        dataset.read(path, INDICES)


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_value_that_is_not_finite_is_not_written(tmp_path, bad):
    path = tmp_path / "cell.csv"
    with pytest.raises(dataset.DatasetError, match="not a finite number"):
        dataset.write(path, rows() + [("leakage", "", "", "", "leakage_power", "(CLK)", 0, 0, bad, "dc")],
                      "CELL", "tt", INDICES, "test run")
    assert not path.exists()


@pytest.mark.parametrize("bad", ["nan", "inf"])
def test_library_from_labels_that_are_not_finite_is_not_written(tmp_path, bad):
    from qualtick import liberty
    folder = tmp_path / "direct" / "tt_0p70v_25c"
    folder.mkdir(parents=True)
    text = open("data/direct/tt_0p70v_25c/DFFHQNx1.csv").read()
    row = next(line for line in text.splitlines() if line.startswith("timing,QN,CLK,rising_edge,cell_rise,,40,5.76,"))
    fields = row.split(",")
    (folder / "DFFHQNx1.csv").write_text(text.replace(row, ",".join(fields[:-2] + [bad, fields[-1]])))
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


def test_library_from_a_label_file_of_another_corner_is_not_written(tmp_path):
    from qualtick import liberty
    folder = tmp_path / "direct" / "tt_0p70v_25c"
    folder.mkdir(parents=True)
    text = open("data/direct/tt_0p70v_25c/DFFHQNx1.csv").read()
    (folder / "DFFHQNx1.csv").write_text(text.replace("corner tt_0p70v_25c,", "corner ff_0p77v_0c,", 1))
    with pytest.raises(dataset.DatasetError, match="the labels are of corner ff_0p77v_0c, not tt_0p70v_25c"):
        liberty.write_corner("tt_0p70v_25c", ["DFFHQNx1"], folder=tmp_path / "lib", data=tmp_path / "direct")
    assert not (tmp_path / "lib").exists()


def three(short, long, settled, sd=5.0, sc=5.0):
    return [setup_row(short, "short", sd, sc), setup_row(long, "long", sd, sc), setup_row(settled, "settled", sd, sc)]


@pytest.mark.parametrize("short, settled, written", [(10.25, None, 10.25), (None, 10.25, 10.25),
                                                     (10.0, 11.5, 11.5), (11.5, 10.0, 11.5), (10.0, 10.0, 10.0)])
def test_bound_beside_three_starts(short, settled, written):
    # a bound is at most the smallest searched value, so the written value is the largest searched
    # one, in both orders and tied; a later start searched above the first holds it
    entry = three(short, None, settled) if short is not None else three(settled, None, None)
    merged = dataset.larger_of_starts(entry)
    print(f"short {short}, settled {settled}: written {merged[0][8]}")
    assert len(merged) == 1 and merged[0][8] == written


def test_later_start_searched_above_the_first_holds_the_value():
    values = {"short": -38.0, "long": -37.5, "settled": None}
    assert dataset.holder(values) == "long"
    assert dataset.larger_of_starts(three(-38.0, -37.5, None))[0][8] == -37.5


def test_bound_round_trip(tmp_path):
    path = tmp_path / "cell.csv"
    written = rows() + three(10.25, None, None)
    dataset.write(path, written, "CELL", "tt", dict(INDICES, constraint=[5]), "test run")
    text = path.read_text()
    print(text.splitlines()[-3:])
    assert "5,5,<=,long" in text and "5,5,10.25,short" in text
    back, _ = dataset.read(path, dict(INDICES, constraint=[5]))
    assert [r[8] for r in back if r[0] == "constraint"] == [10.25, None, None]


def test_bound_on_a_delay_row_is_garbled(tmp_path):
    path = tmp_path / "cell.csv"
    dataset.write(path, rows(), "CELL", "tt", INDICES, "test run")
    path.write_text(path.read_text().replace("50.72,settled", "<=,settled"))
    with pytest.raises(dataset.DatasetError, match="only a constraint row may"):
        dataset.read(path, INDICES)
    with pytest.raises(dataset.DatasetError, match="only a constraint may"):
        dataset.write(path, rows()[:-1] + [rows()[-1][:8] + (None, "settled")], "CELL", "tt", INDICES, "test run")


def test_entry_of_bounds_only_is_garbled(tmp_path):
    with pytest.raises(dataset.DatasetError, match="bounds only"):
        dataset.larger_of_starts(three(None, None, None))
    path = tmp_path / "cell.csv"
    dataset.write(path, rows() + three(10.25, None, None), "CELL", "tt", dict(INDICES, constraint=[5]), "test run")
    path.write_text(path.read_text().replace("5,5,10.25,short", "5,5,<=,short"))
    with pytest.raises(dataset.DatasetError, match="bounds only"):
        dataset.read(path, dict(INDICES, constraint=[5]))


def test_bound_beside_the_earlier_two_starts_is_garbled():
    with pytest.raises(dataset.DatasetError, match="beside the earlier two starts"):
        dataset.larger_of_starts([setup_row(10.0, "settled"), setup_row(None, "conditioned")])


def test_entry_mixing_the_start_sets_fails():
    with pytest.raises(dataset.DatasetError, match="has no"):
        dataset.larger_of_starts(three(10.0, None, None) + [setup_row(11.0, "conditioned")])
