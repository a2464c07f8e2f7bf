# Engine report: DFFHQNx1 at tt_0p70v_25c

DFFHQNx1 is characterised directly on the kit's 7 × 7 index at TT, 0.70 V, 25 °C, with no threshold shift. The labels are in `data/direct/tt_0p70v_25c/DFFHQNx1.csv`, and the library is written from them by `python -m qualtick liberty --corner tt_0p70v_25c --cells DFFHQNx1`. All figures below were taken on the 8-core session machine on 2026-12-19.

## Cost

The whole library was measured by `python -m qualtick characterise --cell DFFHQNx1 --corner tt_0p70v_25c` at commit 2f85bb9, with an empty cache. It ran 37 decks and the DC points of 8 leakage states, and took 4 min 44 s of wall time on 8 cores and 27.9 core-minutes (user time of the command and its ngspice processes, as `time` gave it).

| Deck kind | Decks | Contents |
|---|---|---|
| clock to output | 7 | one input slew each, 7 loads, both output edges, internal energy |
| constraint search | 28 | setup and hold, rise and fall, one D slew each, 7 CLK slews |
| capacitance | 1 | 7 slews, rise and fall on CLK and D, with passive energy |
| leakage walk | 1 | one transient through every state |
| leakage DC points | 8 to 20 | one operating point per state and start method, until one holds the stored value |

The seconds per deck kind were measured by `python -m qualtick.cost DFFHQNx1 tt_0p70v_25c` at commit e2d8bf9, one ngspice process at a time and without the cache. A transient is one `tran` of a deck, and a constraint value costs two reference transients and its bisection trials.

| Deck | Seconds | Points | Transients | Seconds per transient |
|---|---|---|---|---|
| clock to output, 7 loads at 320 ps | 24.1 | 7 | 7 | 3.44 |
| setup_rising rise_constraint, 7 CLK slews at 320 ps on D | 70.3 | 7 | 75 | 0.94 |
| hold_rising rise_constraint, 7 CLK slews at 320 ps on D | 60.5 | 7 | 68 | 0.89 |
| capacitance and passive energy, 7 slews | 5.9 | 7 | 7 | 0.84 |
| leakage walk | 1.3 | 1 | 1 | 1.34 |
| leakage DC points, plain Newton start, all 8 states (4 without a solution) | 33.2 | 8 | 8 | 4.16 |

The clock-to-output decks step at most (10 ps + 6 ps/fF × load) / 25, between 0.5 and 5 ps, because a 5 ps step lengthened the 19 ps rise transition at 0.72 fF by 4 % (18.45 ps at 0.57 ps steps, 18.44 ps at 0.2 ps, 19.25 ps at 5 ps, at 80 ps input slew). This costs about three times the seconds of a deck with a fixed 5 ps step.

Over the whole library, the 196 constraint values took 1,610 bisection trials, or 8.2 trials and 10.2 transients per value. A value seeded from its neighbour in the row needs fewer trials than the first value of a row, which starts from a 64 ps bracket around zero.

## Accuracy

`signoff run signoff/qualtick.toml` at commit 1246399 ended in SIGNOFF OPEN. The checks lock, logic, liberty (for DFFHQNx1), arcs (20 of 20 items), reference and faults (2 of 2) passed, and liberty is open for the five cells and seven corners that are not built, each on `signoff/pending`.

| Item of the arcs check | Library | ngspice (signoff) | Error |
|---|---|---|---|
| cell_fall, 10 ps, 23.04 fF | 139.39 ps | 139.46 ps | 0.05 % |
| fall_transition, 10 ps, 23.04 fF | 168.95 ps | 169.50 ps | 0.33 % |
| cell_fall between points, 15 ps, 8.64 fF | 90.20 ps | 90.63 ps | 0.47 % |
| fall_transition between points, 15 ps, 8.64 fF | 73.82 ps | 73.94 ps | 0.17 % |
| cell_rise, 80 ps, 0.72 fF | 69.24 ps | 69.27 ps | 0.05 % |
| rise_transition, 80 ps, 0.72 fF | 18.45 ps | 18.54 ps | 0.48 % |
| cell_rise between points, 30 ps, 34.56 fF | 202.55 ps | 203.23 ps | 0.34 % |
| rise_transition between points, 30 ps, 34.56 fF | 311.84 ps | 312.80 ps | 0.31 % |

In the same run, the median error of the delay and transition tables against the kit's TT tables was 5.5 %, and that of the setup and hold tables 19.1 %. The project's own comparison (`python -m qualtick.kitcompare`, run in `tests/test_kitcompare.py`) gives the same 19.1 % over 196 entries, against a bound of 25 %. Setup and hold at the four points that `signoff` chose held, and each was disturbed 30 % short of it. Pin capacitance, leakage in two states and the energy of CLK, D and QN lay within the factor of 1.35 that `signoff` allows: its leakage runs gave 146.3 pW where the library has 145.2 pW (CLK high, D high, QN low) and 188.9 pW where it has 199.3 pW (CLK low, D high, QN high).

The project's own checks of figures that `signoff` compares only roughly were printed by `python -m pytest -s tests/test_decks.py tests/test_labels.py` at commit 50c3397. D's rise capacitance, 0.5452 fF by charge over swing, is 0.4322 fF by the time constant of a 20 kΩ charging resistor, a 21 % spread for a pin whose load changes over the swing. The leakage of the state CLK high, D low, QN high is 147.1 pW at the DC point and 156.2 pW after a 20 ns transient from the same nets. Internal energy of QN changes by at most 0.12 fJ between 0.72 and 46.08 fF (rise energy at 5 ps: 0.9989 and 0.8808 fJ), against 22.2 fJ of load CV² over that range, so no load energy is left in it. In the same run, a setup of 14.25 ps at 80 ps on D and 40 ps on CLK gave 66.04 ps of clock-to-output delay in a plain transient, under the 66.16 ps limit, and failed 1 ps short.

## Leakage start methods

The leakage of a state is the VDD current of a DC operating point started from the nets of the walk transient. Four of the eight states (CLK low) have no plain Newton solution in ngspice 45 (`python -m qualtick.cost DFFHQNx1 tt_0p70v_25c` at commit e2d8bf9). Two of them converge by gmin stepping to the right stored value, and the two with QN low land in the other stored value that way, so they take a start with `reltol=1e-2`. Every solution counts only when QN holds the level of the stored value. In `tests/test_decks.py::test_leakage_start_methods_agree` at commit 50c3397, the relaxed start gave 145.8 pW where the default gives 147.1 pW (CLK high, D low, QN high), and 165.5 pW where gmin stepping gives 174.4 pW (CLK low, D low, QN high). The library keeps the gmin value for that state.

## Open items

Minimum pulse width of CLK is not measured yet. A pulse narrower than 1.33 times the slew cannot be made of two whole driver-waveform edges, and the kit's own table reaches the slew itself at 40 ps and above, so the decks need truncated pulses first.
