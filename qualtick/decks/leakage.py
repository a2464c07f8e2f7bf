# Leakage decks: one walk through every state, then a DC point per state
from pathlib import Path

from . import common

# leakage states in the order one transient visits them: (clock, data, stored), measured or not
WALK = [
    ("clock", 1, (1, 0, 0), False),
    ("clock", 0, (0, 0, 0), False),
    ("clock", 1, (1, 0, 0), True),
    ("data", 1, (1, 1, 0), True),
    ("clock", 0, (0, 1, 0), True),
    ("data", 0, (0, 0, 0), True),
    ("data", 1, (0, 1, 0), False),
    ("clock", 1, (1, 1, 1), True),
    ("data", 0, (1, 0, 1), True),
    ("clock", 0, (0, 0, 1), True),
    ("data", 1, (0, 1, 1), True),
]

def internal_nodes(cell, netlist):
    """Nets of the cell's own devices, which a DC solution of a stored state is pinned by."""
    nodes, inside = set(), False
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside = fields[1] == cell["kit_name"]
        elif inside and fields and fields[0][0] in "Nn":
            nodes.update(f for f in fields[1:5] if f not in cell["ports"])
    return sorted(nodes)


def walk(cell, corner, header, netlist, hold_ps=400.0, step="5p"):
    """One transient through every state of clock, data and stored value; prints each state's nets."""
    wave = common.Wave(header, corner.vdd)
    clock, data = common.clock_pin(cell), common.data_pin(cell)
    nodes = internal_nodes(cell, netlist)
    edges = {"clock": [], "data": []}
    tq = hold_ps * corner.speed
    c0 = 100.0
    steps = [f"tran {step} {common.ps(c0 + len(WALK) * tq)} uic"]
    for k, (pin, level, state, measured) in enumerate(WALK):
        edges[pin].append((f"c0+{k}*tq", level, "slew"))
        if not measured:
            continue
        at = common.ps(c0 + (k + 0.95) * tq)
        steps.append(f"meas tran iavg avg i(Vdd) from={common.ps(c0 + (k + 0.5) * tq)} to={at}")
        fields = ["current $&iavg"]
        for number, node in enumerate(nodes):
            steps.append(f"meas tran n{number} find v(x1.{node}) at={at}")
            fields.append(f"n{number} $&n{number}")
        steps.append('echo "RESULT kind snapshot clock {} data {} stored {} '.format(*state) + " ".join(fields) + '"')
    sources = [wave.source("Vclk", clock, 0, edges["clock"]), wave.source("Vdata", data, 0, edges["data"])]
    values = common.template_values(cell, corner, netlist, True)
    output = common.output_pin(cell)["name"]
    text = common.render("leakage.sp", **values, tq=common.ps(tq), supply="Vdd VDD 0 PWL(0 0 20p {vdd})",
                         sources="\n".join(sources), loads=f"Cload {output} 0 0.72f",
                         loop=common.control([({"slew": common.ps(20), "c0": common.ps(c0)}, steps)]))
    return common.make_deck(f"{cell['name']} leakage walk {corner.name}", text, corner, netlist), nodes


def state(cell, corner, netlist, snapshot, nodes, method="newton"):
    """DC operating point of one state, started from the walk's nets, and its supply current."""
    clock, data = common.clock_pin(cell), common.data_pin(cell)
    output = common.output_pin(cell)["name"]
    sources = [f"Vclk {clock} 0 {snapshot['clock'] * corner.vdd:g}", f"Vdata {data} 0 {snapshot['data'] * corner.vdd:g}"]
    nodeset = [f".nodeset v(x1.{node})={snapshot[f'n{k}']:.6g}" for k, node in enumerate(nodes)]
    steps = ["op", "let ileak = -i(Vdd)", f"let vq = v({output})",
             'echo "RESULT kind leakage clock {} data {} stored {} current $&ileak output $&vq"'.format(
                 int(snapshot["clock"]), int(snapshot["data"]), int(snapshot["stored"]))]
    values = common.template_values(cell, corner, netlist, True)
    # the plain Newton start fails on some clock-low states at 25 C, and gmin stepping can land in
    # the other stored state, so the caller checks the output level of every solution
    supply = "\n".join(filter(None, ["Vdd VDD 0 {vdd}", common.DC_METHODS[method]]))
    text = common.render("leakage.sp", **values, tq=common.ps(100), supply=supply,
                         sources="\n".join(sources + nodeset), loads=f"Cload {output} 0 0.72f",
                         loop="\n".join(steps))
    label = "{}{}{}".format(int(snapshot["clock"]), int(snapshot["data"]), int(snapshot["stored"]))
    return common.make_deck(f"{cell['name']} leakage {label} {corner.name}", text, corner, netlist)
