# Threshold shift by a gate source
import dataclasses
from concurrent.futures import ThreadPoolExecutor

import pytest

from qualtick import spice
from qualtick.decks import clock_to_output, common, start

CORNER = "tt_0p55v_125c_dvth40_direct"
SLEW, LOAD = 20.0, 0.72
SHIFT = " delvtrand={-dvth}"
# sign of the series source, which lowers an nmos gate and raises a pmos gate
SIGNS = {"nmos_rvt": 1, "pmos_rvt": -1}
FRACTION = 0.1


@pytest.fixture(scope="module")
def dff():
    return common.load_cell("DFFHQNx1")


@pytest.fixture(scope="module")
def corner():
    return common.corner(CORNER)


def gate_source_netlist(cell, netlist, shift, folder):
    """The converted netlist with every device's delvtrand taken out and its gate fed through a series
    DC source of the shift."""
    text = netlist.read_text()
    nets = set(text.split())
    lines, devices, inside = [], 0, False
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside = fields[1] == cell["kit_name"]
        if not (inside and fields and fields[0][0] in "Nn"):
            lines.append(line)
            continue
        if not line.endswith(SHIFT):
            pytest.fail(f"device line without{SHIFT}: {line}")
        fields = line[:-len(SHIFT)].split()
        if fields[5] not in SIGNS:
            pytest.fail(f"device {fields[0]} has the model {fields[5]}, not {' or '.join(SIGNS)}")
        gate = f"{fields[0]}_gate"
        if gate in nets:
            pytest.fail(f"net {gate} is already in {netlist}")
        lines.append(f"V{fields[0]} {fields[2]} {gate} {SIGNS[fields[5]] * shift:g}")
        fields[2] = gate
        lines.append(" ".join(fields))
        devices += 1
    shifted = "\n".join(lines) + "\n"
    assert devices > 0, f"no device of {cell['kit_name']} in {netlist}"
    assert "delvtrand" not in shifted
    path = folder / netlist.name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(shifted)
    print(f"{devices} devices fed through {shift * 1e3:g} mV gate sources in {path}")
    return path


def rise_delay(cell, corner, header, netlist):
    """CLK rise to QN rise, the capture of 0 that follows a full cycle, in ps."""
    starts = start.Starts(cell, corner, header, netlist)
    state = starts.state(*clock_to_output.start_levels(cell))
    deck = clock_to_output.deck(cell, corner, header, netlist, state, [SLEW], [LOAD])
    delay = spice.run(deck, use_cache=False, expected=1)[0]["d_rise"] * 1e12
    print(f"  dvth {corner.dvth:g} V, {netlist}: {delay:.3f} ps", flush=True)
    return delay


def test_gate_source_matches_delvtrand(dff, corner, header, dff_netlist):
    assert corner.dvth == pytest.approx(0.040)
    shifted = gate_source_netlist(dff, dff_netlist, corner.dvth, spice.BUILD / "runs" / "dvth_route")

    # run both routes and two references
    # The gate-source netlist ignores dvth. Its corner keeps 0.040 V anyway, so that its deck has the
    # same half period as the delvtrand deck.
    runs = {
        "delvtrand": (corner, dff_netlist),
        "gate source": (corner, shifted),
        "no shift": (dataclasses.replace(corner, name=f"{CORNER} at dvth 0", dvth=0.0), dff_netlist),
        "double shift": (dataclasses.replace(corner, name=f"{CORNER} at dvth 0.080", dvth=0.080), dff_netlist),
    }
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = {key: pool.submit(rise_delay, dff, run_corner, header, netlist)
                   for key, (run_corner, netlist) in runs.items()}
        delays = {key: future.result() for key, future in futures.items()}

    # compare within a share of one shift's delay step
    step = min(abs(delays["delvtrand"] - delays["no shift"]), abs(delays["double shift"] - delays["delvtrand"]))
    tolerance = FRACTION * step
    print(f"CLK rise to QN rise at {SLEW:g} ps, {LOAD:g} fF: "
          + ", ".join(f"{key} {value:.3f} ps" for key, value in delays.items())
          + f"; tolerance {tolerance:.3f} ps ({FRACTION:g} of {step:.3f} ps)")
    assert step > 0
    assert abs(delays["gate source"] - delays["delvtrand"]) <= tolerance
    assert (delays["gate source"] > delays["no shift"]) == (delays["delvtrand"] > delays["no shift"])
