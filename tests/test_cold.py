# Settled start and clock history of DFFHQNx1 at 0.50 V, -40 C
from concurrent.futures import ThreadPoolExecutor

import pytest

from qualtick import dataset, history, spice
from qualtick.decks import common, constraint

COLD = "tt_0p50v_m40c_dvth50_direct"
D_SLEW, CLOCK_SLEW = 80.0, 20.0
TABLE = "fall_constraint"


def setup_arc(cell):
    return next(a for a in cell["constraint"] if a["pin"] == "D" and a["timing_type"] == "setup_rising")


def written_value(cold_dff, header):
    cell, corner = cold_dff.cell, cold_dff.corner
    rows, _ = dataset.read(f"data/direct/{corner.name}/{cell['name']}.csv", common.indices(cell, header),
                           cell["name"], corner.name)
    key = ("constraint", "D", "CLK", "setup_rising", TABLE, "", D_SLEW, CLOCK_SLEW)
    return next(row[8] for row in dataset.larger_of_starts(rows) if row[:8] == key)


# The settled start of D fall setup at this entry came from a reltol=1e-2 point (27.5 ps); with that
# point no longer taken as a settled state, its long idle does not settle by 10 ms (32.4 ps from the
# 1 ms state, 35.1 ps from the 10 ms state), so the test has no start to double the idle time from.
# Strict, so that a pass fails CI until the pending row is changed.
@pytest.mark.xfail(reason="listed miss: the settled start of D fall setup at 80 and 20 ps does not settle by 10 ms "
                          "at the cold corner (plan:history/tt_0p50v_m40c_dvth50_direct)", strict=True)
def test_cold_setup_does_not_depend_on_idle_time(cold_dff, header):
    # the measured clock edge moves from t0 to 2 t0 after the settled start
    cell, corner = cold_dff.cell, cold_dff.corner
    arc = setup_arc(cell)
    probe = history.entry_probe(cold_dff, cell, header, arc, TABLE, None, D_SLEW, CLOCK_SLEW, "settled")
    state = constraint.start_state(cold_dff, cell, arc, TABLE, None, "settled", probe, "cold idle-time test")
    t0 = constraint.timeline(corner, common.Wave(header, corner.vdd), D_SLEW, CLOCK_SLEW)[2]
    found = {}
    for idle in (constraint.IDLE_PS, constraint.IDLE_PS + t0):
        row, _ = constraint.measure_point(cell, corner, header, cold_dff.netlist, state, arc, TABLE, D_SLEW,
                                          CLOCK_SLEW, idle=idle)
        found[idle] = row["value"]
    first, doubled = found.values()
    print(f"D fall setup at ({D_SLEW:g}, {CLOCK_SLEW:g}) ps from the settled start ({state.method}): {first} ps with "
          f"the edge at {t0:.1f} ps, {doubled} ps with it at {2 * t0:.1f} ps")
    assert abs(doubled - first) < 0.25


# D fall setup is left out of the cold library, because its short start after the cycle from the
# long idle of CLK low, D high, 0 stored does not settle by 10 ms (plan:cold/DFFHQNx1/setup_fall),
# so the sweep has no written value to cover; its cycle starts rest on the same long idle. Strict,
# so that a pass fails CI until the pending rows are changed.
SWEEP_MISS = pytest.mark.xfail(reason="listed miss: no written D fall setup at the cold corner, and the "
                                      "cycle starts of the sweep rest on a long idle that does not settle "
                                      "by 10 ms (plan:history/tt_0p50v_m40c_dvth50_direct)", strict=True)


@SWEEP_MISS
def test_history_sweep_at_the_cold_corner(cold_dff, header):
    from qualtick.decks import start
    cell = cold_dff.cell
    arc = setup_arc(cell)
    try:
        written = written_value(cold_dff, header)
    except StopIteration:
        written = None
    # with no written value there is nothing for the sweep to cover, and its searches (about 470 s on
    # a loaded machine) wait until there is one
    assert written is not None, "no written D fall setup at the cold corner"

    def one(name):
        try:
            return history.search_entry(cold_dff, cell, header, arc, TABLE, None, name, D_SLEW, CLOCK_SLEW,
                                        written if written is not None else 0.0)[0]
        except start.StartError as error:
            print(f"  {name}: {str(error)[:300]}")
            return None

    with ThreadPoolExecutor(max_workers=4) as pool:
        crossings = dict(zip(history.HISTORIES, pool.map(one, history.HISTORIES)))
    print(f"D fall setup at ({D_SLEW:g}, {CLOCK_SLEW:g}) ps, {cold_dff.corner.name}: "
          + ", ".join(f"{name} {'not settled' if value is None else f'{value:g} ps'}"
                      for name, value in crossings.items())
          + f"; written {'none' if written is None else f'{written:g} ps'}")
    assert None not in crossings.values(), "a start of the sweep did not settle by 10 ms"
    assert written >= max(crossings.values()) - history.MARGIN_PS


# ICGx2 entries checked by a plain transient from the start that holds the written value

def gate_entry(header, timing_type, pick):
    """(constrained-pin slew, clock slew, written value, holder) of one ENA fall entry of ICGx2 at the
    cold corner, chosen by pick from the entries of its table."""
    cell = common.load_cell("ICGx2")
    rows, _ = dataset.read(f"data/direct/{COLD}/ICGx2.csv", common.indices(cell, header), "ICGx2", COLD)
    entries = {key: values for key, values in dataset.constraint_entries(rows).items()
               if key[1:5] == ("ENA", "CLK", timing_type, "fall_constraint")}
    key = pick(entries)
    values = entries[key]
    holder = dataset.holder(values)
    return key[6], key[7], values[holder], holder


def plain_gate(cold_gate, header, timing_type, d_slew, clock_slew, holder, skew):
    """One transient of ICGx2 from the holder's state pinned on every net at a fixed skew, with the
    GCLK peak over the clock-high phase and the CLK-to-GCLK delay from its own meas lines."""
    cell, corner = cold_gate.cell, cold_gate.corner
    arc = next(a for a in cell["constraint"] if a["pin"] == "ENA" and a["timing_type"] == timing_type)
    side = arc["sides"][0]
    references = constraint.References(cell, corner, header, cold_gate.netlist, cold_gate, [clock_slew], d_slew)
    shared = references.get(arc, "fall_constraint", side, d_slew, [clock_slew], holder)
    probe = constraint.probe(cell, corner, header, cold_gate.netlist, arc, "fall_constraint", d_slew, clock_slew,
                             shared, side=side, how=holder)
    state = constraint.start_states(cold_gate, cell, arc, "fall_constraint", side, holder, d_slew, [clock_slew],
                                    header, "plain gate check", probe=probe)
    deck = constraint.deck(cell, corner, header, cold_gate.netlist, state, arc, "fall_constraint", d_slew,
                           [clock_slew], shared, side=side, how=holder)
    wave = common.Wave(header, corner.vdd)
    far, high, t0 = constraint.timeline(corner, wave, d_slew, clock_slew)
    start_high = t0 - wave.start(clock_slew)
    half = corner.vdd / 2
    head = deck.text[:deck.text.index(".control")]
    control = "\n".join([
        ".control",
        f"alterparam sd = {d_slew:g}p", f"alterparam sc = {clock_slew:g}p", f"alterparam t0 = {t0:g}p",
        f"alterparam high = {high:g}p", f"alterparam skew = {skew:g}p", "reset",
        f"tran 1p {t0 + high + 2 * far + 400:g}p",
        f"meas tran peak max v(GCLK) from={start_high:g}p to={t0 + high + wave.end(clock_slew):g}p",
        # a trial with no GCLK pulse has no delay, and a try_ measure may fail without failing the deck
        "let try_delay = -1",
        f"meas tran try_delay trig v(CLK) val={half:g} rise=1 targ v(GCLK) val={half:g} rise=1 td={start_high:g}p",
        'echo "RESULT kind plain peak $&peak delay $&try_delay"', ".endc", ".end", ""])
    row = spice.run(spice.Deck("plain gate check", head + control, deck.netlist, corner.process),
                    use_cache=False)[0]
    reference = None if shared is None else shared[clock_slew].delay
    return row, reference


@pytest.fixture(scope="module")
def cold_gate(header):
    from qualtick import kit
    from qualtick.decks import start
    return start.Starts(common.load_cell("ICGx2"), common.corner(COLD), header, kit.write_netlist("ICGx2"))


# ICGx2 is left out of the cold library: the state that CLK to GCLK and the ENA tables start from has
# no settled state once a reltol=1e-2 point is not taken as one, so the ENA fall entries that these two
# checks took are not written at the cold corner. Strict, so that a pass fails CI until the pending
# rows are changed.
GATE_MISS = pytest.mark.xfail(reason="listed miss: no written ICGx2 ENA fall setup or hold at the cold corner "
                                     "(plan:cold/ICGx2)", strict=True)


@GATE_MISS
def test_gate_setup_fall_at_320_ps_on_clk_against_a_plain_transient(cold_gate, header):
    # ENA falls before CLK rises: GCLK must stay within 10 % of VSS over the whole clock-high phase
    d_slew, clock_slew, written, holder = gate_entry(
        header, "setup_rising", lambda entries: max((key for key in entries if key[7] == 320.0),
                                                    key=lambda key: (max(v for v in entries[key].values()
                                                                         if v is not None), -key[6])))
    limit = 0.1 * cold_gate.corner.vdd
    found = {skew: plain_gate(cold_gate, header, "setup_rising", d_slew, clock_slew, holder, skew)[0]["peak"]
             for skew in (written, written - 1.0)}
    print(f"ICGx2 ENA fall setup at {d_slew:g}/{clock_slew:g} ps, {COLD}: written {written:g} ps ({holder}); "
          + ", ".join(f"GCLK peak {peak:.4f} V at {skew:g} ps" for skew, peak in found.items()))
    assert found[written] < limit <= found[written - 1.0]


@GATE_MISS
def test_gate_hold_fall_with_the_largest_value_against_a_plain_transient(cold_gate, header):
    # ENA falls after CLK rises: the GCLK pulse must be full, within the pushout of the reference
    d_slew, clock_slew, written, holder = gate_entry(
        header, "hold_rising", lambda entries: max(entries, key=lambda key: (max(v for v in entries[key].values()
                                                                               if v is not None), -key[6], -key[7])))
    found = {}
    for skew in (written, written - 1.0):
        row, reference = plain_gate(cold_gate, header, "hold_rising", d_slew, clock_slew, holder, skew)
        found[skew] = row["delay"] * 1e12
    limit = 1.10 * reference
    print(f"ICGx2 ENA fall hold at {d_slew:g}/{clock_slew:g} ps, {COLD}: written {written:g} ps ({holder}); "
          f"reference {reference:.2f} ps, limit {limit:.2f} ps; "
          + ", ".join(f"delay {delay:.2f} ps at {skew:g} ps" for skew, delay in found.items()))
    assert 0 < found[written] <= limit
    assert not 0 < found[written - 1.0] <= limit
