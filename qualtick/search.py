# Constraint search in the deck's control loop
import math
from dataclasses import dataclass

STOP_PS = 0.25
MAX_DOUBLINGS = 4
REFERENCE_AGREEMENT = 0.01
RAIL_SHARE = 0.10
SECOND_TRIAL_PS = 0.5
TAU_SHARE = 0.10
PREDICT_TRIALS = 4
PUSHOUT_RANGE = (0.01, 0.50)

# failure codes printed by the deck
FAIL_CODES = {
    1: "reference event not measurable at the far skew",
    2: "reference at twice the far skew differs by more than 1 %",
    3: "safe end still fails after 4 doublings",
    4: "unsafe end still passes after 4 doublings",
    5: "trial limit reached without a 0.25 ps bracket",
    6: "bracket left the deck's skew range",
    7: "output did not start at the level of the stored value",
    8: "trial transient stopped by ngspice twice, the second time at a 0.2 ps step",
    9: "transient reached its count of time points before its end",
}
WRONG_START = 7
TRIAL_ABORTED = 8
WALK_LIMIT = 9


def check_pushout(pushout):
    """Refuse a pushout outside the closed range, as a share of the reference delay."""
    low, high = PUSHOUT_RANGE
    try:
        value = float(pushout)
        shown = f"{value:g}"
    except (TypeError, ValueError):
        value, shown = math.nan, repr(pushout)
    if not math.isfinite(value) or not low <= value <= high:
        raise ValueError(f"pushout {shown} must be a number from {low:.2f} to {high:.2f} "
                         f"({low * 100:g} % to {high * 100:g} % of the reference delay)")


def trial_limit(width_ps, predicted=False, checked=False, stop=STOP_PS):
    """2 end checks, 4 doublings and the bisection of a bracket up to 16 W wide, after the
    predicted, second, secant and confirming trials where the search starts from a prediction, or
    after the one trial of a start that is checked at another start's value."""
    first = PREDICT_TRIALS if predicted else 1 if checked else 0
    return first + 2 + MAX_DOUBLINGS + math.ceil(math.log2(16 * width_ps / stop))


def grid_width(width_ps, stop=STOP_PS):
    """First bracket width rounded up to a multiple of twice the grid, so that its ends lie on the
    grid (0.25 ps, or the history sweep's 0.05 ps)."""
    return 2 * stop * math.ceil(width_ps / (2 * stop))


@dataclass
class Event:
    """What decides a trial at one index point; all times in ps."""
    clock: str          # pin whose edge starts the delay: the related pin, or the data pin of a latch
    clock_edge: str     # rise or fall
    clock_number: int   # which crossing of that pin is the measured edge
    start: float        # time after which the output edge is looked for
    middle: float       # 50 % time of the measured edge at zero skew
    output: str
    output_edge: str    # rise or fall, the edge a passing trial makes
    window_end: float   # the output must hold its new rail until here
    vdd: float
    tstop: float
    skew_sign: int = 0  # -1 where the measured edge itself moves with the skew (latch D edge)
    glitch: bool = False  # no output edge: the output must stay at hold_level over the window
    hold_level: int = 0
    window_start: float = 0.0
    end_shift: int = 0  # 1 where a glitch window follows a data edge that moves with the skew
    window_floor: float = 0.0  # least window end of such a window


@dataclass(frozen=True)
class Reference:
    """Far-skew delay, its confirmation at twice the skew, and the output's settling time, in ps."""
    delay: float
    confirmation: float
    settle: float


def _delay_measure(event, name):
    half = event.vdd / 2
    return (f"meas tran {name} trig v({event.clock}) val={half:g} {event.clock_edge}={event.clock_number} "
            f"targ v({event.output}) val={half:g} {event.output_edge}=1 td={event.start:.6g}p")


def _transient(step, tstop, tstop_ps):
    """One trial transient. Where ngspice stops it short (timestep too small, seen near the balance
    point of a regenerative latch), it is run again at two finer steps, each stop counted in $ab, so
    that the runner can match the stopped runs in the log; a third stop fails the search.

    SDFHx2's SE fall setup with D high stopped 13.1 ps after the SE edge in every trial at 5 ps and
    in some at 0.2 ps, and ran through at 0.1, 0.5, 1 and 2 ps. A 0.2 ps step can take 25 times the
    time points of a 5 ps one, so 1 ps comes first.
    """
    end = f"{tstop_ps} * 0.999e-12"
    retries = ("0.5p", "0.2p") if step == "1p" else ("1p", "0.2p")
    lines = [f"tran {step} {tstop}", "let tend = time[length(time) - 1]"]
    for depth, retry in enumerate(retries):
        pad = "  " * depth
        lines += [f"{pad}if tend lt {end}", f"{pad}  let abv = $ab + 1", f'{pad}  set ab = "$&abv"',
                  f"{pad}  tran {retry} {tstop}", f"{pad}  let tend = time[length(time) - 1]"]
    pad = "  " * len(retries)
    lines += [f"{pad}if tend lt {end}", f'{pad}  echo "RESULT kind trial skew $s code {TRIAL_ABORTED} status fail"',
              f"{pad}end"]
    lines += ["  " * depth + "end" for depth in reversed(range(len(retries)))]
    return lines


def _glitch_trial(event, start_check, lines, indent="    "):
    """Lines that run one trial at skew $s with no output edge: it passes when the output stays within
    10 % of its rail over the window, and $u is the largest excursion less that bound, as a share of
    the supply."""
    extreme = "min" if event.hold_level else "max"
    excursion = f"{event.vdd:g} - try_x" if event.hold_level else "try_x"
    # the peak of a glitch is the verdict, and a 5 ps step read one 7 % low on DHLx1 at tt, where
    # 1 ps came within 0.4 % of 0.5 ps
    if event.end_shift:
        # the window and the transient end a fixed time after the data edge, but never before the floor
        timing = [
            f"let we = {event.window_end:.6g} + $s",
            f"let we = we * (we ge {event.window_floor:.6g}) + {event.window_floor:.6g} * (we lt {event.window_floor:.6g})",
            "let ts = (we + 10) * 1e-12",
            "let we = we * 1e-12",
            'set ts = "$&ts"',
            'set we = "$&we"',
        ]
        tstop, window_end, tstop_ps = "$ts", "$we", "$ts * 1e12"
    else:
        timing = []
        tstop, window_end, tstop_ps = f"{event.tstop:.6g}p", f"{event.window_end:.6g}p", f"{event.tstop:.6g}"
    body = [
        "let sv = $s * 1e-12",
        "alterparam skew = $&sv",
        *timing,
        "reset",
        *_transient("1p", tstop, tstop_ps),
        *start_check,
        "let try_x = -10",
        f"meas tran try_x {extreme} v({event.output}) from={event.window_start:.6g}p to={window_end}",
        "let got = try_x gt -5",
        f"let exc = ({excursion}) / {event.vdd:g} - {RAIL_SHARE:g}",
        "let ok = got and (exc le 0)",
        'set pass = "$&ok"',
        "set u = 1",
        "if $&got eq 1",
        '  set u = "$&exc"',
        "end",
        "let nn = $n + 1",
        'set n = "$&nn"',
    ]
    lines.extend(indent + line for line in body)


def _trial(event, start_check, lines, indent="    "):
    """Lines that run one trial at skew $s and leave 1 or 0 in $pass and the transformed delay in $u."""
    if event.glitch:
        return _glitch_trial(event, start_check, lines, indent)
    rail = RAIL_SHARE * event.vdd
    # a measure that fails leaves try_x at a level that fails the rail check
    if event.output_edge == "fall":
        extreme, holds, unmeasured = "max", f"try_x lt {rail:g}", f"{2 * event.vdd:g}"
    else:
        extreme, holds, unmeasured = "min", f"try_x gt {event.vdd - rail:g}", "-1"
    body = [
        "let sv = $s * 1e-12",
        "alterparam skew = $&sv",
        "reset",
        *_transient("5p", f"{event.tstop:.6g}p", f"{event.tstop:.6g}"),
        *start_check,
        "let try_d = -1",
        f"let try_x = {unmeasured}",
        _delay_measure(event, "try_d"),
        # the new rail must hold from the latest allowed settling time to the window's end, and a
        # deadline past that end leaves nothing to judge, so the trial fails
        f"let tw = {event.middle:.6g}e-12 + {event.skew_sign} * $s * 1e-12 + $lim * 1e-12 + 2 * $settle * 1e-12",
        f"let early = tw lt {event.window_end:.6g}e-12",
        "if $&early eq 1",
        f"  meas tran try_x {extreme} v({event.output}) from=$&tw to={event.window_end:.6g}p",
        "end",
        f"let cap = (try_d gt 0) and ({holds}) and early",
        "let ok = cap and (try_d le $lim * 1e-12)",
        'set pass = "$&ok"',
        # a failed capture counts as u = 1, the limit of a delay pushed out without end
        "set u = 1",
        "if $&cap eq 1",
        "  let uv = 1 - exp(-(try_d * 1e12 - $lim) / $tau)",
        '  set u = "$&uv"',
        "end",
        "let nn = $n + 1",
        'set n = "$&nn"',
    ]
    lines.extend(indent + line for line in body)


def reference(event, far_ps, start_check, fields):
    """Reference delay at the far skew and at twice it, reported for the searches that share it."""
    half = event.vdd / 2
    settle_level = RAIL_SHARE * event.vdd if event.output_edge == "fall" else event.vdd * (1 - RAIL_SHARE)
    lines = []
    for name, skew in (("ref", far_ps), ("ref2", 2 * far_ps)):
        lines += [
            f"alterparam skew = {skew:.6g}p",
            "reset",
            f"tran 5p {event.tstop:.6g}p",
            *start_check,
            f"let {name} = -1",
            f"let {name}_settle = -1",
            _delay_measure(event, name),
            f"meas tran {name}_settle trig v({event.output}) val={half:g} {event.output_edge}=1 "
            f"td={event.start:.6g}p targ v({event.output}) val={settle_level:g} {event.output_edge}=1 "
            f"td={event.start:.6g}p",
            f"let {name}_ps = {name} * 1e12",
            f'set {name} = "$&{name}_ps"',
            f"let {name}_s = {name}_settle * 1e12",
            f'set {name}_settle = "$&{name}_s"',
        ]
    lines += [
        "let bad = ($ref le 0) or ($ref_settle le 0) or ($ref2 le 0)",
        "if $&bad eq 1",
        f'  echo "RESULT kind reference {fields} code 1 status fail"',
        "else",
        f'  echo "RESULT kind reference {fields} ref $ref ref2 $ref2 settle $ref_settle status ok"',
        "end",
    ]
    return lines


def use_reference(shared, pushout):
    """Control lines that take a shared reference, check its confirmation and set the pushout limit;
    a search with no output edge takes none."""
    if shared is None:
        return ["set code = 0"]
    return [
        f"set ref = {shared.delay:.8g}",
        f"set ref2 = {shared.confirmation:.8g}",
        f"set settle = {shared.settle:.8g}",
        "set code = 0",
        "let bad = ($ref le 0) or ($settle le 0) or ($ref2 le 0)",
        "if $&bad eq 1",
        "  set code = 1",
        "else",
        f"  let gap = abs($ref2 - $ref) / $ref gt {REFERENCE_AGREEMENT:g}",
        "  if $&gap eq 1",
        "    set code = 2",
        "  end",
        "end",
        f"let lv = $ref * {1 + pushout:.6g}",
        'set lim = "$&lv"',
        f"let tv = $ref * {TAU_SHARE:g}",
        'set tau = "$&tv"',
    ]


def _clip_step(name, known, ends):
    """Lines that move a step from the bracket's one known end ($lo upward, $hi downward) that would
    leave the deck's skew range back to the range's last grid point. A step from a known end already
    at that point stays outside, so the search fails on it."""
    low_end, high_end = ends
    if known == "lo":
        cut = f"let cut = ({name} gt {high_end:.6g}) and ($lo lt {high_end:.6g})"
        end = high_end
    else:
        cut = f"let cut = ({name} lt {low_end:.6g}) and ($hi gt {low_end:.6g})"
        end = low_end
    return [cut, f"let {name} = {name} * (1 - cut) + {end:.6g} * cut"]


def _clip_range(name, ends):
    """Lines that keep the vector name on the grid points inside the deck's skew range."""
    low_end, high_end = ends
    return [f"let {name} = {name} * ({name} ge {low_end:.6g}) + {low_end:.6g} * ({name} lt {low_end:.6g})",
            f"let {name} = {name} * ({name} le {high_end:.6g}) + {high_end:.6g} * ({name} gt {high_end:.6g})"]


def _range_ends(bounds, grid):
    """First and last grid points inside the deck's skew range."""
    low_bound, high_bound = bounds
    return grid * math.ceil(low_bound / grid - 1e-9), grid * math.floor(high_bound / grid + 1e-9)


def _choose_predicted(width, ends, grid=STOP_PS):
    """Trial choice while the prediction holds: the prediction, a trial 0.5 ps away on the side of
    the crossing, a secant step on u, and the confirming trial one grid step from the secant's."""
    return [
        "if $mode eq 1",
        "  if $n eq 0",
        '    set s = "$pv"',
        "  end",
        "  if $n eq 1",
        "    if $pass eq 1",
        f"      let sv2 = $s1 - {SECOND_TRIAL_PS:g}",
        "    else",
        f"      let sv2 = $s1 + {SECOND_TRIAL_PS:g}",
        "    end",
        '    set s = "$&sv2"',
        "  end",
        "  if $n eq 2",
        "    let same = abs($u2 - $u1) lt 1e-6",
        "    if $&same eq 1",
        "      set mode = 2",
        "      set fb = 1",
        "    else",
        "      let x = $s1 - $u1 * ($s2 - $s1) / ($u2 - $u1)",
        # keep the step within one first bracket width of the two trials
        f"      let xa = ($s1 lt $s2) * $s1 + ($s1 ge $s2) * $s2 - {width:g}",
        f"      let xb = ($s1 lt $s2) * $s2 + ($s1 ge $s2) * $s1 + {width:g}",
        "      let x = x * (x ge xa) + xa * (x lt xa)",
        "      let x = x * (x le xb) + xb * (x gt xb)",
        f"      let cv = ceil(x / {grid:g}) * {grid:g}",
        # clip to the skew range, then step back inside the known ends
        *("      " + line for line in _clip_range("cv", ends)),
        "      if $haslo eq 1",
        f"        let cv = cv * (cv ge $lo + {grid:g}) + ($lo + {grid:g}) * (cv lt $lo + {grid:g})",
        "      end",
        "      if $hashi eq 1",
        f"        let cv = cv * (cv le $hi - {grid:g}) + ($hi - {grid:g}) * (cv gt $hi - {grid:g})",
        "      end",
        '      set s = "$&cv"',
        "    end",
        "  end",
        "  if $n eq 3",
        "    if $pass eq 1",
        f"      let sv3 = $hi - {grid:g}",
        *("      " + line for line in _clip_step("sv3", "hi", ends)),
        "    else",
        f"      let sv3 = $lo + {grid:g}",
        *("      " + line for line in _clip_step("sv3", "lo", ends)),
        "    end",
        '    set s = "$&sv3"',
        "  end",
        f"  if $n ge {PREDICT_TRIALS}",
        "    set mode = 2",
        "    set fb = 1",
        "  end",
        "end",
    ]


def _choose_bracket(width, ends, grid=STOP_PS):
    """Trial choice by bisection: the safe end first, an open end widened by doubling but kept
    inside the deck's skew range, then the grid point nearest the middle of the bracket."""
    return [
        "if $mode eq 2",
        "  if $haslo eq 1",
        "    if $hashi eq 1",
        # the bracket's ends are printed to six digits, so a grid that is no power of two (the
        # sweep's 0.05 ps) can put their sum a hair below a grid point; the nudge keeps the middle
        f"      let mv = floor(($lo + $hi) / {2 * grid:g} + 1e-6) * {grid:g}",
        "    else",
        "      let mv = $lo + $w",
        *("      " + line for line in _clip_step("mv", "lo", ends)),
        "      set kind = 2",
        "    end",
        "  else",
        "    if $hashi eq 1",
        "      let mv = $hi - $w",
        *("      " + line for line in _clip_step("mv", "hi", ends)),
        "      set kind = 1",
        "    else",
        f"      let mv = $seed + {width / 2:g}",
        *("      " + line for line in _clip_range("mv", ends)),
        "      set kind = 3",
        "    end",
        "  end",
        '  set s = "$&mv"',
        "end",
    ]


def search(event, start_check, first, width, limit, bounds, fields, stop=STOP_PS):
    """Control lines for one search.

    first is ("predict", expression) for a search that starts from a predicted value, where the
    expression may use control variables such as $a0, ("bracket", seed) for plain bisection
    from a first bracket of the given width around the seed, or ("check", value) for one trial at
    another start's passing value: a pass there ends the search as a bound (at most that value), and
    a failure is the lower end from which the search goes on upward by bisection.
    """
    low_bound, high_bound = bounds
    width = grid_width(width, stop)
    grid = stop
    ends = _range_ends(bounds, grid)
    how, start = first
    lines = [
        "set n = 0",
        "set haslo = 0",
        "set hashi = 0",
        "set lo = 0",
        "set hi = 0",
        "set dbl = 0",
        "set fb = 0",
        "set pass = 0",
        "set ab = 0",
        "set bound = 0",
        f"set w = {width:g}",
    ]
    if how == "check":
        lines += [f'set pv = "{start}"', "set mode = 3"]
    elif how == "predict":
        # the prediction, on the grid and inside the deck's skew range
        lines += [
            f"let pv = floor(({start}) / {grid:g} + 0.5) * {grid:g}",
            f"let pv = pv * (pv ge {low_bound + width:.6g}) + {low_bound + width:.6g} * (pv lt {low_bound + width:.6g})",
            f"let pv = pv * (pv le {high_bound - width:.6g}) + {high_bound - width:.6g} * (pv gt {high_bound - width:.6g})",
            'set pv = "$&pv"',
            "set mode = 1",
        ]
    else:
        lines += [f"set seed = {grid * round(start / grid):g}", "set mode = 2"]
    lines += [
        "set done = 0",
        "if $code ne 0",
        "  set done = 9",
        "end",
        "while $done eq 0",
        "  set kind = 0",
    ]
    lines += ["  " + line for line in ["if $mode eq 3", '  set s = "$pv"', "end"] + _choose_predicted(width, ends, grid)
              + _choose_bracket(width, ends, grid)]
    lines += [
        f"  let out = ($s gt {high_bound:.6g}) or ($s lt {low_bound:.6g})",
        "  if $&out eq 1",
        "    set code = 6",
        "    set done = 9",
        "  end",
        "  if $done eq 0",
    ]
    _trial(event, start_check, lines)
    lines += [
        "    if $pass eq 1",
        '      set hi = "$s"',
        "      set hashi = 1",
        "    else",
        '      set lo = "$s"',
        "      set haslo = 1",
        "    end",
        "    if $n eq 1",
        '      set s1 = "$s"',
        '      set u1 = "$u"',
        "    end",
        "    if $n eq 2",
        '      set s2 = "$s"',
        '      set u2 = "$u"',
        "    end",
        # a checked start that passes is a bound; one that fails is searched upward from here
        "    set bound = 0",
        "    if $mode eq 3",
        "      if $pass eq 1",
        "        set bound = 1",
        "        set done = 4",
        "      else",
        "        set mode = 2",
        "      end",
        "    end",
        # an end probed from the bracket's one known side that leaves it open widens the next probe
        "    set widen = 0",
        "    if $kind eq 1",
        "      if $pass eq 1",
        "        set widen = 4",
        "      end",
        "    end",
        "    if $kind ge 2",
        "      if $pass eq 0",
        "        set widen = 3",
        "      end",
        "    end",
        "    if $widen ne 0",
        f"      if $dbl ge {MAX_DOUBLINGS}",
        '        set code = "$widen"',
        "        set done = 9",
        "      else",
        "        let wv = $w * 2",
        '        set w = "$&wv"',
        "        let dv = $dbl + 1",
        '        set dbl = "$&dv"',
        "      end",
        "    end",
        "  end",
        "  if $done eq 0",
        "    if $haslo eq 1",
        "      if $hashi eq 1",
        "        let gv = $hi - $lo",
        f"        if $&gv le {grid + 1e-9:g}",
        "          set done = 4",
        "        end",
        "      end",
        "    end",
        "  end",
        "  if $done eq 0",
        f"    if $n ge {limit}",
        "      set code = 5",
        "      set done = 9",
        "    end",
        "  end",
        "end",
    ]
    predicted = " predicted $pv fallback $fb" if how == "predict" else " checked $pv bound $bound" if how == "check" else ""
    shared = "" if event.glitch else " ref $ref ref2 $ref2"
    lines += [
        "if $code eq 0",
        f'  echo "RESULT kind search {fields} value $hi lo $lo trials $n aborts $ab{predicted}{shared} status ok"',
        "else",
        f'  echo "RESULT kind search {fields} trials $n aborts $ab code $code status fail"',
        "end",
    ]
    return lines
