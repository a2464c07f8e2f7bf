# Shared fixtures
import os
from pathlib import Path

# a parallel test worker starts one ngspice run at a time, so the workers share the cores
if "PYTEST_XDIST_WORKER" in os.environ:
    os.environ["QUALTICK_SPICE_SLOTS"] = "1"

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


@pytest.fixture(scope="session")
def cold_dff(header):
    """DFFHQNx1's starts at 0.50 V, -40 C, shared by every cold test of a run, so each state's DC
    attempts and long idle run once."""
    from qualtick.decks import start
    cell = common.load_cell("DFFHQNx1")
    return start.Starts(cell, common.corner("tt_0p50v_m40c_dvth50_direct"), header, kit.write_netlist("DFFHQNx1"))
