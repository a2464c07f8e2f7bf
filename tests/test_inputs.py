# Refusal of bad command inputs
import builtins
import math
import os
import pathlib
import subprocess
import sys

import pytest

from qualtick import __main__ as command
from qualtick import characterise, cost, dataset, history, kitcompare, lateedge, search, settling, spice
from qualtick.decks import common

LIBRARY = pathlib.Path("build/lib/tt_0p70v_25c.lib")
CORNER = "tt_0p70v_25c"
SAMPLE = ('[[point]]\ncell = "{cell}"\ncorner = "{corner}"\ngroup = "timing"\npin = "Q"\nrelated_pin = "CLK"\n'
          'timing_type = "rising_edge"\ntable = "cell_rise"\nindex_1 = 40.0\nindex_2 = 5.76\n')


@pytest.fixture
def no_writes(monkeypatch):
    """Fail at the first file written or ngspice deck run."""
    attempts = []

    def refuse(what):
        def call(self, *args, **kwargs):
            attempts.append(f"{what} {self}")
            raise AssertionError(f"{what} {self} before the input was refused")
        return call

    for name in ("write_text", "write_bytes", "mkdir", "touch"):
        monkeypatch.setattr(pathlib.Path, name, refuse(name))

    # let files be read, never opened for writing
    plain_open = builtins.open

    def guarded_open(file, mode="r", *args, **kwargs):
        if any(flag in mode for flag in "wax+"):
            refuse(f"open({mode!r})")(file)
        return plain_open(file, mode, *args, **kwargs)

    monkeypatch.setattr(builtins, "open", guarded_open)
    monkeypatch.setattr(spice, "run", lambda deck, *args, **kwargs: refuse("ngspice run of")(deck.name))
    return attempts


def library_state():
    return LIBRARY.stat().st_mtime_ns if LIBRARY.exists() else None


def refused(capsys, code, program, name, attempts):
    out, err = capsys.readouterr()
    print(f"  {program}: exit {code}, {err.strip()}")
    assert code == 1
    assert "Traceback" not in err
    lines = err.strip().splitlines()
    assert len(lines) == 1, f"stderr is not one line: {err!r}"
    assert lines[0].startswith(f"{program}: ")
    assert name in lines[0]
    assert attempts == []
    return out


# pushout range
@pytest.mark.parametrize("pushout", [0.01, 0.50])
def test_pushout_at_either_end_is_accepted(pushout):
    search.check_pushout(pushout)
    print(f"  pushout {pushout:g} accepted")


@pytest.mark.parametrize("pushout", [0.0099, 0.5001, -0.1, 7, math.nan, math.inf])
def test_pushout_outside_the_range_is_refused(pushout):
    with pytest.raises(ValueError) as error:
        search.check_pushout(pushout)
    print(f"  {error.value}")
    assert f"pushout {pushout:g} " in str(error.value)
    assert "0.01 to 0.50" in str(error.value)
    assert "1 % to 50 % of the reference delay" in str(error.value)


def test_characterise_refuses_the_pushout_first(no_writes):
    with pytest.raises(ValueError, match="pushout 7 "):
        characterise.characterise("DHLx1", CORNER, pushout=7)
    assert no_writes == []


@pytest.mark.parametrize("pushout", ["-0.1", "7"])
def test_characterise_command_refuses_the_pushout(tmp_path, capsys, no_writes, pushout):
    out = tmp_path / "DHLx1.csv"
    code = command.main(["characterise", "--cell", "DHLx1", "--corner", CORNER, "--pushout", pushout,
                         "--out", str(out)])
    refused(capsys, code, "qualtick", f"pushout {pushout} ", no_writes)
    assert not out.exists()


# unknown cell or corner
@pytest.mark.parametrize("cell, corner, name", [("nokit", CORNER, "nokit"), ("DHLx1", "nokit_corner", "nokit_corner")])
def test_characterise_refuses(tmp_path, capsys, no_writes, cell, corner, name):
    out = tmp_path / f"{cell}.csv"
    code = command.main(["characterise", "--cell", cell, "--corner", corner, "--out", str(out)])
    refused(capsys, code, "qualtick", name, no_writes)
    assert not out.exists()


@pytest.mark.parametrize("cells, corner, name", [(["nokit"], CORNER, "nokit"), (["DHLx1", "nokit"], CORNER, "nokit"),
                                                 (["DHLx1"], "nokit_corner", "nokit_corner")])
def test_liberty_refuses(capsys, no_writes, cells, corner, name):
    before = library_state()
    code = command.main(["liberty", "--corner", corner, "--cells", *cells])
    refused(capsys, code, "qualtick", name, no_writes)
    assert library_state() == before


@pytest.mark.parametrize("cells", [["nokit"], ["DHLx1", "nokit"]])
def test_netlist_refuses(capsys, no_writes, cells):
    code = command.main(["netlist", "--cells", *cells])
    refused(capsys, code, "qualtick", "nokit", no_writes)
    assert not pathlib.Path("build/netlists/nokit_ASAP7_75t_R.sp").exists()


@pytest.mark.parametrize("mode", [[], ["--survey"], ["--feature-point"]])
@pytest.mark.parametrize("cell, corner, name", [("nokit", CORNER, "nokit"), ("DHLx1", "nokit_corner", "nokit_corner")])
def test_cost_refuses(capsys, no_writes, mode, cell, corner, name):
    code = cost.main([cell, corner, *mode])
    assert refused(capsys, code, "cost", name, no_writes) == ""


@pytest.mark.parametrize("cell, corner, name", [("nokit", CORNER, "nokit"), ("DHLx1", "nokit_corner", "nokit_corner")])
def test_settling_refuses(capsys, no_writes, cell, corner, name):
    code = settling.main([cell, corner])
    refused(capsys, code, "settling", name, no_writes)


@pytest.mark.parametrize("arguments, name", [([CORNER, "nokit"], "nokit"), ([CORNER, "DHLx1", "nokit"], "nokit"),
                                             (["nokit_corner", "DHLx1"], "nokit_corner")])
def test_kitcompare_refuses(capsys, no_writes, arguments, name):
    code = kitcompare.main(arguments)
    assert refused(capsys, code, "kitcompare", name, no_writes) == ""


@pytest.fixture
def samples(tmp_path):
    """Replay samples whose point names an unknown cell or corner, written before the guard."""
    found = {}
    for cell, corner in (("nokit", CORNER), ("DHLx1", "nokit_corner")):
        found[cell, corner] = tmp_path / f"{cell}_{corner}.toml"
        found[cell, corner].write_text(SAMPLE.format(cell=cell, corner=corner))
    return found


@pytest.mark.parametrize("cell, corner, name", [("nokit", CORNER, "nokit"), ("DHLx1", "nokit_corner", "nokit_corner")])
def test_replay_refuses(samples, capsys, no_writes, cell, corner, name):
    code = command.main(["replay", "--sample", str(samples[cell, corner])])
    refused(capsys, code, "qualtick", name, no_writes)


def test_replay_refuses_a_missing_sample(tmp_path, capsys, no_writes):
    code = command.main(["replay", "--sample", str(tmp_path / "nothing.toml")])
    refused(capsys, code, "qualtick", "nothing.toml", no_writes)


# module entry points as a user runs them
@pytest.mark.parametrize("module, arguments, name", [
    ("cost", ["nokit", CORNER], "nokit"),
    ("settling", ["nokit", CORNER], "nokit"),
    ("kitcompare", [CORNER, "nokit"], "nokit"),
    ("replay", ["SAMPLE"], "nokit"),
    ("starts", [CORNER, "nokit"], "nokit"),
    ("starts", ["nokit_corner", "DHLx1"], "nokit_corner"),
])
def test_module_refuses_without_a_traceback(samples, module, arguments, name):
    arguments = [str(samples["nokit", CORNER]) if argument == "SAMPLE" else argument for argument in arguments]
    result = subprocess.run([sys.executable, "-m", f"qualtick.{module}", *arguments], capture_output=True, text=True,
                            timeout=120)
    print(f"  python -m qualtick.{module} {' '.join(arguments)}: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode == 1
    assert "Traceback" not in result.stderr
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith(f"{module}: ") and name in lines[0]
    assert result.stdout == ""


# cost of one feature point
def test_feature_point_runs_on_the_written_index(monkeypatch, capsys, header):
    found = {}

    def fake(cell_name, corner_name, **options):
        found.update(options, cell=cell_name, corner=corner_name)
        return [], {"searches": 1, "trials": 5, "transients": 7, "search_seconds": 7.0, "fallbacks": 0,
                    "failed_decks": []}

    monkeypatch.setattr(characterise, "characterise", fake)
    assert cost.main(["DFFHQx4", CORNER, "--feature-point"]) == 0
    print(capsys.readouterr().out)
    index = common.indices(common.load_cell("DFFHQx4"), header)
    assert found["cell"] == "DFFHQx4" and found["corner"] == CORNER
    assert found["slews"] == index["delay"] and len(index["delay"]) == 7
    assert found["loads"] == index["load"] and len(index["load"]) == 7
    assert found["constraint_slews"] == header.indices()["constraint"]
    assert found["capacitance_slews"] == index["delay"]
    assert found["use_cache"] is False
    assert "constraint_grids" not in found


# output paths
@pytest.fixture
def no_ngspice(monkeypatch, no_writes):
    """Count and refuse every ngspice launch, deck or version query, on top of no_writes."""
    launches = []

    def refuse(what):
        def call(*args, **kwargs):
            launches.append(what)
            raise AssertionError(f"{what} before the output path was refused")
        return call

    monkeypatch.setattr(spice, "run", refuse("spice.run"))
    monkeypatch.setattr(spice, "_run", refuse("spice._run"))
    monkeypatch.setattr(spice, "ngspice_version", refuse("spice.ngspice_version"))

    # let git and other programs run, never ngspice
    plain_run = subprocess.run

    def guarded_run(command, *args, **kwargs):
        if pathlib.Path(str(command[0])).name == "ngspice":
            refuse("subprocess ngspice")()
        return plain_run(command, *args, **kwargs)

    monkeypatch.setattr(subprocess, "run", guarded_run)
    return launches


def output_commands(out):
    return {
        "characterise": (command.main, "qualtick",
                         ["characterise", "--cell", "DHLx1", "--corner", CORNER] + (["--out", out] if out else [])),
        "dvth": (command.main, "qualtick", ["dvth", "--plot", out]),
        "history sweep": (history.main, "history",
                          ["sweep", "--cell", "DHLx1", "--corner", CORNER] + (["--out", out] if out else [])),
    }


def refused_before_ngspice(capsys, run, program, arguments, name, attempts, launches):
    code = run(arguments)
    refused(capsys, code, program, name, attempts)
    print(f"  ngspice launches: {len(launches)}")
    assert launches == []


@pytest.mark.parametrize("which", ["characterise", "dvth", "history sweep"])
def test_output_path_in_a_folder_that_cannot_be_made_is_refused(capsys, no_writes, no_ngspice, which):
    out = "/proc/nope/x.csv"
    run, program, arguments = output_commands(out)[which]
    refused_before_ngspice(capsys, run, program, arguments, out, no_writes, no_ngspice)
    assert not pathlib.Path("/proc/nope").exists()


@pytest.mark.parametrize("which", ["characterise", "dvth", "history sweep"])
def test_output_path_that_is_a_folder_is_refused(tmp_path, capsys, no_writes, no_ngspice, which):
    run, program, arguments = output_commands(str(tmp_path))[which]
    refused_before_ngspice(capsys, run, program, arguments, str(tmp_path), no_writes, no_ngspice)
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("which, folder", [("characterise", "data/direct"), ("history sweep", "data/history")])
def test_default_output_path_that_cannot_be_made_is_refused(tmp_path, monkeypatch, capsys, no_writes, no_ngspice,
                                                            which, folder):
    # stand a file where the default folder would be made; os calls, as no_writes guards pathlib and open
    monkeypatch.chdir(tmp_path)
    os.close(os.open(tmp_path / "data", os.O_CREAT | os.O_WRONLY))
    run, program, arguments = output_commands(None)[which]
    refused_before_ngspice(capsys, run, program, arguments, f"{folder}/{CORNER}/DHLx1.csv", no_writes, no_ngspice)
    assert [path.name for path in tmp_path.iterdir()] == ["data"]


@pytest.mark.parametrize("which, folder", [("characterise", "data/direct"), ("history sweep", "data/history")])
def test_default_output_path_that_is_a_folder_is_refused(tmp_path, monkeypatch, capsys, no_writes, no_ngspice,
                                                         which, folder):
    # stand a folder at the default path
    monkeypatch.chdir(tmp_path)
    default = tmp_path / folder / CORNER / "DHLx1.csv"
    os.makedirs(default)
    run, program, arguments = output_commands(None)[which]
    refused_before_ngspice(capsys, run, program, arguments, f"{folder}/{CORNER}/DHLx1.csv", no_writes, no_ngspice)
    assert list(default.iterdir()) == []


@pytest.mark.parametrize("name", ["x.csv", "new/deeper/x.csv"])
def test_writable_output_path_is_accepted(tmp_path, name):
    out = tmp_path / name
    dataset.check_writable(out)
    print(f"  {out} accepted")
    assert list(tmp_path.iterdir()) == []


def test_existing_output_file_is_accepted_and_left_as_it_was(tmp_path):
    out = tmp_path / "x.csv"
    out.write_text("labels\n")
    before = out.stat().st_mtime_ns
    dataset.check_writable(out)
    print(f"  {out} accepted")
    assert out.read_text() == "labels\n" and out.stat().st_mtime_ns == before
    assert list(tmp_path.iterdir()) == [out]


@pytest.mark.parametrize("name, reason", [("data", "is a folder"), ("file/x.csv", "is not a folder")])
def test_unwritable_output_path_names_the_path(tmp_path, name, reason):
    (tmp_path / "data").mkdir()
    (tmp_path / "file").write_bytes(b"")
    with pytest.raises(dataset.DatasetError) as error:
        dataset.check_writable(tmp_path / name)
    print(f"  {error.value}")
    assert str(tmp_path / name) in str(error.value) and reason in str(error.value)


# the reported command line, with an ngspice on PATH that only records that it ran
@pytest.mark.parametrize("module, arguments", [
    ("qualtick", ["characterise", "--cell", "DHLx1", "--corner", CORNER, "--out", "/proc/nope/x.csv"]),
    ("qualtick", ["dvth", "--plot", "/proc/nope/x.png"]),
    ("qualtick.history", ["sweep", "--cell", "DHLx1", "--corner", CORNER, "--out", "/proc/nope/x.csv"]),
])
def test_module_refuses_the_output_path_before_ngspice(tmp_path, module, arguments):
    folder = tmp_path / "bin"
    folder.mkdir()
    record = tmp_path / "ngspice-ran"
    fake = folder / "ngspice"
    fake.write_text(f"#!/bin/sh\necho \"$@\" >> {record}\nexit 1\n")
    fake.chmod(0o755)
    environment = dict(os.environ, PATH=f"{folder}{os.pathsep}{os.environ.get('PATH', '')}")
    result = subprocess.run([sys.executable, "-m", module, *arguments], capture_output=True, text=True,
                            timeout=120, env=environment)
    print(f"  python -m {module} {' '.join(arguments)}: exit {result.returncode}, {result.stderr.strip()}")
    assert result.returncode == 1
    assert "Traceback" not in result.stderr
    lines = result.stderr.strip().splitlines()
    program = "history" if module == "qualtick.history" else "qualtick"
    assert len(lines) == 1 and lines[0].startswith(f"{program}: ") and arguments[-1] in lines[0]
    assert not record.exists(), f"ngspice ran: {record.read_text()}"


@pytest.mark.parametrize("cell, corner, name", [("nokit", CORNER, "nokit"), ("DHLx1", "nokit_corner", "nokit_corner")])
def test_late_refuses(capsys, no_writes, cell, corner, name):
    code = command.main(["late", "--cell", cell, "--corner", corner])
    refused(capsys, code, "qualtick", name, no_writes)


@pytest.mark.parametrize("arguments, name", [([CORNER, "nokit"], "nokit"), (["nokit_corner", "DFFHQNx1"], "nokit_corner"),
                                             ([CORNER, "DFFHQNx1", "--entry", "320"], "--entry '320'")])
def test_lateedge_refuses(capsys, no_writes, arguments, name):
    code = lateedge.main(arguments)
    assert refused(capsys, code, "lateedge", name, no_writes) == ""
