# Kit access and its bad inputs
import pytest

from qualtick import kit


def test_netlist_is_ngspice_ready(dff_netlist):
    text = dff_netlist.read_text()
    devices = [line for line in text.splitlines() if line and line[0] in "NMnm"]
    assert len(devices) == 24 and all(line.startswith("N") for line in devices)
    assert all(line.endswith(" delvtrand={-dvth}") for line in devices)
    assert not any("W=" in line or "$X" in line or "$Y" in line for line in devices)
    assert ".subckt PM_DFFHQNx1_ASAP7_75t_R%CLK" in text


def test_header_facts(header):
    assert header.time_unit_ps == 1.0 and header.cap_unit_ff == 1.0
    assert header.thresholds["slew_lower_threshold_pct_rise"] == 10
    assert header.slew_derate == 1
    assert header.templates["delay_template_7x7"]["index_2"][-1] == 46.08
    # the driver waveform spans 10 to 90 % in exactly one slew
    wave = dict(zip(header.waveform_voltage, header.waveform_time))
    assert wave[0.9] - wave[0.1] == pytest.approx(1.0)


def test_area_from_lef():
    assert kit.cell_area("DFFHQNx1") == pytest.approx(0.2916)


@pytest.mark.parametrize("variable", ["PDK_ROOT", "FLOW_HOME"])
def test_missing_variable_stops(monkeypatch, tmp_path, variable):
    monkeypatch.delenv(variable)
    with pytest.raises(kit.KitError, match=variable):
        kit.write_netlist("DFFHQNx1", tmp_path) if variable == "PDK_ROOT" else kit.read_header()
    assert list(tmp_path.iterdir()) == []


def test_cell_the_kit_lacks_stops(tmp_path):
    with pytest.raises(kit.KitError, match="NOCELLx1_ASAP7_75t_R is not in the kit netlist"):
        kit.write_netlist("NOCELLx1", tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_wrong_kit_name_stops():
    with pytest.raises(kit.KitError, match="unknown kit 'nokit'"):
        kit.check_kit("nokit")


def test_corners_with_wrong_kit_stop(tmp_path):
    from qualtick.decks import common
    path = tmp_path / "limits.toml"
    path.write_text('kind = "models"\nkit = "nokit"\n[[corner]]\nname = "x"\nprocess = "tt"\nvdd = 0.7\ntemp = 25\n')
    with pytest.raises(kit.KitError, match="nokit"):
        common.load_corners(path)


@pytest.mark.parametrize("damage, message", [
    (("time_unit : \"1ps\"", "time_unit : \"1 fortnight\""), "time_unit"),
    (("capacitive_load_unit (1,ff);", ""), "capacitive_load_unit"),
    (("normalized_driver_waveform", "normalised_waveform"), "normalized_driver_waveform"),
    (("lu_table_template (constraint_template_7x7)", "lu_table_template (other_7x7)"), "constraint_template_7x7"),
])
def test_garbled_header_stops(header, damage, message):
    text = header.text.replace(*damage)
    assert text != header.text
    with pytest.raises(kit.KitError, match=message):
        kit.parse_header(text + "cell (")


def test_netlist_is_rewritten_only_where_it_differs(tmp_path):
    # a second write of the same netlist leaves the file as it was; a stale one is replaced whole
    first = kit.write_netlist("DHLx1", tmp_path)
    stamp = first.stat().st_mtime_ns
    again = kit.write_netlist("DHLx1", tmp_path)
    assert again == first and again.stat().st_mtime_ns == stamp
    first.write_text("* stale\n")
    kit.write_netlist("DHLx1", tmp_path)
    assert first.read_text() == kit.convert_cell("DHLx1", kit.netlist_path().read_text())
    assert sorted(path.name for path in tmp_path.iterdir()) == [first.name]
