# Engine report: DFFHQNx1

DFFHQNx1 is characterised directly on the kit's 7 × 7 index at TT, 0.70 V, 25 °C, with no threshold shift. The labels are in `data/direct/tt_0p70v_25c/DFFHQNx1.csv`, and the library is written from them by `python -m qualtick liberty --corner tt_0p70v_25c --cells DFFHQNx1`. Every deck now starts from a settled state. The timing and capacitance decks also run at the cold corner tt_0p50v_m40c_dvth50_direct, whose labels are measured but not committed. All figures of the settled-start engine were taken on the 8-core session machine on 2026-12-20, and those of the first engine on 2026-12-19.

## Settled start

Each timing and capacitance deck starts from the settled state of its input levels and stored value (README, Measurement). The state is pinned as `.ic` on the 186 nets of the cell, so every transient of a deck starts from the same state, and the deck checks the output level at 0.5 ps.

ngspice's `wrnodev` writes every net as an `.ic` line, but a `uic` start from such lines is not settled. In a probe deck at tt (run on 2026-12-20 and not kept), the stack node of the D stage fell from 0.584 V to 0.390 V in the first picosecond and QN dipped by 30 mV, because the model's internal nodes start at zero. A transient without `uic` solves its first point with the `.ic` nets held, and started with both nodes unmoved, so the decks use that. `snsave` and `snload` were not tried.

| State (CLK, D, stored) | Used by | tt_0p70v_25c | tt_0p50v_m40c_dvth50_direct |
|---|---|---|---|
| 0, 0, 0 | clock to output, capacitance, D rise setup | DC, Newton | DC, `reltol=1e-2` |
| 0, 1, 1 | D fall setup | DC, Newton | DC, `reltol=1e-2` |
| 0, 0, 1 | D rise hold | DC, Newton | DC, `reltol=1e-2` |
| 0, 1, 0 | D fall hold | DC, Newton | no DC point; settling transient |

The start methods at tt come from `python -m qualtick characterise --cell DFFHQNx1 --corner tt_0p70v_25c --no-cache` at commit 97cd01f, and those at the cold corner from the same command with `--corner tt_0p50v_m40c_dvth50_direct --without-leakage --no-cache --keep-going` at commit 87d688a. At the cold corner plain Newton and gmin stepping failed for every state.

A settling transient is enough for a delay but not always for a constraint. `python -m qualtick.settling DFFHQNx1 tt_0p50v_m40c_dvth50_direct --doublings 5` at commit a45e264 searched D rise and fall setup at 80 ps on D and 40 ps on CLK from each start. The reference delay held within 0.01 ps from 87.75 ns to 2.8 µs of settling, while the setup moved:

| Start | D rise setup | D fall setup |
|---|---|---|
| settling transient of 87.75 ns | 70.61 ps | 13.85 ps |
| 175.5 ns | 70.75 ps | 13.99 ps |
| 351 ns | 71.02 ps | 14.26 ps |
| 702 ns | 71.30 ps | 14.53 ps |
| 1.404 µs | 71.02 ps | 14.81 ps |
| 2.808 µs | 71.30 ps | 15.08 ps |
| DC point, `reltol=1e-2` | 71.43 ps | 15.90 ps |
| DC point, measured edge 2 ns later | 71.43 ps | 15.90 ps |

The D fall setup approaches the DC value from below, so a constraint deck settles on its first constraint value, not on its reference delay. With that rule, the D fall hold at 5 to 40 ps on D settled after 175.5 ns and at 80 ps after 351 ns. At 160 and 320 ps on D it still moved after 4 doublings (−40.45, −40.86, −41.13, −41.41 and −41.68 ps, and −101.19, −101.60, −102.01, −102.42 and −102.97 ps, from 87.75 ns to 1.404 µs), so those two rows are not measured and stand on `signoff/pending`.

The project's own checks of the start were printed by `python -m pytest -s tests` at commit a45e264:

| Check | Result |
|---|---|
| D rise setup at (80, 40) ps, measured edge at 539.9 ps and at 1079.8 ps after the start | 15.0 ps both times |
| the same setup from a settling transient (settled after 80 ns) and from the DC point | 15.0 ps and reference 60.150 ps both times |
| plain transient from its own DC point at 15.0 ps | 66.10 ps of delay against the 66.17 ps limit; 1 ps short fails |
| DFFHQNx1 with a node that charges over 1 µs and loads QN | clock-to-QN delay 60.75, 61.27, 62.24, 64.00 and 66.88 ps from 20 to 320 ns, so the start fails |
| capacitance deck at ngspice's default tolerances | every charge and energy within 0.01 % |

## Labels at tt_0p70v_25c before and after the settled start

The labels of commit 2f85bb9 (first engine) are compared with those of commit 97cd01f (settled start) at every point. Every one of the 196 constraint values moved.

| Table | Mean change | Median | Least | Greatest | Worst point (D, CLK slew) |
|---|---|---|---|---|---|
| setup_rising rise_constraint | +0.74 ps | +0.75 ps | +0.25 ps | +1.50 ps | 80, 320 ps: −2.25 to −0.75 ps |
| setup_rising fall_constraint | −2.11 ps | −2.00 ps | −3.50 ps | −1.00 ps | 320, 160 ps: 5.50 to 2.00 ps |
| hold_rising rise_constraint | −0.98 ps | −1.00 ps | −1.75 ps | −0.50 ps | 80, 320 ps: 5.25 to 3.50 ps |
| hold_rising fall_constraint | −1.06 ps | −1.00 ps | −2.25 ps | −0.50 ps | 320, 80 ps: 13.00 to 10.75 ps |

At 320 ps on D and 160 ps on CLK, `python -m qualtick.settling DFFHQNx1 tt_0p70v_25c --d-slew 320 --clock-slew 160` at commit a45e264 gave a D fall setup of 2.00 ps from the DC start and with the measured edge 2 ns later, and 1.50, 1.75, 1.75, 2.00 and 2.00 ps from settling transients of 20 to 320 ns, so the old 5.50 ps came from the power-up.

Delays and transitions moved by at most 0.036 ps (cell_fall at 5 ps and 0.72 fF, 48.522 to 48.558 ps), or 0.07 %. The QN fall energy dropped by 0.094 to 0.097 fJ in every entry (at most 9.2 %), because the window of the old deck held the falling edge of D. D's rise capacitance rose from 0.5425 to 0.5601 fF at 40 ps (at most 3.2 %), because the stack node of the D stage now starts at 0.666 V, settled, instead of about 0.52 V. The other capacitances and passive energies moved by at most 0.4 %, except D's rise energy (3.3 %). Leakage is unchanged.

## Kit comparison and sign-off

`signoff run signoff/qualtick.toml` at commit 8f4691f, on the library written from the labels of commit 97cd01f, ended in SIGNOFF OPEN, with lock, logic, reference, arcs (20 of 20) and faults (2 of 2) passing and liberty open for the cells and corners on `signoff/pending`. For the labels of 2f85bb9, `signoff run signoff/qualtick.toml --only reference,arcs` ran at commit 87d688a on a library written from them, and the kit comparison of `qualtick.kitcompare` (its `pairs_for` and `median_error`, called on those labels) gave its figure.

| Figure | 2f85bb9 | 97cd01f |
|---|---|---|
| constraint median against the kit, `python -m qualtick.kitcompare` at 8f4691f (bound 25 %) | 19.1 % | 24.1 % |
| constraint median against the kit, `signoff` figure | 19.10 % | 24.49 % |
| delay and transition median against the kit, `signoff` reference | 4.20 % | 4.16 % |
| QN rise plus fall energy at 5 ps, 0.72 fF, library against `signoff`'s ngspice | 2.055 against 1.961 fJ | 1.964 against 1.961 fJ |
| D capacitance, library against `signoff`'s charge over swing | 0.5452 against 0.469 to 0.513 fF | 0.5602 against 0.469 to 0.513 fF |

| Table | Median error against the kit, 2f85bb9 | 97cd01f |
|---|---|---|
| setup_rising rise_constraint | 14.9 % | 13.9 % |
| setup_rising fall_constraint | 19.8 % | 31.4 % |
| hold_rising rise_constraint | 37.1 % | 49.1 % |
| hold_rising fall_constraint | 12.5 % | 10.7 % |

The constraint median now lies 0.9 points inside its bound. The settled start moved the D rise setup toward the kit (15.0 ps against the kit's 15.1 ps at 80 and 40 ps), and the D fall setup and the D rise hold away from it.

| Item of the arcs check (97cd01f) | Library | ngspice (signoff) | Error |
|---|---|---|---|
| cell_fall, 10 ps, 23.04 fF | 139.4 ps | 139.5 ps | 0.05 % |
| fall_transition, 10 ps, 23.04 fF | 169.0 ps | 169.5 ps | 0.32 % |
| cell_fall between points, 15 ps, 8.64 fF | 90.22 ps | 90.63 ps | 0.45 % |
| fall_transition between points, 15 ps, 8.64 fF | 73.82 ps | 73.94 ps | 0.16 % |
| cell_rise, 80 ps, 0.72 fF | 69.24 ps | 69.27 ps | 0.04 % |
| rise_transition, 80 ps, 0.72 fF | 18.45 ps | 18.54 ps | 0.49 % |
| cell_rise between points, 30 ps, 34.56 fF | 202.5 ps | 203.2 ps | 0.34 % |
| rise_transition between points, 30 ps, 34.56 fF | 311.8 ps | 312.8 ps | 0.32 % |

In the same run the cell worked 2 ps beyond each of the four setup and hold values that `signoff` chose and was disturbed 30 % short of them.

## Cost

Core-minutes are the user and system time of the command and its ngspice processes, as `/usr/bin/time` gave them, with an empty cache. A transient is one `tran` of a deck, and a constraint value costs two reference transients and its bisection trials.

| Corner | Engine, commit | Decks | Core-minutes | Wall on 8 cores | Trials per value | Transients per value |
|---|---|---|---|---|---|---|
| tt_0p70v_25c | first engine, 2f85bb9 | 37 | 27.9 | 4 min 44 s | 8.2 | 10.2 |
| tt_0p70v_25c | settled start, 97cd01f | 36 and 8 leakage states | 22.5 | 4 min 9 s | 8.2 | 10.2 |
| tt_0p50v_m40c_dvth50_direct, no leakage | settled start, reference settling, ab1496f | 36 | 53.7 | 9 min 22 s | 11.1 | 13.1 |
| tt_0p50v_m40c_dvth50_direct, no leakage | settled start, constraint settling, 87d688a | 34 of 36 | 53.1 | 9 min 41 s | 11.1 | 13.1 |

The first engine needed 112.8 core-minutes at the cold corner without leakage, and its capacitance deck did not finish there (architecture, Budgets). At tt the starts cost one settling transient and one DC point for each of four states, and the whole library took 19 % less core time than with the first engine. At the cold corner every state first fails plain Newton and gmin stepping, and a failed run is never cached, so every run repeats those attempts.

The seconds per deck kind come from `python -m qualtick.cost DFFHQNx1 tt_0p70v_25c`, one ngspice process at a time and without the cache, at commit e2d8bf9 (first engine) and at commit ba25dc7 (settled start). The leakage DC decks are the same in both runs and took 33.2 s and 55.7 s, so the machine was slower in the second run and the seconds compare only roughly.

| Deck | First engine: seconds, transients, per transient | Settled start: seconds, transients, per transient |
|---|---|---|
| clock to output, 7 loads at 320 ps | 24.1, 7, 3.44 | 30.5, 7, 4.36 |
| setup_rising rise_constraint, 7 CLK slews at 320 ps on D | 70.3, 75, 0.94 | 41.3, 75, 0.55 |
| hold_rising rise_constraint, 7 CLK slews at 320 ps on D | 60.5, 68, 0.89 | 39.5, 68, 0.58 |
| capacitance and passive energy, 7 slews | 5.9, 7, 0.84 | 3.9, 7, 0.56 |
| leakage walk | 1.3, 1, 1.34 | 2.1, 1, 2.14 |
| settled start of one state (settling transient and DC point) | | 0.7, 2, 0.35 |
| leakage DC points, plain Newton start, all 8 states (4 without a solution) | 33.2, 8, 4.16 | 55.7, 8, 6.97 |

The clock-to-output decks step at most (10 ps + 6 ps/fF × load) / 25, between 0.5 and 5 ps, because a 5 ps step lengthened the 19 ps rise transition at 0.72 fF by 4 % (18.45 ps at 0.57 ps steps, 18.44 ps at 0.2 ps, 19.25 ps at 5 ps, at 80 ps input slew).

## Second simulations

The project's own checks of figures that `signoff` compares only roughly were printed by `python -m pytest -s tests` at commit a45e264. D's rise capacitance, 0.5602 fF by charge over swing from the settled start, is 0.4322 fF by the time constant of a 20 kΩ charging resistor, a 23 % spread against the test's bound of 25 % (21 % with the first engine's 0.5452 fF). The leakage of the state CLK high, D low, QN high is 147.1 pW at the DC point and 156.2 pW after a 20 ns transient from the same nets. Internal energy of QN changes by at most 0.12 fJ between 0.72 and 46.08 fF (rise energy at 5 ps: 1.001 and 0.882 fJ), against 22.2 fJ of load CV² over that range, so no load energy is left in it.

## Leakage start methods

The leakage of a state is the VDD current of a DC operating point started from the nets of the walk transient. Four of the eight states (CLK low) have no plain Newton solution in ngspice 45 (`python -m qualtick.cost DFFHQNx1 tt_0p70v_25c` at commit e2d8bf9). Two of them converge by gmin stepping to the right stored value, and the two with QN low land in the other stored value that way, so they take a start with `reltol=1e-2`. Every solution counts only when QN holds the level of the stored value. In `tests/test_decks.py::test_leakage_start_methods_agree` at commit 50c3397, the relaxed start gave 145.8 pW where the default gives 147.1 pW (CLK high, D low, QN high), and 165.5 pW where gmin stepping gives 174.4 pW (CLK low, D low, QN high). The library keeps the gmin value for that state. Leakage at the cold corners is not measured yet.

## Open items

Minimum pulse width of CLK is not measured yet. A pulse narrower than 1.33 times the slew cannot be made of two whole driver-waveform edges, and the kit's own table reaches the slew itself at 40 ps and above, so the decks need truncated pulses first.
