# Yosys mapping check
from pathlib import Path

import pytest

from qualtick import mapcheck

CASES = Path(__file__).parent / "cases"


def run(name):
    result = mapcheck.check(CASES / name)
    mapcheck.report(result)
    return result


def test_flop_library_places_four_flops():
    result = run("mapcheck_dff.lib")
    assert result.passed, result.reasons
    assert result.mapped == [("$_DFF_P_", "DFFQ", 4)]
    assert result.placed == {"DFFQ": 4}
    assert mapcheck.main([str(CASES / "mapcheck_dff.lib")]) == 0


def test_library_without_flop_fails_as_unmapped():
    result = run("mapcheck_latch.lib")
    assert not result.passed
    assert any("flop left unmapped" in reason for reason in result.reasons)


def test_inverted_output_flop_fails_on_inverters():
    result = run("mapcheck_qn.lib")
    assert result.placed == {"DFFQN": 4}
    assert any("$_NOT_ 4" in reason for reason in result.reasons)


def test_warning_fails():
    result = run("mapcheck_warn.lib")
    assert result.placed == {"DFFQ": 4}
    assert result.warnings
    assert any("warnings" in reason for reason in result.reasons)


def test_garbled_library_fails():
    result = run("mapcheck_garbled.lib")
    assert any("Syntax error in liberty file" in reason for reason in result.reasons)


@pytest.mark.parametrize("name", ["nokit.lib", "."])
def test_missing_library_fails(name):
    result = run(name)
    assert not result.passed
    assert mapcheck.main([str(CASES / name)]) == 1


def test_missing_yosys_fails():
    result = mapcheck.check(CASES / "mapcheck_dff.lib", yosys="nokit")
    assert result.reasons == ["nokit is not on PATH"]


def test_prefixed_warnings_and_count_are_read():
    log = ("shift4.v:7: Warning: Identifier `\\x' is implicitly declared.\n"
           "Warning: Wire shift4.\\x is used but has no driver.\n"
           "Warnings: 2 unique messages, 3 total\n")
    lines, counted, summary = mapcheck.warning_lines(log)
    assert len(lines) == 2 and counted == 3
    assert summary.startswith("Warnings: 2 unique")


@pytest.mark.parametrize("name", ["$_DFF_P_", "$_SDFFE_PP0P_", "$_DLATCH_P_", "$dff", "$adff", "$sdffce", "$aldffe"])
def test_internal_flop_names_match(name):
    assert mapcheck.INTERNAL_FLOP.match(name)


@pytest.mark.parametrize("name", ["$_NOT_", "$_AND_", "$mux", "DFFQ"])
def test_other_cell_names_do_not_match(name):
    assert not mapcheck.INTERNAL_FLOP.match(name)


# OpenSTA's read of a library that has no flop to map onto

def test_sta_reads_a_clean_library():
    assert mapcheck.sta_read(CASES / "mapcheck_dff.lib") == []


def test_sta_read_of_a_missing_or_garbled_library_fails(tmp_path):
    assert mapcheck.sta_read(tmp_path / "none.lib") == ["library file is missing"]
    assert mapcheck.sta_read(CASES / "mapcheck_garbled.lib")


def test_sta_read_without_the_tool_fails():
    assert mapcheck.sta_read(CASES / "mapcheck_dff.lib", sta="nosta") == ["nosta is not on PATH"]
