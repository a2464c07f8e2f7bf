# Constraint search in the deck's control loop
import math
from dataclasses import dataclass

STOP_PS = 0.25
MAX_DOUBLINGS = 4
REFERENCE_AGREEMENT = 0.01
RAIL_SHARE = 0.10

# failure codes printed by the deck
FAIL_CODES = {
    1: "reference event not measurable at the far skew",
    2: "reference at twice the far skew differs by more than 1 %",
    3: "safe end still fails after 4 doublings",
    4: "unsafe end still passes after 4 doublings",
    5: "trial limit reached without a 0.25 ps bracket",
    6: "bracket left the deck's skew range",
    7: "output did not start at the level of the stored value",
}
WRONG_START = 7


def trial_limit(width_ps):
    """2 end checks, 4 doublings, and the bisection of a bracket up to 16 W wide."""
    return 2 + MAX_DOUBLINGS + math.ceil(math.log2(16 * width_ps / STOP_PS))


@dataclass
class Event:
    """What decides a trial at one index point; all times in ps."""
    clock: str          # related pin
    clock_edge: str     # rise or fall
    clock_number: int   # which crossing of the related pin is the measured edge
    start: float        # time at which the measured edge starts
    middle: float       # time of its 50 % point
    output: str
    output_edge: str    # rise or fall, the edge a passing trial makes
    window_end: float   # the output must hold its new rail until here
    vdd: float
    tstop: float


def _trial(event, lines, indent="  "):
    """Lines that run one trial at skew $s and leave 1 or 0 in $pass."""
    half = event.vdd / 2
    rail = RAIL_SHARE * event.vdd
    if event.output_edge == "fall":
        extreme, holds = "max", f"try_x lt {rail:g}"
    else:
        extreme, holds = "min", f"try_x gt {event.vdd - rail:g}"
    body = [
        "let sv = $s * 1e-12",
        "alterparam skew = $&sv",
        "reset",
        f"tran 5p {event.tstop:.6g}p",
        "let try_d = -1",
        "let try_x = -1",
        f"meas tran try_d trig v({event.clock}) val={half:g} {event.clock_edge}={event.clock_number} "
        f"targ v({event.output}) val={half:g} {event.output_edge}=1 td={event.start:.6g}p",
        # the new rail must hold from the latest allowed settling time to the window's end
        f"let tw = {event.middle:.6g}e-12 + $lim * 1e-12 + 2 * $settle * 1e-12",
        f"meas tran try_x {extreme} v({event.output}) from=$&tw to={event.window_end:.6g}p",
        f"let ok = (try_d gt 0) and (try_d le $lim * 1e-12) and ({holds})",
        'set pass = "$&ok"',
        "let nn = $n + 1",
        'set n = "$&nn"',
    ]
    lines.extend(indent + line for line in body)


def reference(event, far_ps, pushout, lines):
    """Reference delay at the far skew, confirmed at twice that skew, held fixed."""
    half = event.vdd / 2
    settle_level = RAIL_SHARE * event.vdd if event.output_edge == "fall" else event.vdd * (1 - RAIL_SHARE)
    for name, skew in (("ref", far_ps), ("ref2", 2 * far_ps)):
        lines += [
            f"alterparam skew = {skew:.6g}p",
            "reset",
            f"tran 5p {event.tstop:.6g}p",
            f"let {name} = -1",
            f"let {name}_settle = -1",
            f"meas tran {name} trig v({event.clock}) val={half:g} {event.clock_edge}={event.clock_number} "
            f"targ v({event.output}) val={half:g} {event.output_edge}=1 td={event.start:.6g}p",
            f"meas tran {name}_settle trig v({event.output}) val={half:g} {event.output_edge}=1 "
            f"td={event.start:.6g}p targ v({event.output}) val={settle_level:g} {event.output_edge}=1 "
            f"td={event.start:.6g}p",
            f"let {name}_ps = {name} * 1e12",
            f'set {name} = "$&{name}_ps"',
            f"let {name}_s = {name}_settle * 1e12",
            f'set {name}_settle = "$&{name}_s"',
        ]
    lines += [
        "set code = 0",
        "let bad = ($ref le 0) or ($ref_settle le 0) or ($ref2 le 0)",
        'if $&bad eq 1',
        "  set code = 1",
        "else",
        f"  let gap = abs($ref2 - $ref) / $ref gt {REFERENCE_AGREEMENT:g}",
        "  if $&gap eq 1",
        "    set code = 2",
        "  end",
        "end",
        f"let lv = $ref * {1 + pushout:.6g}",
        'set lim = "$&lv"',
        'set settle = "$ref_settle"',
    ]


def bisection(event, seed, width, limit, bounds, fields):
    """Control lines for one search; seed may be a control variable such as $prev."""
    low_bound, high_bound = bounds
    lines = [
        f"let c0v = {seed} - {width / 2:.6g}",
        'set lo = "$&c0v"',
        f"let c1v = {seed} + {width / 2:.6g}",
        'set hi = "$&c1v"',
        f"set w = {width:.6g}",
        "set n = 0",
        "set dbl = 0",
        "set phase = 1",
        "if $code ne 0",
        "  set phase = 9",
        "end",
        "while $phase lt 4",
        "  if $phase eq 1",
        '    set s = "$hi"',
        "  end",
        "  if $phase eq 2",
        '    set s = "$lo"',
        "  end",
        "  if $phase eq 3",
        "    let mv = ($lo + $hi) / 2",
        '    set s = "$&mv"',
        "  end",
        f"  let out = ($s gt {high_bound:.6g}) or ($s lt {low_bound:.6g})",
        "  if $&out eq 1",
        "    set code = 6",
        "    set phase = 9",
        "  end",
        "  if $phase lt 4",
    ]
    _trial(event, lines, indent="    ")
    lines += [
        # safe end: widen upwards while it fails
        "    if $phase eq 1",
        "      if $pass eq 1",
        "        set phase = 2",
        "      else",
        f"        if $dbl ge {MAX_DOUBLINGS}",
        "          set code = 3",
        "          set phase = 9",
        "        else",
        "          let wv = $w * 2",
        '          set w = "$&wv"',
        '          set lo = "$hi"',
        "          let hv = $hi + $w",
        '          set hi = "$&hv"',
        "          let dv = $dbl + 1",
        '          set dbl = "$&dv"',
        "          set lofail = 1",
        "        end",
        "      end",
        "    else",
        # unsafe end: widen downwards while it passes
        "      if $phase eq 2",
        "        if $pass eq 0",
        "          set phase = 3",
        "        else",
        f"          if $dbl ge {MAX_DOUBLINGS}",
        "            set code = 4",
        "            set phase = 9",
        "          else",
        "            let wv = $w * 2",
        '            set w = "$&wv"',
        '            set hi = "$lo"',
        "            let lv2 = $lo - $w",
        '            set lo = "$&lv2"',
        "            let dv = $dbl + 1",
        '            set dbl = "$&dv"',
        "          end",
        "        end",
        "      else",
        "        if $pass eq 1",
        '          set hi = "$s"',
        "        else",
        '          set lo = "$s"',
        "        end",
        "      end",
        "    end",
        # a lower end found failing while the upper one was widened needs no trial
        "    if $phase eq 2",
        "      if $lofail eq 1",
        "        set phase = 3",
        "      end",
        "    end",
        "    if $phase eq 3",
        "      let gv = $hi - $lo",
        f"      if $&gv le {STOP_PS:g}",
        "        set phase = 4",
        "      end",
        "    end",
        "    if $phase lt 4",
        f"      if $n ge {limit}",
        "        set code = 5",
        "        set phase = 9",
        "      end",
        "    end",
        "  end",
        "end",
        "if $code eq 0",
        f'  echo "RESULT kind search {fields} value $hi lo $lo trials $n ref $ref ref2 $ref2 status ok"',
        "else",
        f'  echo "RESULT kind search {fields} trials $n code $code status fail"',
        "end",
    ]
    return ["set lofail = 0"] + lines
