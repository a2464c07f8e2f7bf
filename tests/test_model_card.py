# Model card against the OSDI model
import re
import subprocess

from qualtick import kit, spice
from qualtick.decks import clock_to_output, common, start

CARD = {"version": "107", "coremod": "0", "nseg": "5", "capmod": "0"}
ROW = re.compile(r"^\s+(\w+)\s+(\S+)\s*$")
SLEW, LOAD = 20.0, 0.72


def ngspice(folder, text):
    # load the OSDI file through the same .spiceinit as every deck
    (folder / ".spiceinit").write_text(spice.spiceinit())
    (folder / "deck.sp").write_text(text)
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    output = proc.stdout + proc.stderr
    assert proc.returncode == 0, output[-2000:]
    return output


def shown(output):
    """Parameter and value of every row that showmod printed, the first of each name."""
    rows = {}
    listing = False
    for line in output.splitlines():
        if "bsimcmg_va models" in line:
            listing = True
        elif listing and ROW.match(line):
            name, value = ROW.match(line).groups()
            rows.setdefault(name.lower(), value)
    return rows


def test_model_has_none_of_the_four(tmp_path):
    print(f"OSDI model {kit.osdi_path()}")
    # give the model no parameter but its type, so that showmod lists its own defaults
    output = ngspice(tmp_path, "* defaults of the OSDI model\n"
                               ".model bare bsimcmg_va type=1\n"
                               "Vd d 0 0.7\nVg g 0 0.7\n"
                               "N1 d g 0 0 bare L=2e-08 nfin=2\n"
                               ".control\nop\nshowmod N1\n.endc\n.end\n")
    defaults = shown(output)
    print(f"  showmod lists {len(defaults)} model parameters")
    assert defaults["type"] == "1" and len(defaults) > 900
    for name, value in CARD.items():
        print(f"  {name}: card {value}, model {defaults.get(name, 'has no such parameter')}")
        assert name not in defaults
    # check the neighbours of capmod and nseg
    print(f"  bulkmod {defaults['bulkmod']}, nqsmod {defaults['nqsmod']}, eotacc {defaults['eotacc']}, "
          f"eot {defaults['eot']}")
    assert defaults["bulkmod"] == "0" and defaults["nqsmod"] == "0"
    assert float(defaults["eotacc"]) == float(defaults["eot"])


def test_card_values_are_ignored(tmp_path):
    card = kit.model_path("tt")
    text = card.read_text()
    models = len(re.findall(r"(?im)^\.model\s", text))
    print(f"model card {card}, {models} models")
    for name, value in CARD.items():
        found = re.findall(rf"(?i)\b{name}\s*=\s*(\S+)", text)
        print(f"  {name} = {', '.join(sorted(set(found)))} in {len(found)} models")
        assert found == [value] * models
    output = ngspice(tmp_path, "* kit card through the OSDI model\n"
                               f".include {card}\n"
                               "Vdd vdd 0 0.7\nVg g 0 0.35\n"
                               "N1 vdd g 0 0 nmos_rvt L=2e-08 nfin=2\n"
                               "N2 0 g vdd vdd pmos_rvt L=2e-08 nfin=2\n"
                               ".control\nop\nshowmod N1 : bulkmod nqsmod\nshowmod N2 : bulkmod nqsmod\n.endc\n.end\n")
    for name in CARD:
        ignored = output.count(f"unrecognized parameter ({name}) - ignored")
        print(f"  ngspice ignores {name} in {ignored} models")
        assert ignored == 2
    # confirm the card's own switches reach the model
    rows = re.findall(r"(?m)^\s+(bulkmod|nqsmod)\s+(\S+)\s*$", output)
    print(f"  card switches as loaded: {rows}")
    assert rows == [("bulkmod", "1"), ("nqsmod", "0")] * 2


def edited(text, changes):
    """The card with every value of each named parameter replaced by changes[name](old value)."""
    for name, change in changes.items():
        text = re.sub(rf"(?i)(\b{name}\s*=\s*)(\S+)", lambda match: match.group(1) + change(match.group(2)), text)
    return text


def delays(cell, corner, header, netlist):
    """QN fall and rise delay in ps of the clock-to-output deck from a settled start, without the cache."""
    starts = start.Starts(cell, corner, header, netlist, use_cache=False)
    state = starts.state(*clock_to_output.start_levels(cell))
    deck = clock_to_output.deck(cell, corner, header, netlist, state, [SLEW], [LOAD])
    row = spice.run(deck, use_cache=False, expected=1)[0]
    return {edge: row[f"d_{edge}"] * 1e12 for edge in ("fall", "rise") if f"d_{edge}" in row}


def accumulation_charge(folder, card):
    """Charge in C that the gates of an n and a p device give up from 2 V to 1 V into accumulation; the
    accumulation charge sets in only from about 0.7 V (p) and 0.8 V (n), at the supply or past it."""
    folder.mkdir()
    output = ngspice(folder, "* gate charge in accumulation\n"
                             f".include {card}\n"
                             "Vn gn 0 PWL(0 -2 1n -1)\nVp gp 0 PWL(0 2 1n 1)\n"
                             "N1 0 gn 0 0 nmos_rvt L=2e-08 nfin=2\n"
                             "N2 0 gp 0 0 pmos_rvt L=2e-08 nfin=2\n"
                             ".control\ntran 1p 1n\n"
                             "meas tran qn integ i(Vn) from=0 to=1n\nmeas tran qp integ i(Vp) from=0 to=1n\n"
                             'echo "RESULT kind gate qn $&qn qp $&qp"\n.endc\n.end\n')
    row = spice.parse_results(output)[0]
    return abs(row["qn"]), abs(row["qp"])


def test_accumulation_charge_leaves_clock_to_output_alone(tmp_path, monkeypatch, tt, header, dff_netlist):
    dff = common.load_cell("DFFHQNx1")
    card = kit.model_path("tt")
    text = card.read_text()
    models = len(re.findall(r"(?im)^\.model\s", text))
    # set eotacc to 1 m, which scales the accumulation term by 1e-10
    without = tmp_path / "without_accumulation.pm"
    without.write_text(edited(text, {"eotacc": lambda value: "1"}))
    # double the overlap capacitance, a gate-charge change the deck must see; doubling toxp moves
    # neither delay, since with qmtcencv = 0 toxp sets no gate charge
    overlap = tmp_path / "double_overlap.pm"
    overlap.write_text(edited(text, {"cgso": lambda value: f"{2 * float(value):g}",
                                     "cgdo": lambda value: f"{2 * float(value):g}"}))

    # edited lines
    changed = [new for old, new in zip(text.splitlines(), without.read_text().splitlines()) if old != new]
    values = re.findall(r"(?i)\beotacc\s*=\s*(\S+)", without.read_text())
    print(f"copy {without}: {len(changed)} lines changed, eotacc = {', '.join(sorted(set(values)))} "
          f"in {len(values)} of {models} models")
    assert len(changed) == models and all("eotacc" in line for line in changed)
    assert values == ["1"] * models

    # gate charge of one device
    kit_charge = accumulation_charge(tmp_path / "kit_gate", card)
    copy_charge = accumulation_charge(tmp_path / "copy_gate", without)
    for device, before, after in zip(("nmos_rvt", "pmos_rvt"), kit_charge, copy_charge):
        print(f"  {device} gate charge, 2 V to 1 V into accumulation: kit {before:.4g} C, copy {after:.4g} C")
        assert after < before / 5

    # clock-to-output delays
    found = {"kit": delays(dff, tt, header, dff_netlist)}
    for name, copy in (("copy", without), ("double overlap", overlap)):
        monkeypatch.setattr(kit, "model_path", lambda process, copy=copy: copy)
        found[name] = delays(dff, tt, header, dff_netlist)
    for name, edges in found.items():
        print(f"  DFFHQNx1 {tt.name} CLK rise {SLEW:g} ps {LOAD:g} fF, {name} card: "
              + ", ".join(f"QN {edge} {value:.4f} ps" for edge, value in edges.items()))
        assert sorted(edges) == ["fall", "rise"] and all(value > 0 for value in edges.values())
    for edge in ("fall", "rise"):
        kept = found["copy"][edge] / found["kit"][edge] - 1
        moved = found["double overlap"][edge] / found["kit"][edge] - 1
        print(f"  QN {edge}: copy {kept:+.4%}, double overlap {moved:+.2%} against the kit card")
        assert abs(kept) <= 0.001
        assert abs(moved) > 0.01
