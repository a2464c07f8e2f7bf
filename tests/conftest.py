# Shared fixtures
from pathlib import Path

import pytest

from qualtick import arcs, kit

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def header():
    return kit.read_header()


@pytest.fixture(scope="session")
def tt():
    return arcs.load_corners()["tt_0p70v_25c"]


@pytest.fixture(scope="session")
def ideal():
    cell = arcs.load_cell("ideal_flop", CASES)
    cell["name"] = "IDEALFLOP"
    return cell


@pytest.fixture(scope="session")
def dff_netlist():
    return kit.write_netlist("DFFHQNx1")
