# Kit access
import os
import re
import threading
from dataclasses import dataclass, field
from pathlib import Path

NETLIST = "asap7/netlist/asap7sc7p5t_28_R.sp"
HEADER = "platforms/asap7/lib/NLDM/asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib"
LEF = "platforms/asap7/lef/asap7sc7p5t_28_R_1x_220121a.lef"
OSDI = "asap7/models/osdi/bsimcmg.osdi"
MODELS = {"tt": "7nm_TT.pm", "ff": "7nm_FF.pm", "ss": "7nm_SS.pm"}
KIT = "asap7"
SUFFIX = "_ASAP7_75t_R"


class KitError(Exception):
    pass


def check_kit(name):
    if name != KIT:
        raise KitError(f"unknown kit '{name}': only {KIT} is on this machine")


def _env(name):
    value = os.environ.get(name)
    if not value:
        raise KitError(f"${name} is not set")
    path = Path(value)
    if not path.is_dir():
        raise KitError(f"${name} points at {value}, which is not a folder")
    return path


def _file(root, relative, what):
    path = root / relative
    if not path.is_file():
        raise KitError(f"{what} not found: {path}")
    return path


def netlist_path():
    return _file(_env("PDK_ROOT"), NETLIST, "kit SPICE netlist")


def header_path():
    return _file(_env("FLOW_HOME"), HEADER, "kit NLDM header")


def lef_path():
    return _file(_env("FLOW_HOME"), LEF, "platform LEF")


def osdi_path():
    return _file(_env("PDK_ROOT"), OSDI, "BSIM-CMG OSDI model")


def model_path(process):
    if process not in MODELS:
        raise KitError(f"unknown process '{process}' (tt, ff or ss)")
    return _file(_env("PDK_ROOT"), "asap7/models/ngspice/" + MODELS[process], "model card")


# netlist
def _subckt_blocks(text):
    """Yield (name, lines) for every .subckt ... .ends block, continuation lines joined."""
    lines = text.splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    name, body = None, []
    for line in joined:
        low = line.lower()
        if low.startswith(".subckt"):
            name, body = line.split()[1], [line]
        elif name is not None:
            body.append(line)
            if low.startswith(".ends"):
                yield name, body
                name = None


def _convert_device(line):
    fields = line.split()
    # M to N so that ngspice hands the device to the OSDI model
    fields[0] = "N" + fields[0][1:]
    kept = [f for f in fields if not re.match(r"(?i)^(w=|\$x=|\$y=)", f)]
    return " ".join(kept) + " delvtrand={-dvth}"


def convert_cell(cell, text):
    """ngspice-ready subcircuit of one kit cell with its PM_ parasitic subcircuits."""
    full = cell + SUFFIX
    blocks = []
    found = False
    for name, body in _subckt_blocks(text):
        if name == full:
            found = True
        elif not name.startswith("PM_" + full + "%"):
            continue
        out = []
        for line in body:
            if not line.strip() or line.startswith("*"):
                continue
            if line[0] in "Mm" and name == full:
                out.append(_convert_device(line))
            else:
                out.append(re.sub(r"\s+\$[XY]=\S+", "", line))
        blocks.append("\n".join(out))
    if not found:
        raise KitError(f"cell {full} is not in the kit netlist")
    header = f"* {full} from the kit SPICE netlist, converted by qualtick.kit (generated)\n"
    return header + "\n\n".join(blocks) + "\n"


def write_netlist(cell, folder="build/netlists"):
    """The cell's converted netlist, rewritten only where it differs, and then whole under a
    temporary name and renamed: parallel test workers read it while others write it, and a cache key
    once took the digest of a file that another worker had just truncated."""
    text = netlist_path().read_text()
    converted = convert_cell(cell, text)
    out = Path(folder) / f"{cell}{SUFFIX}.sp"
    out.parent.mkdir(parents=True, exist_ok=True)
    if out.is_file() and out.read_text() == converted:
        return out
    partial = out.with_name(f"{out.name}.{os.getpid()}.{threading.get_ident()}")
    partial.write_text(converted)
    os.replace(partial, out)
    return out


def subckt_ports(cell, netlist_text):
    for line in netlist_text.splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] == cell + SUFFIX:
            return fields[2:]
    raise KitError(f"cell {cell + SUFFIX} is not in the netlist")


# header
@dataclass
class Header:
    text: str
    time_unit_ps: float
    cap_unit_ff: float
    leakage_unit_pw: float
    voltage: float
    thresholds: dict
    slew_derate: float
    templates: dict = field(default_factory=dict)
    waveform_voltage: list = field(default_factory=list)
    waveform_time: list = field(default_factory=list)

    def indices(self):
        """Index points of the written tables, as stored in every label file's header."""
        return {"delay": self.templates["delay_template_7x7"]["index_1"],
                "load": self.templates["delay_template_7x7"]["index_2"],
                "constraint": self.templates["constraint_template_7x7"]["index_1"]}

    def waveform(self, slew_ps):
        """Driver edge as (time ps, share of swing), scaled to a 10-90 % slew."""
        return [(t * slew_ps, v) for t, v in zip(self.waveform_time, self.waveform_voltage)]


UNITS = {"ps": 1.0, "ns": 1000.0, "ff": 1.0, "pf": 1000.0, "pw": 1.0, "nw": 1000.0, "uw": 1e6}


def _attribute(text, name):
    match = re.search(rf"\b{name}\s*:\s*\"?([^;\"]+)\"?\s*;", text)
    if not match:
        raise KitError(f"kit header has no {name}")
    return match.group(1).strip()


def _unit(value, what):
    match = re.fullmatch(r"1\s*([a-zA-Z]+)", value.strip())
    if not match or match.group(1).lower() not in UNITS:
        raise KitError(f"kit header has a {what} that does not parse: {value}")
    return UNITS[match.group(1).lower()]


def _numbers(text, what):
    try:
        return [float(x) for x in text.replace("\\", "").replace('"', "").split(",")]
    except ValueError:
        raise KitError(f"kit header has a {what} that does not parse")


def parse_header(text):
    head = text.split("cell (", 1)[0]
    if "library (" not in head:
        raise KitError("kit header has no library group")
    time_unit = _unit(_attribute(head, "time_unit"), "time_unit")
    match = re.search(r"capacitive_load_unit\s*\(\s*1\s*,\s*(\w+)\s*\)", head)
    if not match or match.group(1).lower() not in UNITS:
        raise KitError("kit header has no capacitive_load_unit")
    cap_unit = UNITS[match.group(1).lower()]
    leakage_unit = _unit(_attribute(head, "leakage_power_unit"), "leakage_power_unit")
    thresholds = {}
    for key in ("input_threshold_pct_rise", "input_threshold_pct_fall",
                "output_threshold_pct_rise", "output_threshold_pct_fall",
                "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"):
        thresholds[key] = float(_attribute(head, key))
    templates = {}
    for match in re.finditer(r"(?:lu_table_template|power_lut_template)\s*\((\w+)\)\s*\{(.*?)\}", head, re.S):
        name, body = match.group(1), match.group(2)
        entry = {}
        for axis in ("1", "2"):
            var = re.search(rf"variable_{axis}\s*:\s*(\w+)", body)
            index = re.search(rf"index_{axis}\s*\(\s*\"([^\"]+)\"\s*\)", body)
            if var and index:
                entry["variable_" + axis] = var.group(1)
                entry["index_" + axis] = _numbers(index.group(1), f"index of {name}")
        templates[name] = entry
    for needed in ("delay_template_7x7", "constraint_template_7x7"):
        if needed not in templates or "index_2" not in templates[needed]:
            raise KitError(f"kit header has no template {needed}")
    match = re.search(r"normalized_driver_waveform\s*\(\w+\)\s*\{(.*?)\n\s*\}", head, re.S)
    if not match:
        raise KitError("kit header has no normalized_driver_waveform")
    body = match.group(1)
    index_1 = _numbers(re.search(r"index_1\s*\(\s*\"([^\"]+)\"", body).group(1), "waveform index_1")
    index_2 = _numbers(re.search(r"index_2\s*\(\s*\"([^\"]+)\"", body).group(1), "waveform index_2")
    rows = re.search(r"values\s*\((.*?)\)\s*;", body, re.S)
    if not rows:
        raise KitError("kit header has a waveform without values")
    first = _numbers(re.findall(r"\"([^\"]+)\"", rows.group(1))[0], "waveform values")
    if len(first) != len(index_2):
        raise KitError("kit header waveform rows do not match index_2")
    # the first row is the edge for the first slew; times go as a share of that slew
    return Header(
        text=head,
        time_unit_ps=time_unit,
        cap_unit_ff=cap_unit,
        leakage_unit_pw=leakage_unit,
        voltage=float(_attribute(head, "nom_voltage")),
        thresholds=thresholds,
        slew_derate=float(_attribute(head, "slew_derate_from_library")),
        templates=templates,
        waveform_voltage=index_2,
        waveform_time=[t / index_1[0] for t in first],
    )


def read_header():
    return parse_header(header_path().read_text())


# area
def cell_area(cell, lef_text=None):
    text = lef_text if lef_text is not None else lef_path().read_text()
    match = re.search(rf"MACRO\s+{re.escape(cell + SUFFIX)}\b(.*?)END\s+{re.escape(cell + SUFFIX)}", text, re.S)
    if not match:
        raise KitError(f"cell {cell + SUFFIX} is not in the platform LEF")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(1))
    if not size:
        raise KitError(f"cell {cell + SUFFIX} has no SIZE in the platform LEF")
    return round(float(size.group(1)) * float(size.group(2)), 6)
