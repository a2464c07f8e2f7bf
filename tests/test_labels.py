# Stored labels against hand calculations
import pytest

from qualtick import dataset, kit
from qualtick.decks import common

ROWS, HEADER = dataset.read("data/direct/tt_0p70v_25c/DFFHQNx1.csv",
                            common.indices(common.load_cell("DFFHQNx1"), kit.read_header()), "DFFHQNx1",
                            "tt_0p70v_25c")
VDD = 0.7


@pytest.mark.parametrize("table", ["rise_power", "fall_power"])
def test_internal_energy_holds_no_load_energy(table):
    # the load's CV2 from 0.72 to 46.08 fF is 22.2 fJ; internal energy must not carry it
    slews, loads, values = dataset.table(ROWS, "internal_power", "QN", "CLK", "", table)
    load_energy = (loads[-1] - loads[0]) * VDD ** 2
    for slew, row in zip(slews, values):
        print(f"{table} at {slew:g} ps: {row[0]:.4g} fJ at {loads[0]} fF, {row[-1]:.4g} fJ at {loads[-1]} fF")
        assert abs(row[-1] - row[0]) < 0.1 * load_energy
        assert 0 < row[0] < 5


def test_capacitances_are_positive_and_below_one_femtofarad():
    caps = [r[8] for r in ROWS if r[0] == "capacitance"]
    assert len(caps) == 2 * 2 * 7 and all(0.2 < c < 1.0 for c in caps)
