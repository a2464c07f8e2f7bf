# Trial of signoff's own keys at the cold corner (architecture, Cold operating point)
"""Each key is tried in a signoff configuration of its own (build/keytrial/NAME.toml, written here),
whose logic run shows whether signoff's cold runs converge with it. On DFFHQNx1: where its logic run
converges, signoff's arcs run with the key gives ngspice's clock-to-output delay at the grid point
of each output edge, against the library's value there, which is the project's label; the DC point of
each labelled cold leakage state in the project's leakage deck with the key, against its label; and
the current that any conductance the key adds carries at the settled states. A key is accepted only when signoff's logic run converges for every
cell of the cold library, the delay agrees within 0.5 %, the leakage within 5 %, and the added
current stays under 1 % of the smallest cold leakage state of the library's cells."""
import argparse
import json
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import dataset, kit, spice
from . import leakage as leakage_labels
from .decks import common, leakage, start

CORNER = "tt_0p50v_m40c_dvth50_direct"
# the cells of the cold library (Makefile COLD_CELLS)
CELLS = ("DFFHQNx1", "DHLx1")
JUDGED = "DFFHQNx1"
DELAY_SHARE = 0.005
LEAKAGE_SHARE = 0.05
CONDUCTANCE_SHARE = 0.01
FOLDER = Path("build/keytrial")
REPORT = Path("reports/keytrial.md")


class KeyError_(spice.DeckError):
    pass


@dataclass(frozen=True)
class Key:
    name: str
    what: str
    options: str = ""
    init: tuple = ()
    start: str = ""          # "", "storage" or "every": nets of the settled state at the inputs' first levels
    rshunt: float = None     # ohms on every node, where options sets rshunt

    def slug(self):
        return re.sub(r"[^a-z0-9]+", "-", self.name.lower()).strip("-")


KEYS = (
    Key("reltol 1e-2", "[spice] options = \"reltol=1e-2\"", options="reltol=1e-2"),
    Key("gmin and source steps", "[spice] options = \"gminsteps=100 srcsteps=100 itl1=1000\"",
        options="gminsteps=100 srcsteps=100 itl1=1000"),
    Key("rshunt 1e9", "[spice] options = \"rshunt=1e9\"", options="rshunt=1e9", rshunt=1e9),
    Key("rshunt 1e12", "[spice] options = \"rshunt=1e12\"", options="rshunt=1e12", rshunt=1e12),
    Key("rshunt 1e13", "[spice] options = \"rshunt=1e13\"", options="rshunt=1e13", rshunt=1e13),
    Key("rshunt 1e14", "[spice] options = \"rshunt=1e14\"", options="rshunt=1e14", rshunt=1e14),
    Key("rshunt 1e15", "[spice] options = \"rshunt=1e15\"", options="rshunt=1e15", rshunt=1e15),
    Key("optran 2 ns", "[spice] init = [\"optran 0 0 0 100p 2n 0\"]", init=("optran 0 0 0 100p 2n 0",)),
    Key("optran 1 us", "[spice] init = [\"optran 0 0 0 1n 1u 0\"]", init=("optran 0 0 0 1n 1u 0",)),
    Key("optran 10 ms", "[spice] init = [\"optran 0 0 0 1u 10m 0\"]", init=("optran 0 0 0 1u 10m 0",)),
    Key("start on the storage nets", "[[cell]] start on the nets that differ by more than half the supply "
        "between 0 and 1 stored, at the inputs' first levels", start="storage"),
    Key("start on every net", "[[cell]] start on every net of the settled state at the inputs' first levels",
        start="every"),
)


# --- the judgement of one key: product code with its own tests

def worst_share(reference, found, what):
    """Largest relative difference of found from reference, item by item; an item missing on either
    side, or a reference that is not positive, is an error."""
    if not reference or set(reference) != set(found):
        raise KeyError_(f"the key's {what}s {sorted(found)} are not the project's {sorted(reference)}")
    worst = 0.0
    for name, value in reference.items():
        if value is None or found[name] is None or value <= 0:
            raise KeyError_(f"no figure of the {what} {name}")
        worst = max(worst, abs(found[name] - value) / value)
    return worst


def delay_error(project_ps, key_ps):
    """Largest relative difference of the key's delays from the project's, edge by edge."""
    return worst_share(project_ps, key_ps, "edge")


def leakage_error(labels_pw, key_pw):
    """Largest relative difference of the key's leakage from each labelled state's."""
    return worst_share(labels_pw, key_pw, "state")


def shunt_current(nets, supplies, rshunt):
    """Current in A that a shunt of rshunt ohms from every node to ground carries at a state: the
    cell's nets and the supply and input nodes, each |V| / R."""
    if rshunt is None:
        return 0.0
    if rshunt <= 0:
        raise KeyError_(f"a shunt of {rshunt} ohm")
    return sum(abs(volts) for _, volts in nets) / rshunt + sum(abs(volts) for volts in supplies) / rshunt


def smallest_current(leakage_pw, vdd):
    """Current in A of the smallest labelled cold leakage state, from its power in pW."""
    values = [value for value in leakage_pw if value is not None]
    if not values or len(values) != len(leakage_pw) or min(values) <= 0:
        raise KeyError_("no labelled cold leakage state to bound the key's conductance")
    return min(values) * 1e-12 / vdd


def verdict(converged, delay, leak, current, smallest):
    """Accepted, with its reasons: signoff converges for every cell, delay within 0.5 %, leakage
    within 5 %, added current under 1 % of the smallest state."""
    reasons = []
    failed = [cell for cell, ok in converged.items() if not ok]
    if not converged:
        reasons.append("no signoff logic result")
    if failed:
        reasons.append("signoff's logic run does not converge for " + ", ".join(failed))
    if delay is None:
        reasons.append("no delay with the key")
    elif delay > DELAY_SHARE:
        reasons.append(f"delay {100 * delay:.3g} % off")
    if leak is None:
        reasons.append("no leakage with the key")
    elif leak > LEAKAGE_SHARE:
        reasons.append(f"leakage {100 * leak:.3g} % off")
    if current is None:
        reasons.append("no conductance figure")
    elif current >= CONDUCTANCE_SHARE * smallest:
        reasons.append(f"added current {100 * current / smallest:.3g} % of the smallest state")
    return not reasons, reasons


def report_items(report_path, check):
    """The items of one check in a signoff run's report.json; a report that is missing or does not
    parse, or holds no such check, is an error."""
    path = Path(report_path)
    if not path.is_file():
        raise KeyError_(f"no signoff report {path}")
    try:
        return json.loads(path.read_text())["checks"][check]["items"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise KeyError_(f"{path} holds no {check} items: {error}")


def logic_converged(report_path, cells, corner=CORNER):
    """Cells whose signoff logic items at the corner all passed, from the run's report.json; a cell
    with no item, or a report that is missing or does not parse, is an error."""
    path = Path(report_path)
    items = report_items(path, "logic")
    found = {}
    for item in items:
        name = item.get("name", "")
        for cell in cells:
            if name.startswith(f"{cell}/{corner}/"):
                found.setdefault(cell, []).append(item.get("status"))
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise KeyError_(f"{path}: no logic item of {', '.join(missing)}")
    return {cell: all(status == "pass" for status in found[cell]) for cell in cells}


# --- decks

def with_key(text, key, start_nets=()):
    """A deck's text as signoff would run it with the key: its options after the deck's own, its
    init lines first in the control block, and the start nets as .ic with no uic."""
    lines = text.splitlines()
    out = []
    for line in lines:
        if line.startswith(".control"):
            if key.options:
                out.append(f".options {key.options}")
            out.extend(f".ic v(x1.{node})={volts:.6g}" for node, volts in start_nets)
            out.append(line)
            out.extend(key.init)
            continue
        out.append(line)
    return "\n".join(out) + "\n"


def key_deck(deck, key, start_nets, suffix):
    return spice.Deck(name=f"{deck.name} key {key.name}{suffix}", text=with_key(deck.text, key, start_nets),
                      netlist=deck.netlist, process=deck.process)


def storage_nets(zero, one, vdd):
    """Nets that differ by more than half the supply between the two stored values."""
    ones = dict(one.nodes)
    return tuple((node, volts) for node, volts in zero.nodes if abs(volts - ones[node]) > vdd / 2)


def settled(starts, levels, stored):
    """The project's settled state: its DC point where one holds the stored value, else the 10 ms
    state of its long idle (the leakage labels' nets)."""
    found = starts.dc(tuple(levels), stored)
    if found is not None:
        return found
    return starts.idle(levels, stored)[0][start.IDLE_PS]


def start_nets(key, starts, cell, vdd):
    """The nets that the key's start gives, at the inputs' first levels (all low) with 0 stored."""
    if not key.start:
        return ()
    levels = tuple((pin["name"], 0) for pin in cell["pin"] if pin["direction"] == "input")
    zero = settled(starts, levels, 0)
    if key.start == "every":
        return zero.nodes
    return storage_nets(zero, settled(starts, levels, 1), vdd)


def labelled_leakage(cell_name, corner_name, header):
    """Labelled cold leakage in pW by state label, from the cell's label file."""
    cell = common.load_cell(cell_name)
    path = Path("data/direct") / corner_name / f"{cell_name}.csv"
    rows, _ = dataset.read(path, common.indices(cell, header), cell_name, corner_name)
    whens = {when: label for label, when in leakage_labels.state_whens(cell_name).items()}
    found = {}
    for row in rows:
        if row[0] == "leakage":
            if row[5] not in whens:
                raise KeyError_(f"{path}: leakage row when {row[5]} is no state of {cell_name}")
            found[whens[row[5]]] = float(row[8])
    return found


# --- the trial

def write_config(key, nets_by_cell):
    """A signoff configuration of the cold corner alone with the key."""
    lines = [f"# Key trial at the cold corner: {key.name}. Written by python -m qualtick.keytrial; not",
             "# the project's sign-off configuration.",
             'kind = "models"', 'kit = "asap7"', f'name = "keytrial-{key.slug()}"', "[library]",
             "cells = [" + ", ".join(f'"{common.load_cell(c)["kit_name"]}"' for c in CELLS) + "]",
             'netlist = "build/netlists/{cell}.sp"']
    corner = common.corner(CORNER)
    lines += ["[[corner]]", f'name = "{CORNER}"', f'process = "{corner.process}"', f"vdd = {corner.vdd:g}",
              f"temp = {corner.temp:g}", f"params = {{dvth = {corner.dvth:g}}}", f'lib = ["build/lib/{CORNER}.lib"]']
    if key.options or key.init:
        lines.append("[spice]")
        if key.options:
            lines.append(f'options = "{key.options}"')
        if key.init:
            lines.append("init = [" + ", ".join(f'"{line}"' for line in key.init) + "]")
    for cell_name, nets in nets_by_cell.items():
        if nets:
            lines += ["[[cell]]", f'name = "{common.load_cell(cell_name)["kit_name"]}"',
                      "start = {" + ", ".join(f'{node} = "{volts:.6g}"' for node, volts in nets) + "}"]
    FOLDER.mkdir(parents=True, exist_ok=True)
    path = FOLDER / f"{key.slug()}.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_signoff(key, check):
    """signoff's run of one check on the key's configuration; the path of its report.json. Its
    printout is kept beside the configuration."""
    proc = subprocess.run(["signoff", "run", str(FOLDER / f"{key.slug()}.toml"), "--only", check],
                          capture_output=True, text=True)
    (FOLDER / f"{key.slug()}.{check}.out").write_text(proc.stdout + proc.stderr)
    return Path("build/signoff") / f"keytrial-{key.slug()}" / "report.json"


def signoff_logic(key):
    names = {common.load_cell(c)["kit_name"]: c for c in CELLS}
    converged = logic_converged(run_signoff(key, "logic"), list(names))
    return {names[kit_name]: ok for kit_name, ok in converged.items()}


def arcs_delays(report_path, kit_name, corner=CORNER):
    """signoff's delay items of a cell at the grid point: the library's value and ngspice's, by
    output edge; a missing or garbled report, or no such item, is an error."""
    path = Path(report_path)
    items = report_items(path, "arcs")
    project, keyed = {}, {}
    for item in items:
        parts = item.get("name", "").split("/")
        if parts[:3] == [kit_name, corner, "delay"] and len(parts) == 5:
            edge = f"{parts[3]} {parts[4]}"
            if "table_ps" not in item or not item.get("ngspice_ps"):
                raise KeyError_(f"{path}: {item['name']} has no delay figures ({item.get('text', '')[:160]})")
            project[edge] = float(item["table_ps"])
            keyed[edge] = max(item["ngspice_ps"], key=lambda value: abs(value - project[edge]))
    if not project:
        raise KeyError_(f"{path}: no delay item of {kit_name} at {corner}")
    return project, keyed


def signoff_delays(key, kit_name):
    return arcs_delays(run_signoff(key, "arcs"), kit_name)


def trial(key, header):
    corner = common.corner(CORNER)
    starts = {name: start.Starts(common.load_cell(name), corner, header, kit.write_netlist(name))
              for name in CELLS}
    nets = {}
    for name in CELLS:
        try:
            nets[name] = start_nets(key, starts[name], starts[name].cell, corner.vdd)
        except spice.DeckError as error:
            nets[name] = ()
            print(f"keytrial {key.name}: {name} has no settled start at its first levels: "
                  f"{str(error).splitlines()[0][:160]}", file=sys.stderr)
    write_config(key, nets)
    converged = signoff_logic(key)

    cell = starts[JUDGED].cell
    netlist = starts[JUDGED].netlist
    if converged.get(JUDGED):
        try:
            project_ps, key_ps = signoff_delays(key, cell["kit_name"])
            delay = delay_error(project_ps, key_ps)
        except KeyError_ as error:
            project_ps, key_ps, delay = {}, {"error": str(error)[:300]}, None
    else:
        project_ps, key_ps, delay = {}, {"error": "signoff's logic run of the cell does not converge"}, None

    labels = labelled_leakage(JUDGED, CORNER, header)
    key_pw, leak_note = {}, ""
    worst_current = 0.0
    for label in sorted(labels):
        state_levels, state_stored = leakage_labels.walk_state(cell, label)
        state = settled(starts[JUDGED], state_levels, state_stored)
        supplies = [corner.vdd] + [level * corner.vdd for _, level in state_levels]
        worst_current = max(worst_current, shunt_current(state.nodes, supplies, key.rshunt))
        deck = leakage._dc_deck(cell, corner, netlist, state_levels, state.nodes, "newton", "",
                                f"{JUDGED} leakage {label} {CORNER}")
        try:
            found = spice.run(key_deck(deck, key, nets[JUDGED], f" {label}"), expected=1)[0]
        except spice.DeckError as error:
            key_pw[label] = None
            leak_note += f" {label}: {failure_text(str(error).splitlines()[0])[:160]};"
            continue
        level = common.output_level(cell, state_stored, state_levels)
        if abs(found["output"] - level * corner.vdd) > 0.1 * corner.vdd:
            key_pw[label] = None
            leak_note += f" {label}: the key's DC point holds the other stored value"
            continue
        key_pw[label] = found["current"] * corner.vdd * 1e12
    try:
        leak = leakage_error(labels, key_pw)
    except KeyError_:
        leak = None

    smallest = smallest_current([value for name in CELLS
                                 for value in labelled_leakage(name, CORNER, header).values()], corner.vdd)
    ok, reasons = verdict(converged, delay, leak, worst_current, smallest)
    return {"key": key.name, "what": key.what, "converged": converged, "project_ps": project_ps, "key_ps": key_ps,
            "delay_error": delay, "labels_pw": labels, "key_pw": key_pw, "leakage_error": leak,
            "leakage_note": leak_note.strip(), "shunt_a": worst_current, "smallest_a": smallest,
            "accepted": ok, "reasons": reasons}


EMPTY_OP = re.compile(r"RESULT value does not parse: current=output \(log \S*\)?")


def failure_text(text):
    """A deck failure as the report gives it: an op that printed no current is no DC point."""
    return EMPTY_OP.sub("no DC point with the key (the op printed no current)", text)


def _pct(value):
    return "none" if value is None else f"{100 * value:.3g} %"


def write_report(results, commit, rewritten=False):
    lines = ["# Key trial of signoff at the cold corner",
             "",
             f"Written by `python -m qualtick.keytrial` at commit {commit}, ngspice 45, {CORNER}. Each key ran in a "
             "signoff configuration of its own (`signoff run build/keytrial/KEY.toml --only logic`); where "
             f"{JUDGED}'s logic run converged, `--only arcs` gave ngspice's clock-to-output delay of each output "
             "edge at signoff's grid point, against the library's value there (the project's label; signoff's deck "
             "has its own input history, the label the project's); the leakage is the project's DC point of each "
             "labelled "
             "cold state with the key, against its label; the added current is what the key's shunts carry at the "
             "settled states, against 1 % of the smallest cold leakage state of the library's cells. Bounds: delay "
             "0.5 %, leakage 5 %, added current under 1 % (architecture, Cold operating point)."
             + (" This page was written again from that run's results by `--report-only`." if rewritten else ""),
             "",
             "| key | signoff logic converges | delay off | leakage off | added current | accepted |",
             "|---|---|---|---|---|---|"]
    for result in results:
        converged = ", ".join(c for c, ok in result["converged"].items() if ok) or "none"
        current = f"{result['shunt_a'] * 1e12:.3g} pA ({100 * result['shunt_a'] / result['smallest_a']:.3g} %)"
        lines.append(f"| {result['what']} | {converged} | {_pct(result['delay_error'])} | "
                     f"{_pct(result['leakage_error'])} | {current} | "
                     f"{'yes' if result['accepted'] else 'no: ' + '; '.join(result['reasons'])} |")
    lines += ["", "Figures per key (ps and pW):", ""]
    for result in results:
        delays = ", ".join(f"{edge} {value:.5g} against {result['project_ps'][edge]:.5g}"
                           for edge, value in result["key_ps"].items() if edge in result["project_ps"])
        if "error" in result["key_ps"]:
            delays = result["key_ps"]["error"]
        leaks = ", ".join(f"{state} {'none' if value is None else f'{value:.5g}'} against "
                          f"{result['labels_pw'][state]:.5g}" for state, value in result["key_pw"].items())
        # each state's note without the deck's name
        note = re.sub(r"(\d+): \S+ leakage \d+ \S+ key .*? \1: ", r"\1: ",
                      failure_text(result["leakage_note"])).strip().rstrip(";")
        lines.append(f"- {result['key']}: delay (ps) {delays or 'none'}; leakage (pW) {leaks}" +
                     (f"; {note}" if note else ""))
    REPORT.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m qualtick.keytrial")
    parser.add_argument("--keys", nargs="*", help="names of keys to try (default: all)")
    parser.add_argument("--report-only", action="store_true",
                        help=f"write {REPORT} again from the last trial's {FOLDER}/results.json, running nothing")
    args = parser.parse_args(argv)
    if args.report_only:
        path = FOLDER / "results.json"
        if not path.is_file():
            raise KeyError_(f"no {path}: run the trial first")
        saved = json.loads(path.read_text())
        write_report(saved["results"], saved["commit"], rewritten=True)
        return 0 if any(result["accepted"] for result in saved["results"]) else 1
    header = kit.read_header()
    keys = [key for key in KEYS if not args.keys or key.name in args.keys]
    results = []
    for key in keys:
        result = trial(key, header)
        print(f"keytrial {key.name}: {'accepted' if result['accepted'] else 'refused: ' + '; '.join(result['reasons'])}",
              flush=True)
        results.append(result)
    commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True).stdout.strip()
    write_report(results, commit)
    (FOLDER / "results.json").write_text(json.dumps({"commit": commit, "results": results}, indent=1))
    return 0 if any(result["accepted"] for result in results) else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (kit.KitError, spice.DeckError, dataset.DatasetError) as error:
        print(f"keytrial: {error}", file=sys.stderr)
        sys.exit(2)
