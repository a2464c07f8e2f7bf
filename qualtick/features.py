# Feature box
from . import kit

# supply (V), temperature (C) and threshold shift (V) the predicted corners are learnt over
BOX = {"vdd": (0.50, 0.77), "temp": (-40.0, 125.0), "dvth": (0.0, 0.050)}
UNITS = {"vdd": "V", "temp": "C", "dvth": "V"}
KIT_CORNERS = ("tt_0p70v_25c", "ff_0p77v_0c", "ss_0p63v_100c")

# equal-to-the-limit values read from TOML land within this of the limit
SLACK = 1e-9


class FeatureError(kit.KitError):
    pass


def library_kind(corner):
    """A corner's library is direct at the kit's corners and where its name says so, else predicted."""
    if corner.name in KIT_CORNERS or corner.name.endswith("_direct"):
        return "direct"
    return "predicted"


def _outside(name, value):
    low, high = BOX[name]
    return value < low - SLACK or value > high + SLACK


def extrapolation(temp):
    """The model-extrapolation flag of a temperature outside the box, or None inside it."""
    if not _outside("temp", temp):
        return None
    low, high = BOX["temp"]
    return f"temperature {temp:g} C lies outside {low:g} to {high:g} C: model extrapolation"


def check_predicted(corner):
    """Refuse a predicted corner whose supply or threshold shift lies outside the box."""
    if library_kind(corner) != "predicted":
        return
    for name, value in (("vdd", corner.vdd), ("dvth", corner.dvth)):
        if _outside(name, value):
            low, high = BOX[name]
            unit = UNITS[name]
            raise FeatureError(f"predicted corner {corner.name}: {name} {value:g} {unit} lies outside the "
                               f"feature box, {low:g} to {high:g} {unit}, so no model may predict it")


def flags(corner):
    """Model-extrapolation flags of a corner, after refusing a predicted corner outside the box."""
    check_predicted(corner)
    flag = extrapolation(corner.temp)
    return [f"{corner.name}: {flag}"] if flag else []
