# Threshold-shift knob: Id-Vg sweeps of kit devices
import re

import pytest

from qualtick import dvth, spice


@pytest.fixture(scope="module")
def devices():
    return dvth.kit_devices()


@pytest.mark.parametrize("temp", dvth.TEMPS)
@pytest.mark.parametrize("model", dvth.MODELS)
def test_knob_shifts_threshold_as_requested(devices, model, temp):
    print(f"{model} at {temp:g} C: {devices[model]}")
    rows = dvth.check(devices[model], temps=[temp])
    assert [row.requested for row in rows] == list(dvth.SHIFTS)
    assert all(row.passed for row in rows)


@pytest.mark.parametrize("model", dvth.MODELS)
def test_line_without_knob_fails(devices, model):
    line = re.sub(r"\s+delvtrand=\S+", "", devices[model])
    assert "delvtrand" not in line
    with pytest.raises(dvth.ShiftError, match=r"shift \+0\.00 mV where \+25 mV was requested") as failure:
        dvth.check(line, temps=[25.0])
    print(f"{model} without the knob: {failure.value}")


@pytest.mark.parametrize("model", dvth.MODELS)
def test_wrong_sign_fails(devices, model):
    line = re.sub(r"delvtrand=\S+", "delvtrand={dvth}", devices[model])
    with pytest.raises(dvth.ShiftError, match=r"shift -25\.\d\d mV where \+25 mV") as failure:
        dvth.check(line, temps=[25.0])
    print(f"{model} with the wrong sign: {failure.value}")


@pytest.mark.parametrize("model", dvth.MODELS)
def test_gate_source_agrees_with_knob(devices, model):
    knob = dvth.threshold(devices[model], 25.0, 0.050)
    series = dvth.threshold(devices[model], 25.0, 0.0, gate_offset=0.050)
    print(f"{model} at 25 C: |Vth| {knob * 1e3:.3f} mV by the knob at 50 mV, "
          f"{series * 1e3:.3f} mV by a 50 mV gate source, difference {(knob - series) * 1e3:+.3f} mV")
    assert abs(knob - series) <= dvth.TOLERANCE


# hand-made curves: |Id| grows tenfold per 60 mV
LEVELS = [0.0, 0.06, 0.12, 0.18, 0.24]
CURRENTS = [1e-10, 1e-9, 1e-8, 1e-7 * 10 ** 0.5, 1e-6 * 10 ** 0.5]


def test_crossing_between_points():
    # 100 nA lies one of the 1.5 decades from the third point to the fourth
    assert dvth.crossing(LEVELS, CURRENTS) == pytest.approx(0.16, abs=1e-12)


def test_crossing_in_last_interval():
    assert dvth.crossing(LEVELS, CURRENTS, target=1e-6) == pytest.approx(0.21, abs=1e-12)


@pytest.mark.parametrize("currents, message", [
    ([1e-12, 1e-11, 1e-10, 1e-9, 1e-8], "never reaches"),
    ([2e-7, 3e-7, 4e-7, 5e-7, 6e-7], "already above"),
])
def test_crossing_without_a_rise_through_the_current(currents, message):
    with pytest.raises(dvth.ThresholdError, match=message):
        dvth.crossing(LEVELS, currents)


def test_zero_current_below_the_crossing_fails():
    with pytest.raises(dvth.ThresholdError, match="no logarithm"):
        dvth.crossing(LEVELS, [0.0, 0.0, 0.0, 1e-6, 1e-5])


def test_mismatched_curve_fails():
    with pytest.raises(dvth.ThresholdError, match="matching"):
        dvth.crossing(LEVELS, CURRENTS[:-1])


GOOD = "".join(f"RESULT kind point vgs {-level:g} id {-current:g}\n" for level, current in zip(LEVELS, CURRENTS))


def test_good_output_reads_as_curve():
    levels, currents = dvth.curve(spice.parse_results(GOOD), len(LEVELS))
    assert levels == pytest.approx(LEVELS) and currents == pytest.approx(CURRENTS, rel=1e-5)


@pytest.mark.parametrize("output, message", [
    ("", "no RESULT"),
    ("Error: unknown parameter delvtrand\n" + GOOD, "ngspice error"),
    (GOOD.replace("id -1e-08", "id garbled"), "does not parse"),
    (GOOD.replace("id -1e-08", "id"), "missing value"),
    (GOOD.replace("id -1e-08", "current -1e-08"), "vgs and id"),
    (GOOD.rsplit("RESULT", 1)[0], "4 points where 5"),
    (GOOD.replace("vgs -0.12 ", "vgs -0.03 "), "do not rise"),
])
def test_bad_output_fails(output, message):
    with pytest.raises((spice.DeckError, dvth.ThresholdError), match=message):
        dvth.curve(spice.parse_results(output), len(LEVELS))
