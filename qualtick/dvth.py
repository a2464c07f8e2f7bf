# Threshold-shift check
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from . import kit, spice
from .decks import common

CELL = "DFFHQNx1"
MODELS = ("nmos_rvt", "pmos_rvt")
TEMPS = (25.0, 125.0, -40.0)
SHIFTS = (0.0, 0.025, 0.050)
CURRENT = 100e-9
DRAIN = 0.05
STEP = 0.002
TOLERANCE = 0.001
# TT models and the sweep's upper end come from this corner
REFERENCE = "tt_0p70v_25c"


class ThresholdError(Exception):
    pass


class ShiftError(Exception):
    pass


@dataclass
class Row:
    model: str
    temp: float
    requested: float
    threshold: float
    shift: float

    @property
    def passed(self):
        if abs(self.shift - self.requested) > TOLERANCE:
            return False
        return self.requested == 0 or (self.shift > 0) == (self.requested > 0)

    def text(self):
        return (f"{self.model:<9} {self.temp:>6g} {self.requested * 1e3:>9g} {self.threshold * 1e3:>9.2f} "
                f"{self.shift * 1e3:>9.2f}  {'pass' if self.passed else 'MISS'}")


HEADING = f"{'device':<9} {'temp C':>6} {'dvth mV':>9} {'|Vth| mV':>9} {'shift mV':>9}  verdict"


def kit_devices(cell=CELL):
    """The first nmos_rvt and pmos_rvt device of a kit cell, converted as the cell netlists are."""
    found = {}
    for name, body in kit._subckt_blocks(kit.netlist_path().read_text()):
        if name != cell + kit.SUFFIX:
            continue
        for line in body:
            fields = line.split()
            if len(fields) > 5 and line[0] in "Mm" and fields[5] in MODELS:
                found.setdefault(fields[5], kit._convert_device(line))
    missing = [model for model in MODELS if model not in found]
    if missing:
        raise kit.KitError(f"{cell + kit.SUFFIX} in the kit netlist has no {' or '.join(missing)} device")
    return found


def model_of(line):
    fields = line.split()
    if len(fields) < 6 or fields[0][0] not in "Nn" or not re.match(r"[np]mos_", fields[5]):
        raise ThresholdError(f"not a converted device line: {line}")
    return fields[5]


def sweep_deck(line, temp, dvth, gate_offset=0.0):
    """Id-Vg deck of one converted device at |Vds| 50 mV, source and bulk at the rail."""
    model = model_of(line)
    corner = common.corner(REFERENCE)
    polarity = 1 if model.startswith("n") else -1
    rail = 0.0 if polarity > 0 else corner.vdd
    points = round(corner.vdd / STEP)

    # reconnect the kit device to the testbench, knob untouched
    fields = line.split()
    device = " ".join([fields[0], "drain", "gate", "source", "source"] + fields[5:])

    # the offset source raises the drive needed by exactly gate_offset, in the device's own sense
    text = "\n".join([
        f"* {model} Id-Vg at {temp:g} C, dvth {dvth * 1e3:g} mV, gate offset {gate_offset * 1e3:g} mV",
        f".param dvth={dvth:g}",
        f".include {kit.model_path(corner.process)}",
        f".temp {temp:g}",
        f"Vsource source 0 {rail:g}",
        f"Vdrain drain source {polarity * DRAIN:g}",
        "Vgs drive source 0",
        f"Voffset drive gate {polarity * gate_offset:g}",
        device,
        ".control",
        f"dc Vgs 0 {polarity * points * STEP:g} {polarity * STEP:g}",
        "let vgs = v(drive) - v(source)",
        "let id = i(Vdrain)",
        "let k = 0",
        "while k < length(vgs)",
        "  let a = vgs[k]",
        "  let b = id[k]",
        '  echo "RESULT kind point vgs $&a id $&b"',
        "  let k = k + 1",
        "end",
        ".endc",
        ".end",
        "",
    ])
    name = f"{model} Id-Vg {temp:g} C dvth {dvth * 1e3:g} mV offset {gate_offset * 1e3:g} mV"
    return common.make_deck(name, text, corner, kit.netlist_path()), points + 1


def curve(rows, points):
    """(|Vgs|, |Id|) of a sweep's RESULT rows; a short, garbled or unordered sweep raises."""
    if len(rows) != points:
        raise ThresholdError(f"sweep printed {len(rows)} points where {points} were due")
    levels, currents = [], []
    for row in rows:
        if row.get("kind") != "point" or "vgs" not in row or "id" not in row:
            raise ThresholdError(f"sweep row is not a point with vgs and id: {row}")
        levels.append(abs(row["vgs"]))
        currents.append(abs(row["id"]))
    if any(high <= low for low, high in zip(levels, levels[1:])):
        raise ThresholdError("sweep points do not rise in |Vgs|")
    return levels, currents


def crossing(levels, currents, target=CURRENT):
    """|Vgs| where |Id| first rises through the target, interpolated in log |Id| between points."""
    if len(levels) != len(currents) or len(levels) < 2:
        raise ThresholdError("a curve needs matching |Vgs| and |Id| lists of two points or more")
    if currents[0] >= target:
        raise ThresholdError(f"|Id| is {currents[0]:.4g} A at the first point, already above {target:.4g} A")
    for k in range(len(levels) - 1):
        low, high = currents[k], currents[k + 1]
        if low < target <= high:
            if low <= 0:
                raise ThresholdError(f"|Id| is {low:.4g} A at |Vgs| {levels[k]:.4g} V, no logarithm")
            share = (math.log(target) - math.log(low)) / (math.log(high) - math.log(low))
            return levels[k] + share * (levels[k + 1] - levels[k])
    raise ThresholdError(f"|Id| never reaches {target:.4g} A; it ends at {currents[-1]:.4g} A "
                         f"at |Vgs| {levels[-1]:.4g} V")


def sweep(line, temp, dvth, gate_offset=0.0):
    deck, points = sweep_deck(line, temp, dvth, gate_offset)
    return curve(spice.run(deck, use_cache=False), points)


def _named_crossing(line, temp, dvth, levels, currents):
    try:
        return crossing(levels, currents)
    except ThresholdError as error:
        raise ThresholdError(f"{model_of(line)} at {temp:g} C, dvth {dvth * 1e3:g} mV: {error}")


def threshold(line, temp, dvth, gate_offset=0.0):
    return _named_crossing(line, temp, dvth, *sweep(line, temp, dvth, gate_offset))


def measure(lines, temps=TEMPS, shifts=SHIFTS, curves=None):
    """One row per device, temperature and requested shift; curves, if given, collects every sweep."""
    if 0.0 not in shifts:
        raise ThresholdError("the requested shifts must include 0 mV, the reference of every shift")
    jobs = [(line, temp, dvth) for line in lines for temp in temps for dvth in shifts]

    # sweep every job, one ngspice run per thread
    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        futures = [pool.submit(sweep, *job) for job in jobs]
        sweeps = []
        for number, ((line, temp, dvth), future) in enumerate(zip(jobs, futures), 1):
            sweeps.append(future.result())
            print(f"dvth: sweep {number}/{len(jobs)} {model_of(line)} {temp:g} C dvth {dvth * 1e3:g} mV",
                  flush=True)

    # find every threshold before any shift is taken
    found = {}
    for (line, temp, dvth), (levels, currents) in zip(jobs, sweeps):
        if curves is not None:
            curves[model_of(line), temp, dvth] = (levels, currents)
        found[line, temp, dvth] = _named_crossing(line, temp, dvth, levels, currents)

    # take each shift against the unshifted sweep
    rows = []
    for line in lines:
        for temp in temps:
            for dvth in shifts:
                value = found[line, temp, dvth]
                rows.append(Row(model_of(line), temp, dvth, value, value - found[line, temp, 0.0]))
    return rows


def misses(rows):
    return [f"{row.model} at {row.temp:g} C: shift {row.shift * 1e3:+.2f} mV where {row.requested * 1e3:+g} mV "
            f"was requested" for row in rows if not row.passed]


def check(line, temps=TEMPS, shifts=SHIFTS):
    """Rows of one converted device line; any shift off its request by more than 1 mV raises."""
    rows = measure([line], temps, shifts)
    print(HEADING)
    for row in rows:
        print(row.text(), flush=True)
    found = misses(rows)
    if found:
        raise ShiftError("; ".join(found))
    return rows


def plot(curves, path, temp=25.0, shifts=SHIFTS):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for axis, model in zip(axes, MODELS):
        for dvth in shifts:
            levels, currents = curves[model, temp, dvth]
            axis.semilogy(levels, currents, linewidth=1, label=f"dvth {dvth * 1e3:g} mV")
        axis.axhline(CURRENT, color="grey", linestyle="--", linewidth=0.8, label="100 nA")
        axis.set_title(f"{model}, TT, {temp:g} C, |Vds| {DRAIN * 1e3:g} mV", fontsize=9)
        axis.set_xlabel("|Vgs| (V)")
        axis.grid(True, which="major", linewidth=0.3)
    axes[0].set_ylabel("|Id| (A)")
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def main(plot_path=None):
    from . import dataset

    # refuse an unwritable plot before the kit is read or any sweep runs
    if plot_path:
        dataset.check_writable(plot_path)
    devices = kit_devices()
    for model, line in devices.items():
        print(f"dvth: {model} from {CELL}: {line}", flush=True)
    curves = {}
    try:
        rows = measure(list(devices.values()), curves=curves)
    except ThresholdError as error:
        print(f"dvth: {error}", file=sys.stderr)
        return 1
    print(HEADING)
    for row in rows:
        print(row.text())

    if plot_path:
        plot(curves, plot_path)
        print(f"dvth: wrote {plot_path}")
    found = misses(rows)
    for miss in found:
        print(f"dvth: miss: {miss}")
    print(f"dvth: {len(rows) - len(found)} of {len(rows)} rows pass")
    return 1 if found else 0
