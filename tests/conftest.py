# Shared fixtures
from pathlib import Path

import pytest

from qualtick import kit
from qualtick.decks import common

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def header():
    return kit.read_header()


@pytest.fixture(scope="session")
def tt():
    return common.corner("tt_0p70v_25c")


@pytest.fixture(scope="session")
def ideal():
    cell = common.load_cell("ideal_flop", CASES)
    cell["name"] = "IDEALFLOP"
    return cell


@pytest.fixture(scope="module")
def latch():
    return common.load_cell("DHLx1")


@pytest.fixture(scope="session")
def dff_netlist():
    return kit.write_netlist("DFFHQNx1")


@pytest.fixture(scope="session")
def wave(header, tt):
    return common.Wave(header, tt.vdd)
