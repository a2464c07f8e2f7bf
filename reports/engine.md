# Engine report: DFFHQNx1 at tt_0p70v_25c

DFFHQNx1 is characterised directly on the kit's 7 × 7 index at TT, 0.70 V, 25 °C, with no threshold shift. The labels are in `data/direct/tt_0p70v_25c/DFFHQNx1.csv`, and the library is written from them by `python -m qualtick liberty --corner tt_0p70v_25c --cells DFFHQNx1`. All figures below were taken on the 8-core session machine on 2026-12-19.

## Cost

The whole library was measured by `python -m qualtick characterise --cell DFFHQNx1 --corner tt_0p70v_25c` at commit 892a97e, with an empty cache. It ran 37 decks and 6 DC points, took 4 min 45 s of wall time on 8 cores and 27.3 core-minutes (user time of the command and its ngspice processes).

| Deck kind | Decks | Contents |
|---|---|---|
| clock to output | 7 | one input slew each, 7 loads, both output edges, internal energy |
| constraint search | 28 | setup and hold, rise and fall, one D slew each, 7 CLK slews |
| capacitance | 1 | 7 slews, rise and fall on CLK and D, with passive energy |
| leakage walk | 1 | one transient through every state |
| leakage DC points | 6 | one operating point per state that converged |

The seconds per deck kind were measured by `python -m qualtick.cost DFFHQNx1 tt_0p70v_25c` at commit 5654cf6, one ngspice process at a time and without the cache. A transient is one `tran` of a deck, and a constraint value costs two reference transients and its bisection trials.

| Deck | Seconds | Points | Transients | Seconds per transient |
|---|---|---|---|---|
| clock to output, 7 loads at 320 ps | 8.4 | 7 | 7 | 1.19 |
| setup_rising rise_constraint, 7 CLK slews at 320 ps on D | 60.4 | 7 | 75 | 0.81 |
| hold_rising rise_constraint, 7 CLK slews at 320 ps on D | 59.7 | 7 | 68 | 0.88 |
| capacitance and passive energy, 7 slews | 7.7 | 7 | 7 | 1.11 |
| leakage walk | 1.6 | 1 | 1 | 1.64 |
| leakage DC points, all 8 states tried | 40.4 | 8 | 8 | 5.05 |

Over the whole library (commit 892a97e), the 196 constraint values took 1,610 bisection trials, or 8.2 trials and 10.2 transients per value. A value seeded from its neighbour in the row needs fewer trials than the first value of a row, which starts from a 64 ps bracket around zero.

## Accuracy

`signoff run signoff/qualtick.toml` at commit 5654cf6 ended in SIGNOFF OPEN. The checks lock, logic, liberty (for DFFHQNx1), arcs (20 of 20 items), reference and faults (2 of 2) passed, and liberty is open for the five cells and seven corners that are not built, each on `signoff/pending`.

| Item of the arcs check | Library | ngspice (signoff) | Error |
|---|---|---|---|
| cell_fall, 10 ps, 23.04 fF | 139.39 ps | 139.46 ps | 0.05 % |
| fall_transition, 10 ps, 23.04 fF | 168.95 ps | 169.50 ps | 0.33 % |
| cell_fall between points, 15 ps, 8.64 fF | 90.29 ps | 90.63 ps | 0.37 % |
| fall_transition between points, 15 ps, 8.64 fF | 74.02 ps | 73.94 ps | 0.10 % |
| cell_rise, 80 ps, 0.72 fF | 69.41 ps | 69.27 ps | 0.20 % |
| rise_transition, 80 ps, 0.72 fF | 19.25 ps | 18.54 ps | 3.80 % (0.71 ps) |
| cell_rise between points, 30 ps, 34.56 fF | 202.55 ps | 203.23 ps | 0.34 % |
| rise_transition between points, 30 ps, 34.56 fF | 311.84 ps | 312.80 ps | 0.31 % |

In the same run, the median error of the delay and transition tables against the kit's TT tables was 5.5 %, and that of the setup and hold tables 19.1 %. The project's own comparison (`python -m qualtick.kitcompare`, run in `tests/test_kitcompare.py`) gives the same 19.1 % over 196 entries, against a bound of 25 %. Setup and hold at the four points that `signoff` chose held, and each was disturbed 30 % short of it. Pin capacitance, leakage in two states and the energy of CLK, D and QN lay within the factor of 1.35 that `signoff` allows.

The largest error in that run is the rise transition at the smallest load, 0.71 ps or 3.8 %. The decks step at most 5 ps, and a 19 ps edge is sampled by few steps, so this entry is the one to watch when the step is changed.

## Open items

Two of the eight leakage states (CLK low with the stored value 1, QN low) have no DC solution in ngspice 45 that holds the stored value. The plain Newton start fails, and gmin stepping lands in the other state. They are left out of the library and stand on `signoff/pending`. Minimum pulse width of CLK is not measured yet.
