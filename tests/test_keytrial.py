# The key trial's judgement of a signoff key at the cold corner
import json

import pytest

from qualtick import keytrial
from qualtick.decks import start

SMALLEST = 10e-12   # A


def test_shunt_current_by_hand():
    # (0.5 + 0 + 0.25) V on the cell's nets and 0.5 + 0.5 V on the supply and one input, over 1e15 ohm
    nets = (("a", 0.5), ("b", 0.0), ("c", -0.25))
    assert keytrial.shunt_current(nets, [0.5, 0.5], 1e15) == pytest.approx(1.75e-15)
    assert keytrial.shunt_current(nets, [0.5], None) == 0.0
    with pytest.raises(keytrial.KeyError_):
        keytrial.shunt_current(nets, [0.5], 0.0)


@pytest.mark.parametrize("share, accepted", [(0.00999, True), (0.01001, False), (0.01, False)])
def test_conductance_just_past_one_percent_of_the_smallest_state_fails(share, accepted):
    ok, reasons = keytrial.verdict({"DFFHQNx1": True}, 0.001, 0.01, share * SMALLEST, SMALLEST)
    assert ok is accepted, reasons


@pytest.mark.parametrize("delay, leak, accepted", [
    (0.00499, 0.0499, True), (0.00501, 0.01, False), (0.001, 0.0501, False),
])
def test_delay_and_leakage_just_inside_and_past_their_bounds(delay, leak, accepted):
    ok, _ = keytrial.verdict({"DFFHQNx1": True, "ICGx2": True}, delay, leak, 0.0, SMALLEST)
    assert ok is accepted


def test_a_cell_that_does_not_converge_or_a_missing_figure_refuses_the_key():
    assert not keytrial.verdict({"DFFHQNx1": True, "ICGx2": False}, 0.0, 0.0, 0.0, SMALLEST)[0]
    assert not keytrial.verdict({}, 0.0, 0.0, 0.0, SMALLEST)[0]
    assert not keytrial.verdict({"DFFHQNx1": True}, None, 0.0, 0.0, SMALLEST)[0]
    assert not keytrial.verdict({"DFFHQNx1": True}, 0.0, None, 0.0, SMALLEST)[0]
    assert not keytrial.verdict({"DFFHQNx1": True}, 0.0, 0.0, None, SMALLEST)[0]


@pytest.mark.parametrize("key_ps", [{"rise": 100.2, "fall": 100.6}, {"rise": 100.6, "fall": 100.2}])
def test_delay_error_is_the_worst_edge_in_either_order(key_ps):
    assert keytrial.delay_error({"rise": 100.0, "fall": 100.0}, key_ps) == pytest.approx(0.006)


def test_delay_error_refuses_missing_edges():
    with pytest.raises(keytrial.KeyError_):
        keytrial.delay_error({"rise": 100.0, "fall": 100.0}, {"rise": 100.0})
    with pytest.raises(keytrial.KeyError_):
        keytrial.delay_error({}, {})


@pytest.mark.parametrize("key_pw", [{"110": 10.0, "111": 6.0}, {"110": 12.0, "111": 5.0}])
def test_leakage_error_is_the_worst_state_in_either_order(key_pw):
    # 110 labelled 10 pW, 111 labelled 5 pW: 20 % off in one state either way round
    assert keytrial.leakage_error({"110": 10.0, "111": 5.0}, key_pw) == pytest.approx(0.2)


def test_leakage_error_refuses_a_state_with_no_figure():
    with pytest.raises(keytrial.KeyError_):
        keytrial.leakage_error({"110": 10.0}, {"110": None})


@pytest.mark.parametrize("values", [[5.0038, 10.722, 7.0], [10.722, 7.0, 5.0038]])
def test_smallest_state_in_either_order(values):
    assert keytrial.smallest_current(values, 0.5) == pytest.approx(5.0038e-12 / 0.5)


def test_smallest_state_refuses_a_missing_figure():
    with pytest.raises(keytrial.KeyError_):
        keytrial.smallest_current([5.0, None], 0.5)
    with pytest.raises(keytrial.KeyError_):
        keytrial.smallest_current([], 0.5)


def report(tmp_path, checks):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": checks}))
    return path


def test_logic_items_by_cell(tmp_path):
    items = [{"name": f"A/{keytrial.CORNER}/liberty/Q", "status": "pass"},
             {"name": f"B/{keytrial.CORNER}/run", "status": "error"},
             {"name": f"B/{keytrial.CORNER}/liberty/Q", "status": "pass"}]
    path = report(tmp_path, {"logic": {"items": items}})
    assert keytrial.logic_converged(path, ["A", "B"]) == {"A": True, "B": False}
    with pytest.raises(keytrial.KeyError_, match="no logic item of C"):
        keytrial.logic_converged(path, ["A", "C"])


def test_missing_or_garbled_signoff_report_fails(tmp_path):
    with pytest.raises(keytrial.KeyError_):
        keytrial.logic_converged(tmp_path / "none.json", ["A"])
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ not json")
    with pytest.raises(keytrial.KeyError_):
        keytrial.logic_converged(garbled, ["A"])
    with pytest.raises(keytrial.KeyError_):
        keytrial.arcs_delays(garbled, "A")
    with pytest.raises(keytrial.KeyError_):
        keytrial.logic_converged(report(tmp_path, {"arcs": {"items": []}}), ["A"])


def test_arcs_delays_take_the_grid_items_and_the_farther_ngspice_value(tmp_path):
    base = f"A/{keytrial.CORNER}/delay/CLK-Q"
    items = [{"name": f"{base}/rise", "table_ps": 100.0, "ngspice_ps": [100.1, 99.5]},
             {"name": f"{base}/rise/between", "table_ps": 300.0, "ngspice_ps": [330.0]},
             {"name": f"{base}/fall", "table_ps": 90.0, "ngspice_ps": [90.2]},
             {"name": f"A/{keytrial.CORNER}/slew/CLK-Q/fall", "table_ps": 50.0, "ngspice_ps": [60.0]}]
    project, keyed = keytrial.arcs_delays(report(tmp_path, {"arcs": {"items": items}}), "A")
    assert project == {"CLK-Q rise": 100.0, "CLK-Q fall": 90.0}
    assert keyed == {"CLK-Q rise": 99.5, "CLK-Q fall": 90.2}
    items[0].pop("ngspice_ps")
    with pytest.raises(keytrial.KeyError_, match="no delay figures"):
        keytrial.arcs_delays(report(tmp_path, {"arcs": {"items": items}}), "A")
    with pytest.raises(keytrial.KeyError_, match="no delay item"):
        keytrial.arcs_delays(report(tmp_path, {"arcs": {"items": []}}), "A")


def test_key_text_in_a_deck():
    deck = "* deck\n.options abstol=1e-11\nX1 a b CELL\n.control\ntran 1p 1n\n.endc\n.end\n"
    key = keytrial.Key("trial", "both", options="rshunt=1e15", init=("optran 0 0 0 100p 2n 0",))
    text = keytrial.with_key(deck, key, (("n1", 0.5),)).splitlines()
    control = text.index(".control")
    assert text[control - 2:control] == [".options rshunt=1e15", ".ic v(x1.n1)=0.5"]
    assert text[control + 1] == "optran 0 0 0 100p 2n 0"
    assert text[control + 2] == "tran 1p 1n"


def test_storage_nets_differ_by_more_than_half_the_supply():
    zero = start.State((), 0, (("m", 0.0), ("s", 0.5), ("x", 0.2)), "dc")
    one = start.State((), 1, (("m", 0.5), ("s", 0.01), ("x", 0.4)), "dc")
    assert keytrial.storage_nets(zero, one, 0.5) == (("m", 0.0), ("s", 0.5))


def test_every_key_has_its_own_configuration_name():
    slugs = [key.slug() for key in keytrial.KEYS]
    assert len(set(slugs)) == len(slugs)


def test_an_op_that_printed_no_current_is_no_dc_point():
    text = "110: RESULT value does not parse: current=output (log build/runs/x/ngspice.log)"
    assert keytrial.failure_text(text) == "110: no DC point with the key (the op printed no current)"
